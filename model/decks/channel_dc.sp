Model block runs, channel at DC
.include "{header}"
.include "{netlist}"
.include "{replica}"
.include "{root}/ip/pvtmon.spice"

* Operating-point guesses from this run's own power-up or a later state
* The power-up and settle guesses leave out the ramp net, which some runs hold elsewhere.
.include "{guesses}"

* More Newton iterations before ngspice gives up on a mismatch sample
.options method=gear reltol=1e-4 itl1=500

* Supply, reference and static controls, temperature channel selected
Vdd vdd 0 {{vdd}}
Vref vref 0 0.6
Vsel_n sel_n 0 0
Vsel_p sel_p 0 0
Vsel_t sel_t 0 {{vdd}}
Vramp_rst ramp_rst 0 {reset_v}
Vaz az 0 {az_v}
Vtb_force tb_force 0 {force_v}
Vtb_read tb_read 0 0
Vchop0 chop0 0 {chop0_v}
Vchop1 chop1 0 {chop1_v}
Ccmp cmp 0 5f

* Tester pin, floating except in read mode
Vpin pin 0 {pin_v}
Rpin pin atest {pin_r}
Cat atest 0 10p

Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon

* Ramp net held, or left to the reset switch through a large resistor
Vramp ramp_hold 0 {ramp_v} ac 1
Rramp ramp_hold xdut.ramp {ramp_r}

{extra}

.control
set noaskquit
* Cut ngspice's transient fallback to a token run. Its operating point is refused anyway, and
* the full fallback costs half a minute before the next set of guesses is tried.
optran 1 1 1 1n 1n 0
save i(vpin) i(vramp) v(xdut.isense) v(xdut.ramp) v(ramp_rst) @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
{analysis}
.endc
.end
