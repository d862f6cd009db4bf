* Sequencer harness for the channel benches

* Read the logic inputs at half the supply
aadc [clk rst_n start mode1 mode0 read_sel1 read_sel0 code_sel1 code_sel0 cmp]
+ [d_clk d_rst_n d_start d_mode1 d_mode0 d_rsel1 d_rsel0 d_csel1 d_csel0 d_cmp] adc_vdd2
.model adc_vdd2 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Run the sequencer in Icarus
* The deck itself holds the sequencer's .model, because signoff links sim_args only there.
aseq [d_clk d_rst_n d_start d_mode1 d_mode0 d_rsel1 d_rsel0 d_csel1 d_csel0 d_cmp]
+ [d_sel_n d_sel_p d_sel_t d_ramp_rst d_az d_tb_force d_tb_read d_chop0 d_chop1 d_valid d_busy d_ovf2 d_ovf1 d_ovf0
+  d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] sequencer

* Drive the analog controls through kit buffers
* The bridge output sees 1 kOhm so that its edge into the buffer is not ideal.
adac [d_sel_n d_sel_p d_sel_t d_ramp_rst d_az d_tb_force d_tb_read d_chop0 d_chop1]
+ [q_sel_n q_sel_p q_sel_t q_ramp_rst q_az q_tb_force q_tb_read q_chop0 q_chop1] dac_vdd
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
Rq_sel_n q_sel_n b_sel_n 1k
Rq_sel_p q_sel_p b_sel_p 1k
Rq_sel_t q_sel_t b_sel_t 1k
Rq_ramp_rst q_ramp_rst b_ramp_rst 1k
Rq_az q_az b_az 1k
Rq_tb_force q_tb_force b_tb_force 1k
Rq_tb_read q_tb_read b_tb_read 1k
Rq_chop0 q_chop0 b_chop0 1k
Rq_chop1 q_chop1 b_chop1 1k
Xb_sel_n sel_n b_sel_n vddd 0 sg13g2_buf_1
Xb_sel_p sel_p b_sel_p vddd 0 sg13g2_buf_1
Xb_sel_t sel_t b_sel_t vddd 0 sg13g2_buf_1
Xb_ramp_rst ramp_rst b_ramp_rst vddd 0 sg13g2_buf_1
Xb_az az b_az vddd 0 sg13g2_buf_1
Xb_tb_force tb_force b_tb_force vddd 0 sg13g2_buf_1
Xb_tb_read tb_read b_tb_read vddd 0 sg13g2_buf_1
Xb_chop0 chop0 b_chop0 vddd 0 sg13g2_buf_1
Xb_chop1 chop1 b_chop1 vddd 0 sg13g2_buf_1

* Add control wire loads
Cw_sel_n sel_n 0 5f
Cw_sel_p sel_p 0 5f
Cw_sel_t sel_t 0 5f
Cw_ramp_rst ramp_rst 0 5f
Cw_az az 0 5f
Cw_tb_force tb_force 0 5f
Cw_tb_read tb_read 0 5f
Cw_chop0 chop0 0 5f
Cw_chop1 chop1 0 5f

* Read back status and codes
adac_code [d_valid d_busy d_ovf2 d_ovf1 d_ovf0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [valid busy ovf2 ovf1 ovf0 c7 c6 c5 c4 c3 c2 c1 c0] dac_vdd

* Ramp capacitor of this corner, same size as the ramp block, driven 0 to 0.6 V in 1 us
Vcap cap_src 0 pwl(0 0 1u 0 2u 0.6)
Xcap cap_src 0 cap_cmim w=44.7u l=44.7u
