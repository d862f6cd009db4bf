* Sense current mirror

.subckt mirror isense ramp ibm vdd vss

* Reference side
XMR1 y isense vdd vdd sg13_lv_pmos w=20u l=12u ad=6p as=6p pd=40.6u ps=40.6u
* 240 um2 for matching, VSG 0.61 V at 2.5 uA ss_cold leaves isense at 0.53 V
XMR2 isense ibm y vdd sg13_lv_pmos w=20u l=12u ad=6p as=6p pd=40.6u ps=40.6u
* reference-side cascode, holds XMR1 at the VSD of XMO1

* Output side
XMO1 x isense vdd vdd sg13_lv_pmos w=20u l=12u ad=6p as=6p pd=40.6u ps=40.6u
* matches XMR1
XMO2 ramp ibm x vdd sg13_lv_pmos w=20u l=12u ad=6p as=6p pd=40.6u ps=40.6u
* matches XMR2

* Cascode bias device
XMB ibm ibm vdd vdd sg13_lv_pmos w=2.5u l=12u ad=0.75p as=0.75p pd=5.6u ps=5.6u
* Sized from the output sweep in doc/mirror_sweep.md, not by the W/4 rule. At 2.5 um the copy stays within 0.21 % over 0..0.6 V at every corner and holds to 0.88 V at ss_cold. The W/4 width of 5 um leaves the copy 0.9 % low inside the ramp at ss_cold and 1 % low from 0.66 V.

* Gate line decoupling to VDD
XC1 vdd isense cap_cmim w=18u l=18u
* 0.5 pF, kept small because isense settles as (3.4 pF gates + this) / gm, 0.3 us at 0.8 uA ss_cold
XC2 vdd ibm cap_cmim w=26u l=26u
* 1 pF

.ends mirror
