* Channel wired as pvtmon, with the ramp net brought out
* pvtmon has no ramp port, and the read gate drops up to 0.23 V, so the test pin is no
* substitute for holding the ramp net itself.
.subckt pvtmon_ramp vdd vss vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp ramp
Xcore va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgc chop0 chop1 vdd vss ptat_core
Xop1 vb va vg ibo1 chop0 vdd vss opamp_ptat
Xgb gp fb drv vdd vss gatebias
Xop2 vref fb drv ibo2 vdd vss opamp
Xrep isense vref gp sel_n sel_p ibr vdd vss replica
Xmir isense ramp ibm vdd vss mirror
Xramp ramp ramp_rst vss ramp
Xcmp ramp vref az cmp ibc vdd vss comparator
Xtb atest isense ramp tb_force tb_read vdd vss testbus
.ends pvtmon_ramp
