Model block runs, channel power-up
.include "{header}"
.include "{netlist}"
.include "{replica}"
.include "{root}/ip/pvtmon.spice"
{supply}

* The power-up only gives Newton its guesses, so it runs at a reltol of 1e-3
.options method=gear reltol=1e-3

* Supplies and reference, ramped up together
Vdd vdd_src 0 pwl(0 0 {ramp_time} {{vdd}})
Rdd vdd_src vdd 0.5
Vddd vddd 0 pwl(0 0 {ramp_time} {{vdd}})
Vref vref_src 0 pwl(0 0 {ramp_time} 0.6)
Rref vref_src vref 1k
Cref vref 0 10p

* Settle state with the temperature channel selected, in one static chop state
Rsel_n sel_n 0 50
Rsel_p sel_p 0 50
Rsel_t vddd sel_t 50
Rramp_rst vddd ramp_rst 50
Raz vddd az 50
Rtb_force tb_force 0 50
Rtb_read tb_read 0 50
Rchop0 {chop0} chop0 50
Rchop1 {chop1} chop1 50
Ccmp cmp 0 5f

* Control wire loads
Cw_sel_n sel_n 0 5f
Cw_sel_p sel_p 0 5f
Cw_sel_t sel_t 0 5f
Cw_ramp_rst ramp_rst 0 5f
Cw_az az 0 5f
Cw_tb_force tb_force 0 5f
Cw_tb_read tb_read 0 5f
Cw_chop0 chop0 0 5f
Cw_chop1 chop1 0 5f

* Tester pin and ramp net floating, as in the DC deck
Vpin pin 0 0
Rpin pin atest 1e12
Cat atest 0 10p
Vramp ramp_hold 0 0
Rramp ramp_hold xdut.ramp 1e12

Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon

.control
set noaskquit
save v(xdut.isense) v(xdut.gp) v(xdut.vg)
{analysis}
.endc
.end
