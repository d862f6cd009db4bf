* PTAT current core

.subckt ptat_core va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgcs chop0 chop1 vdd vss
* The regulating amplifier's output (vgc) and the sink cascode gate (vgcs) are separate
* ports, so that the stability bench can break that loop in place.  The channel joins them.

* Make the chop phases
* Each line gets two inverters, and the switch pairs take their gates from the first and
* second output, so one switch of a pair opens as its partner closes, one inverter delay apart.
XMPC0B c0b chop0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XMNC0B c0b chop0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMPC0T c0t c0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XMNC0T c0t c0b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMPC1B c1b chop1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XMNC1B c1b chop1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMPC1T c1t c1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
XMNC1T c1t c1b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Source the core branches
* Four equal sources rotate through the Q1 branch (sa), the R1 branch (sb), the temperature
* copy (sf) and the ibo2 bias copy (so2).  In chop state (chop1, chop0) source k serves role
* k xor (2 chop1 + chop0), so over one chop period each source spends one state in every
* role, and their threshold mismatch, which in weak inversion adds a constant to dVBE,
* cancels in the mean current.
XMPA da vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* 1.1 uA at tt, long L for matching
XMPB db vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPA
XMPF df vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPA
XMPO2 ds vg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPA, fourth unit of the rotation
* The fourth role must carry the full current at the level of the other source drains.  A
* role that carries less, such as the start-up sense, leaves its source near VDD, and the
* drain charge it brings into the R1 branch at the next swap shifted vb by 1.6 mV.

* Swap the source pairs on chop0
* The switches sit at the source drains, about 0.25 V below VDD, where a PMOS with its gate
* at ground is well on.  0.5 by 0.13 um drops under 10 mV at 1 uA and holds about 0.5 fC of
* channel charge, and a pair that opens as its partner closes on the same node returns most
* of it.
XMSW01 ma c0t da vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW02 mb c0t db vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW03 mb c0b da vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW04 ma c0b db vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW05 mf c0t df vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW06 mx c0t ds vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW07 mx c0b df vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW08 mf c0b ds vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* Swap the core pair with the copy pair on chop1
XMSW11 sa c1t ma vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW12 sb c1t mb vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW13 sf c1t mf vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW14 so2 c1t mx vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW15 sf c1b ma vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW16 so2 c1b mb vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW17 sa c1b mf vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW18 sb c1b mx vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* Cascode each role
XMPAC va vcp sa vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* sets equal source VDS in every role
XMPBC vb vcp sb vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPAC
XMPFC nf vcp sf vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMPAC

* Set dVBE with 8 and 64 unit transistors
* The kit draws the area mismatch once per instance, so the ratio needs separate units.
* Placement is common centroid: the eight Q1 units are spread symmetrically through a 9 by 8
* array of the 72 units, with dummies on the border.
* Self-heating is switched off.  At 1 uA it warms the device by under 10 mK, and with
* it on the operating point does not converge at tt or ff_hot.
XQ1_1 va va vss vss npn13G2 Nx=1 selft=0
XQ1_2 va va vss vss npn13G2 Nx=1 selft=0
XQ1_3 va va vss vss npn13G2 Nx=1 selft=0
XQ1_4 va va vss vss npn13G2 Nx=1 selft=0
XQ1_5 va va vss vss npn13G2 Nx=1 selft=0
XQ1_6 va va vss vss npn13G2 Nx=1 selft=0
XQ1_7 va va vss vss npn13G2 Nx=1 selft=0
XQ1_8 va va vss vss npn13G2 Nx=1 selft=0
XQ2_1 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_2 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_3 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_4 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_5 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_6 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_7 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_8 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_9 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_10 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_11 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_12 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_13 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_14 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_15 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_16 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_17 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_18 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_19 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_20 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_21 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_22 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_23 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_24 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_25 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_26 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_27 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_28 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_29 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_30 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_31 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_32 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_33 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_34 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_35 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_36 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_37 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_38 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_39 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_40 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_41 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_42 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_43 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_44 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_45 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_46 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_47 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_48 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_49 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_50 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_51 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_52 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_53 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_54 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_55 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_56 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_57 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_58 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_59 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_60 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_61 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_62 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_63 vq vq vss vss npn13G2 Nx=1 selft=0
XQ2_64 vq vq vss vss npn13G2 Nx=1 selft=0
XR1 vb vq vss rppd w=0.5u l=98u b=0
* 50 kOhm, 1.10 uA at tt, 2 % above the former 1:8 core against the code at -20 C

