* EmergePVTMonitor channel

.subckt pvtmon vdd vss vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp

* PTAT core and its loop amplifier
Xcore va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgc chop0 chop1 vdd vss ptat_core
Xop1 vb va vg ibo1 chop0 vdd vss opamp_ptat

* PMOS replica gate line
Xgb gp fb drv vdd vss gatebias
Xop2 vref fb drv ibo2 vdd vss opamp

* Sense path
Xrep isense vref gp sel_n sel_p ibr vdd vss replica
Xmir isense ramp ibm vdd vss mirror
Xramp ramp ramp_rst vss ramp
Xcmp ramp vref az cmp ibc vdd vss comparator
Xtb atest isense ramp tb_force tb_read vdd vss testbus

.ends pvtmon
