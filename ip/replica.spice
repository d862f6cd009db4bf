* Process replicas

.include replica_core.spice

.subckt replica isense vref gp sel_n sel_p ibr vdd vss

* Ground-referenced copy line
XRB1 ibr mc vss rppd w=0.5u l=538u b=0
* 280 kOhm, keeps the ibr source drain where the PTAT core was sized for it
XRB2 mc m vss rppd w=0.5u l=288u b=0
* 150 kOhm, tap for the copy cascode
XMB m m vss vss sg13_lv_nmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* 1 uA diode; its gate line m also feeds the ibr copy

* VDD-referred cascode line
XMC mx m vss vss sg13_lv_nmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* ibr copy, 1:1 with XMB
XMCC vcp mc mx vss sg13_lv_nmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* The copy drain would otherwise follow VDD and move the PMOS replica VSD by 0.13 V/V. Its VDS is held near 0.15 V.
XRP vdd rp vss rppd w=0.5u l=712u b=0
* 370 kOhm, holds the PMOS replica VSD near 0.35 V
XMPB vcp vcp rp vdd sg13_lv_pmos w=6u l=2u ad=1.8p as=1.8p pd=12.6u ps=12.6u
* diode, W/L scaled from XMPC by the current ratio

* Cascode gate line from a sink replica
* The cascode gate is taken from a copy of the NMOS sink rather than from ibr*R. A PTAT drain
* level left the cascodes in triode when hot and the sinks near triode when cold, while this
* line keeps the sink drains about 0.05 V above VDSAT at every corner.
XMRS ra vref vss vss sg13_lv_nmos w=1u l=19u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* copy of XMNS, VGS = vref
XMRA ra ra vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* diode, long L for the copy accuracy
XMRB vcn ra vdd vdd sg13_lv_pmos w=2u l=4u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* matches XMRA
XMRQ vcn vcn vss vss sg13_lv_nmos w=0.55u l=19u ad=0.17p as=0.17p pd=2.2u ps=2.2u
* XMNS length at 1.8 times its current density, so the gate sits near vref plus the sink overdrive

* Sense devices, cascodes and fold
Xcore cn cp vref gp vcp vcn vdd vss replica_core

* Local complements of the selects
* minimum inverters, no static current
XMIN1 seln_b sel_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMIP1 seln_b sel_n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMIN2 selp_b sel_p vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u
XMIP2 selp_b sel_p vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* Steering pairs
XMSN1 isense sel_n cn vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
* VDS under 20 mV on
XMSN2 vdd seln_b cn vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMSP1 isense sel_p cp vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMSP2 vdd selp_b cp vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u

* Wire estimates
* These stay because the parent and its leads to the core are not drawn. The core's own wiring comes from its extraction.
C1 m vss 2f
C13 mc vss 1f
C14 mx vss 1f
C2 ibr vss 3f
C15 ra vss 1f
C16 vcn vss 3f
C3 vcp vss 2f
C4 rp vss 1f
C6 cn vss 2f
C10 cp vss 2f
C11 seln_b vss 1f
C12 selp_b vss 1f

.ends replica