* Fold the temperature copy to NMOS
XMNFC nf vcn nfs vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* weak inversion cascode
XMNF ea nf vss vss sg13_lv_nmos w=4u l=32u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* 128 um2, VDS set by the vcn line
XMNS eb nf vss vss sg13_lv_nmos w=4u l=32u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* matches XMNF

* Swap the fold diode and sink on chop1
* XMNF and XMNS take turns as the diode (drain on nfs) and the sink (drain on ts), so their
* threshold mismatch cancels in the mean.  The switches are NMOS at about 0.3 V, minimum
* length, and 0.5 um wide for a drop of a few mV.  Each of nfs and ts has one switch opening
* as another closes, so their channel charges largely cancel on the node.
XMSW21 nfs c1b ea vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW22 ts c1b eb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW23 ts c1t ea vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMSW24 nfs c1t eb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* Sink the temperature current
XMNSC td vgcs ts vss sg13_lv_nmos w=4u l=4u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* holds the sink drain off isense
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
XMPO2C ibo2 vcp so2 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* ibo2 from the rotating sources, matches XMPAC so a source keeps its drain level in every role
XMPO3 so3 vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibc, small gate keeps the vg pole high
XMPO3C ibc vcp so3 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode for supply rejection
XMPO4 so4 vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibr, small gate keeps the vg pole high
XMPO4C ibr vcp so4 vdd sg13_lv_pmos w=4u l=1u ad=1.2p as=1.2p pd=8.6u ps=8.6u
* cascode for supply rejection
XMNM ms nf vss vss sg13_lv_nmos w=4u l=32u ad=1.2p as=1.2p pd=8.6u ps=8.6u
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
* x stays low until the core copy in XMPS outruns the keepers XMNK and XMNK2, whose gate is the
* PMOS cascode line.  That line sits near VDD while the core is off and falls as the core current
* rises, so x rises and every start-up device below turns off.  XMNKS then drops XMNK2, which
* leaves a fifth of the keeper strength and gives x hysteresis.  Without it the first undershoot
* at 1.32 V and -20 C pulled x low again, and each re-entry kicked va and vb through the followers
* and restarted the ringing.  In operation XMNK alone draws 0.03 to 0.15 uA through XMPS.  That
* current never reaches the core.
XMPS xs vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* core copy senses current
XMPSC x vcp xs vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* counts only with the cascode line up
XMNK x vcp vss vss sg13_lv_nmos w=0.15u l=32u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* operating keeper, a quarter of the former single keeper, holds x high through the ringing
XMNK2 x vcp k2 vss sg13_lv_nmos w=0.15u l=8u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* release keeper, strong so that x rises only near the working current
* With a 16 um keeper x rose at 0.3 uA on a 10 us ramp, while VDD was still near 0.9 V.  The
* core then rode the rest of the ramp at a quarter of its current, where its own va pole is
* slow, and took 7.7 us to settle at tt.  Do not go below 8 um: at 6 um and 4 um x never rose
* at 1.32 V and -20 C (ff) on a 1 us ramp, and the followers held the core 9 % high.
XMNKS k2 xb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* drops XMNK2 once x rises, minimum size because it only switches
XMPX xb x vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* x inverter, skewed high
XMNX xb x vss vss sg13_lv_nmos w=0.15u l=4u ad=0.045p as=0.045p pd=0.9u ps=0.9u
* x inverter
XMPXC xc xb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* xb inverter, clean copy of x
XMNXC xc xb vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* xb inverter
XMPW vgf xc vg vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* shorts the bias filter while x is low
XMNW vgf xb vg vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* NMOS half of the same switch

* Set a floor under the amplifier bias
* XMPE carries what XRB draws beyond the core copy in XMPQ, and XMPF2 adds that to ibo1, so
* the amplifier runs on the larger of the two currents.  XRB stays connected in operation and
* draws more than the core copy at every corner, so ibo1 follows XRB and no longer vg.  The
* path from vg through the amplifier's bias into its output sink then drops out of the loop,
* which gave the loop about 10 dB more gain margin, and the amplifier keeps its full bias
* while the core is still low after x rises.
XMPQ ne vg vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* core copy, 1:1
XMPE ne ne vdd vdd sg13_lv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* takes the excess of XRB over the core
XMPF2 ibo1 ne vdd vdd sg13_lv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 1:1 into ibo1
XRB ne vss vss rppd w=0.5u l=1000u b=0
* 510 kOhm, 1.2 to 2.0 uA, above the core copy by 0.06 uA at 1.14 V and 100 C (ss)

