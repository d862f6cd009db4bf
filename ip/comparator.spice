* Auto-zeroed ramp comparator

.subckt comparator inp inm az out ibias vdd vss

* Bias diode and tail
* 1 uA from the PTAT copy, long L to match the tail
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 12 uA tail, 1:12 of the bias diode
XMT tail ibias vss vss sg13_lv_nmos w=12u l=2u ad=3.6p as=3.6p pd=24.6u ps=24.6u

* Input pair
* 0.3 um2 each, so the ramp sees little gate charge. Auto-zero removes their offset
XM1 d1 g1 tail vss sg13_lv_nmos w=1.5u l=0.2u ad=0.45p as=0.45p pd=3.6u ps=3.6u
XM2 out1 g2 tail vss sg13_lv_nmos w=1.5u l=0.2u ad=0.45p as=0.45p pd=3.6u ps=3.6u

* Mirror load
* 6 uA each, L 1 um for first-stage gain
XM3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XM4 out1 d1 vdd vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Floor clamp
* While the ramp is low, M2 would pull out1 and the tail to ground. This follower holds out1
* near vref - VGS, so the stage recovers quickly and the feedback switch sees little drain voltage.
* Wide so its VGS stays low at the full tail current. It is off near the trip point.
XMC vdd inm out1 vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Gain stage
* PMOS common source on the load rail, so its trip point in out1 follows VDD as the first
* stage's output does. Auto-zero holds out1 near vref, so VSG is VDD - 0.6 V and W/L 3 gives
* 2.5 uA at ss_cold to 21 uA at ff_hot.
XM5 out2 out1 vdd vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.45p as=0.45p pd=3.6u ps=3.6u
* Load with its gate stored during auto-zero. W/L 0.5 keeps it in strong inversion, so n2 sits at
* 0.49 to 0.75 V. The gate stays at 0.5 um2 because its tunnelling current at ff_hot droops the store.
XM6 out2 n2 vss vss sg13_lv_nmos w=0.5u l=1u ad=0.15p as=0.15p pd=1.6u ps=1.6u

* Output gate and inverters
* out2 rests mid-rail during auto-zero, so the first stage is a NOR with az. It holds o1 low,
* draws no crowbar current and leaves no high-gain node for the operating point during auto-zero.
XMI1N o1 out2 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* long L limits the crowbar current near the trip point
XMI1P o1 out2 i1 vdd sg13_lv_pmos w=0.6u l=1u ad=0.18p as=0.18p pd=1.8u ps=1.8u
* matches XMI1N in strength
XMI1A i1 az vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.36p as=0.36p pd=3.2u ps=3.2u
* series gate, wide so the rising o1 edge stays set by XMI1P
XMI1Z o1 az vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* holds o1 low during auto-zero
* minimum length for sharp edges
XMI2N o2 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMI2P o2 o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
* drives the logic input
XMI3N out o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMI3P out o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* Switch phases
* minimum inverter
XMA1N az_b az vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMA1P az_b az vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u
* long L delays the input switches until the feedback switch is open
XMA2N az_d az_b vss vss sg13_lv_nmos w=0.3u l=1u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMA2P az_d az_b vdd vdd sg13_lv_pmos w=0.6u l=1u ad=0.18p as=0.18p pd=1.8u ps=1.8u
* minimum inverter
XMA3N az_db az_d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMA3P az_db az_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.18p as=0.18p pd=1.8u ps=1.8u

* Feedback switch
* Two gates in series, with the middle node tied to vref while open. The switch next to g2
* then sees only the stored offset across it, so its leakage at ff_hot barely moves g2.
* Minimum gates for little charge injection. The PMOS next to g2 is longer for lower leakage.
XMS3N out1 az fb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS3P out1 az_b fb vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS4N fb az g2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS4P fb az_b g2 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS5N inm az_b fb vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS5P inm az fb vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Trip-point switch
* Diode-connects XM6 during auto-zero. Split like the feedback switch, with the middle node
* tied to vref while open, because out2 sits at a rail for most of a conversion.
XMS7N out2 az fb2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS7P out2 az_b fb2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS8N fb2 az n2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS8P fb2 az_b n2 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS9N inm az_b fb2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS9P inm az fb2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Input switches
* vref to g1 during auto-zero, minimum size
XMS2N inm az_d g1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS2P inm az_db g1 vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.09p as=0.09p pd=1.2u ps=1.2u
* ramp to g1 after auto-zero, minimum size for little ramp load
XMS1N inp az_db g1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u
XMS1P inp az_d g1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u

* Offset store
* 200 fF, kT/C 0.14 mV rms
XCAZ g2 vss cap_cmim w=11.5u l=11.5u

* Trip-point store
* 20 fF, small so that n2 follows the supply ripple during auto-zero and the sample matches
* the instant that g2 is sampled. A 96 fF store lagged and left 2.5 mV of ripple shift at ss_cold.
XCAZ2 n2 vss cap_cmim w=3.6u l=3.6u

* Wire estimates
CW1 g1 vss 1f
CW2 g2 vss 2f
CW3 out1 vss 2f
CW4 out2 vss 2f
CW5 tail vss 1f
CW6 n2 vss 1f

.ends comparator
