* PTAT current core

.subckt ptat_core va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgcs vdd vss
* The regulating amplifier's output (vgc) and the sink cascode gate (vgcs) are separate
* ports, so that the stability bench can break that loop in place.  The channel joins them.

* Force equal branch currents
XMPA sa vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* 1.08 uA at tt, long L for matching
XMPAC va vcp sa vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode, sets equal source VDS
XMPB sb vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPA
XMPBC vb vcp sb vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPAC
* Self-heating is switched off.  At 1 uA it warms the device by under 10 mK, and with
* it on the operating point does not converge at tt or ff_hot.
XQ1 va va vss vss npn13G2 Nx=1 selft=0
XR1 vb vq vss rppd w=0.5u l=100u b=0
* 51 kOhm, 1.08 uA at tt, 0.83 uA at ss_cold, 1.49 uA at ff_hot
XQ2a vq vq vss vss npn13G2 Nx=1 selft=0
XQ2b vq vq vss vss npn13G2 Nx=1 selft=0
XQ2c vq vq vss vss npn13G2 Nx=1 selft=0
XQ2d vq vq vss vss npn13G2 Nx=1 selft=0
XQ2e vq vq vss vss npn13G2 Nx=1 selft=0
XQ2f vq vq vss vss npn13G2 Nx=1 selft=0
XQ2g vq vq vss vss npn13G2 Nx=1 selft=0
XQ2h vq vq vss vss npn13G2 Nx=1 selft=0

* Fold the core current to NMOS
XMPF sf vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* core copy, 1:1
XMPFC nf vcp sf vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* core cascode copy
XMNFC nf vcn nfs vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* weak inversion cascode
XMNF nfs nf vss vss sg13_lv_nmos w=1u l=8u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* long L, VDS set by vcn line

* Sink the temperature current
XMNS ts nf vss vss sg13_lv_nmos w=1u l=8u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* matches XMNF
XMNSC td vgcs ts vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* holds XMNS drain off isense
XMNT1 isense sel_t td vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* switch, L for low leakage
XMNT2 vdd selb td vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* switch, L for low leakage
XMPI selb sel_t vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* sel_t inverter
XMNI selb sel_t vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* sel_t inverter

* Regulate the sink cascode
* A plain cascode on the vcn line lets ts follow isense by 4 to 10 mV between 0.6 V and VDD,
* and with the kit's NMOS Early voltage near 2 V that moved the temperature current by 0.1 to
* 0.17 %.  This amplifier drives the cascode gate so that ts stays at nfs, the drain voltage of
* the fold sink that XMNS copies.
XMPT ot vg vdd vdd sg13_lv_pmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* tail, half the core current
XMPP1 vgc ts ot vdd sg13_lv_pmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* PMOS pair, inputs near 0.3 V
XMPP2 od nfs ot vdd sg13_lv_pmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPP1
XMNO1 od od vss vss sg13_lv_nmos w=0.5u l=16u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* load, narrow and long so od sits near vgc
XMNO2 vgc od vss vss sg13_lv_nmos w=0.5u l=16u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* matches XMNO1
XCR vgc vss cap_cmim w=26u l=26u
* 1 pF, dominant pole well below the od mirror pole

* Source the block biases
* The amplifier's own bias copy takes vg through a low-pass filter.  Unfiltered, its
* current follows vg into the amplifier's output sink and costs 30 degrees of loop margin.
XRF vg vgf vss rppd w=0.5u l=1917u b=0
* 1 MOhm, carries no DC current
XCF vgf vdd cap_cmim w=18u l=18u
* 0.5 pF to VDD, pole near 330 kHz
XMPO1 so1 vgf vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibo1, small gate keeps the vg pole high
XMPO1C ibo1 vcp so1 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode for supply rejection
XMPO2 so2 vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibo2, small gate keeps the vg pole high
XMPO2C ibo2 vcp so2 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode for supply rejection
XMPO3 so3 vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibc, small gate keeps the vg pole high
XMPO3C ibc vcp so3 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode for supply rejection
XMPO4 so4 vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibr, small gate keeps the vg pole high
XMPO4C ibr vcp so4 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode for supply rejection
XMNM ms nf vss vss sg13_lv_nmos w=1u l=8u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* ibm sink, matches XMNF
XMNMC ibm vcn ms vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode

