* Test sequencer with its cell boundary
* The logic runs in Icarus under d_cosim. Kit buffers built of transistors stand at
* every crossing, so the analog blocks and pins see real edges and real loads.

.subckt test_sequencer CLK RST_N TEST_EN STROBE TSEL0 TSEL1 CMP_HI CMP_LO
+ TEST_BIAS SEL_DET SEL_REP SEL_VG1 SEL_VG2 TEST_PASS TEST_FAIL TEST_DONE VDDD VSS

* Buffer the inputs
xin_clk    CLK     VSS VSS VDDD VDDD clk_b    sky130_fd_sc_hd__buf_2
xin_reset  RST_N   VSS VSS VDDD VDDD reset_b  sky130_fd_sc_hd__buf_2
xin_enable TEST_EN VSS VSS VDDD VDDD enable_b sky130_fd_sc_hd__buf_2
xin_strobe STROBE  VSS VSS VDDD VDDD strobe_b sky130_fd_sc_hd__buf_2
xin_tsel0  TSEL0   VSS VSS VDDD VDDD tsel0_b  sky130_fd_sc_hd__buf_2
xin_tsel1  TSEL1   VSS VSS VDDD VDDD tsel1_b  sky130_fd_sc_hd__buf_2
xin_high   CMP_HI  VSS VSS VDDD VDDD high_b   sky130_fd_sc_hd__buf_2
xin_low    CMP_LO  VSS VSS VDDD VDDD low_b    sky130_fd_sc_hd__buf_2

* Cross into the logic
ain [%vd(low_b VSS) %vd(high_b VSS) %vd(tsel1_b VSS) %vd(tsel0_b VSS)
+ %vd(strobe_b VSS) %vd(enable_b VSS) %vd(reset_b VSS) %vd(clk_b VSS)]
+ [d_low d_high d_tsel1 d_tsel0 d_strobe d_enable d_reset d_clk] sequencer_in
.model sequencer_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p

* Run the sequencer
* List each vector from its top bit down, as co-simulation expects.
alogic [d_low d_high d_tsel1 d_tsel0 d_strobe d_enable d_reset d_clk]
+ [d_done d_fail d_pass d_sel3 d_sel2 d_sel1 d_sel0 d_bias] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"]

* Cross back to transistors
aout [d_bias d_sel0 d_sel1 d_sel2 d_sel3 d_pass d_fail d_done]
+ [bias_d sel0_d sel1_d sel2_d sel3_d pass_d fail_d done_d] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* Buffer the outputs
xout_bias bias_d VSS VSS VDDD VDDD TEST_BIAS sky130_fd_sc_hd__buf_2
xout_sel0 sel0_d VSS VSS VDDD VDDD SEL_DET   sky130_fd_sc_hd__buf_2
xout_sel1 sel1_d VSS VSS VDDD VDDD SEL_REP   sky130_fd_sc_hd__buf_2
xout_sel2 sel2_d VSS VSS VDDD VDDD SEL_VG1   sky130_fd_sc_hd__buf_2
xout_sel3 sel3_d VSS VSS VDDD VDDD SEL_VG2   sky130_fd_sc_hd__buf_2
xout_pass pass_d VSS VSS VDDD VDDD TEST_PASS sky130_fd_sc_hd__buf_4
xout_fail fail_d VSS VSS VDDD VDDD TEST_FAIL sky130_fd_sc_hd__buf_4
xout_done done_d VSS VSS VDDD VDDD TEST_DONE sky130_fd_sc_hd__buf_4
.ends test_sequencer