* Precharge va and vb
* Two followers lift va and vb to one VGS below pr, which is a VGS and a VBE above ground,
* so both nodes arrive near their working level before the core carries current.  XMFA is
* wider because va also carries XCA, and it leaves va a few tens of mV above vb, which makes
* the amplifier pull vg down.
XMPP pr xc vdd vdd sg13_lv_pmos w=0.15u l=4u ad=0.045p as=0.045p pd=0.6u ps=0.6u
* feeds the pr diodes while x is low
XMNPD pr pr pq vss sg13_lv_nmos w=0.3u l=1u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* VGS of the followers
* VBE of Q1, eight units like Q1 so that va arrives at its working level
XQP_1 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_2 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_3 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_4 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_5 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_6 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_7 pq pq vss vss npn13G2 Nx=1 selft=0
XQP_8 pq pq vss vss npn13G2 Nx=1 selft=0
XMNPX pr xc vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* holds the followers off once x rises
XMFA vdd pr va vss sg13_lv_nmos w=3u l=1u ad=0.9p as=0.9p pd=6.6u ps=6.6u
* va follower, charges Q1 node and XCA
XMFB vdd pr vb vss sg13_lv_nmos w=0.3u l=1u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* vb follower

* Equalize the core time constants
* The amplifier's pair loads va and vb with about 6.5 pF each.  vb sees R1 plus 1/gm of Q2
* and va only 1/gm of Q1, so the two nodes make separate poles.  XCA brings the time constant
* of va near that of vb, which leaves a single core pole and gives the loop 10 degrees more
* margin.  That margin pays for a Miller capacitor small enough to recharge quickly.
* Past the crossover the loop gain stays within 3 dB of unity up to about 1.2 MHz, where its
* phase passes -180 degrees, and any start-up overshoot rang at that frequency for microseconds.
* XCB and the larger XCA slow both nodes by 15 % and keep their ratio, which raises the gain
* margin from 2.5 to 4 dB.  A 25 % step gives 5 dB but leaves 57 degrees of phase margin at ff_hot.
XCA va vss cap_cmim w=110u l=110u
* 18 pF, about 2.8 times the pair load on vb
XCB vb vss cap_cmim w=25.5u l=25.5u
* 1 pF, 15 % on the pair load of vb

* Decouple the bias lines
XCG vg vdd cap_cmim w=20u l=20u
* 0.6 pF, the source gates add about 1.3 pF more to VDD
XCP vcp vdd cap_cmim w=10u l=10u
* 0.15 pF, VDD-referred line
XCN vcn vss cap_cmim w=10u l=10u
* 0.15 pF, ground-referenced line

* Add wire estimates
CW1 sa vss 2f
CW2 sb vss 2f
CW3 vq vss 2f
CW4 sf vss 2f
CW5 nf vss 2f
CW6 nfs vss 2f
CW7 ts vss 2f
CW8 td vss 2f
CW9 selb vss 2f
CW10 so1 vss 2f
CW11 so2 vss 2f
CW12 so3 vss 2f
CW13 so4 vss 2f
CW14 ms vss 2f
CW15 pl vss 2f
CW16 nl vss 2f
CW17 xs vss 2f
CW18 x vss 2f
CW19 xb vss 2f
CW20 vgf vss 2f
CW21 vcp vss 2f
CW22 vcn vss 2f
CW23 rp1 vss 2f
CW24 rp2 vss 2f
CW25 rp3 vss 2f
CW26 rp4 vss 2f
CW27 rn01 vss 2f
CW28 rn02 vss 2f
CW29 rn03 vss 2f
CW30 rn04 vss 2f
CW31 rn11 vss 2f
CW32 rn12 vss 2f
CW33 rn13 vss 2f
CW34 rn14 vss 2f
CW35 vg vss 5f
CW36 ot vss 2f
CW37 od vss 2f
CW38 vgc vss 2f
CW39 xc vss 2f
CW40 ne vss 2f
CW42 pr vss 2f
CW43 pq vss 2f
CW44 k2 vss 1f
CW45 da vss 3f
CW46 db vss 3f
CW47 df vss 3f
CW48 ds vss 3f
CW49 ma vss 3f
CW50 mb vss 3f
CW51 mf vss 3f
CW52 mx vss 3f
CW53 ea vss 2f
CW54 eb vss 2f
CW55 c0b vss 3f
CW56 c0t vss 5f
CW57 c1b vss 5f
CW58 c1t vss 5f

.ends ptat_core