* Derive the PMOS cascode line
XRP1 vdd rp1 vss rppd w=0.5u l=100u b=0
* R1 units, source VDS = 5 dVBE
XRP2 rp1 rp2 vss rppd w=0.5u l=100u b=0
XRP3 rp2 rp3 vss rppd w=0.5u l=100u b=0
XRP4 rp3 rp4 vss rppd w=0.5u l=100u b=0
XRP5 rp4 pl vss rppd w=0.5u l=100u b=0
XMPL vcp vcp pl vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* density of the cascodes
XMNL vcp vcn nl vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* shares the NMOS line resistors

* Derive the NMOS cascode line
XMPN vcn vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* core copy, no cascode so it starts first
XMNN vcn vcn nl vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* density of the NMOS cascodes
XRN1 nl rn01 vss rppd w=0.5u l=100u b=0
* R1 units, two strings carry both line currents
XRN2 rn01 rn02 vss rppd w=0.5u l=100u b=0
XRN3 rn02 rn03 vss rppd w=0.5u l=100u b=0
XRN4 rn03 rn04 vss rppd w=0.5u l=100u b=0
XRN5 rn04 vss vss rppd w=0.5u l=100u b=0
XRN6 nl rn11 vss rppd w=0.5u l=100u b=0
XRN7 rn11 rn12 vss rppd w=0.5u l=100u b=0
XRN8 rn12 rn13 vss rppd w=0.5u l=100u b=0
XRN9 rn13 rn14 vss rppd w=0.5u l=100u b=0
XRN10 rn14 vss vss rppd w=0.5u l=100u b=0

* Start from zero current
* x is low while vcp sits above va by more than a threshold, that is until Q1 conducts.
* Low x biases the amplifier, whose grounded inputs then pull vg low, which brings up
* both cascode lines and the core.  Low x also shorts the vgf filter, so the amplifier's
* own bias follows the core.  Once Q1 conducts the keeper sees vcp below va and x rises
* to VDD, so no start-up device conducts.
XMPS xs vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* core copy senses current
XMPSC x vcp xs vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* counts only with the cascode line up
XMNK x vcp va vss sg13_lv_nmos w=0.15u l=8u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* keeper, off once va nears vcp
XMPU ibo1 x vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.15p as=0.15p pd=1.6u ps=1.6u
* amplifier bias while x is low
XMPX xb x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* x inverter, long L for low leakage
XMNX xb x vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* x inverter
XMPW vgf x vg vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* shorts the bias filter while x is low
XMNW vgf xb vg vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* NMOS half of the same switch

* Decouple the bias lines
XCG vg vdd cap_cmim w=20u l=20u
* 0.6 pF, the source gates add about 1.3 pF more to VDD
XCP vcp vdd cap_cmim w=10u l=10u
* 0.15 pF, VDD-referred line
XCN vcn vss cap_cmim w=10u l=10u
* 0.15 pF, ground-referenced line

* Add wire estimates
CW1 sa vss 2f
* wire estimate
CW2 sb vss 2f
* wire estimate
CW3 vq vss 2f
* wire estimate
CW4 sf vss 2f
* wire estimate
CW5 nf vss 2f
* wire estimate
CW6 nfs vss 2f
* wire estimate
CW7 ts vss 2f
* wire estimate
CW8 td vss 2f
* wire estimate
CW9 selb vss 2f
* wire estimate
CW10 so1 vss 2f
* wire estimate
CW11 so2 vss 2f
* wire estimate
CW12 so3 vss 2f
* wire estimate
CW13 so4 vss 2f
* wire estimate
CW14 ms vss 2f
* wire estimate
CW15 pl vss 2f
* wire estimate
CW16 nl vss 2f
* wire estimate
CW17 xs vss 2f
* wire estimate
CW18 x vss 2f
* wire estimate
CW19 xb vss 2f
* wire estimate
CW20 vgf vss 2f
* wire estimate
CW21 vcp vss 2f
* wire estimate
CW22 vcn vss 2f
* wire estimate
CW23 rp1 vss 2f
* wire estimate
CW24 rp2 vss 2f
* wire estimate
CW25 rp3 vss 2f
* wire estimate
CW26 rp4 vss 2f
* wire estimate
CW27 rn01 vss 2f
* wire estimate
CW28 rn02 vss 2f
* wire estimate
CW29 rn03 vss 2f
* wire estimate
CW30 rn04 vss 2f
* wire estimate
CW31 rn11 vss 2f
* wire estimate
CW32 rn12 vss 2f
* wire estimate
CW33 rn13 vss 2f
* wire estimate
CW34 rn14 vss 2f
* wire estimate
CW35 vg vss 5f
* wire estimate
CW36 ot vss 2f
* wire estimate
CW37 od vss 2f
* wire estimate
CW38 vgc vss 2f
* wire estimate

.ends ptat_core
