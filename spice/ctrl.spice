* Control logic in co-simulation

.subckt ctrl CLK RST_N CAL STIM RANGE CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_IN0 TRIM_IN1 TRIM_IN2
+ TRIM_IN3 TRIM_LOAD EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 EDGE9 EDGE10 EDGE11 EDGE12
+ EDGE13 EDGE14 EDGE15 EDGE16 EDGE17 EDGE18 EDGE19 EDGE20 EDGE21 EDGE22 EDGE23 EDGE24 EDGE25 EDGE26
+ EDGE27 EDGE28 EDGE29 EDGE30 EDGE31 EDGE32 EDGE33 EDGE34 EDGE35 EDGE36 EDGE37 EDGE38 EDGE39 EDGE40
+ EDGE41 EDGE42 EDGE43 EDGE44 EDGE45 EDGE46 EDGE47 EDGE48 EDGE49 EDGE50 TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 BUSY CAL_DONE CAL_FAIL EN SIGN UNSIGN SHORT DCODE0 DCODE1
+ DCODE2 DCODE3 DCODE4 VDD VSS

* Given +own_clock, the logic runs its own 20 kHz clock and CLK is unused

* Invert each input with a kit cell
xinv_rst_n RST_N VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__inv_1
xinv_cal CAL VSS VSS VDD VDD cal_b sky130_fd_sc_hd__inv_1
xinv_stim STIM VSS VSS VDD VDD stim_b sky130_fd_sc_hd__inv_1
xinv_range RANGE VSS VSS VDD VDD range_b sky130_fd_sc_hd__inv_1
xinv_code0 CODE0 VSS VSS VDD VDD code0_b sky130_fd_sc_hd__inv_1
xinv_code1 CODE1 VSS VSS VDD VDD code1_b sky130_fd_sc_hd__inv_1
xinv_code2 CODE2 VSS VSS VDD VDD code2_b sky130_fd_sc_hd__inv_1
xinv_code3 CODE3 VSS VSS VDD VDD code3_b sky130_fd_sc_hd__inv_1
xinv_code4 CODE4 VSS VSS VDD VDD code4_b sky130_fd_sc_hd__inv_1
xinv_trim_in0 TRIM_IN0 VSS VSS VDD VDD trim_in0_b sky130_fd_sc_hd__inv_1
xinv_trim_in1 TRIM_IN1 VSS VSS VDD VDD trim_in1_b sky130_fd_sc_hd__inv_1
xinv_trim_in2 TRIM_IN2 VSS VSS VDD VDD trim_in2_b sky130_fd_sc_hd__inv_1
xinv_trim_in3 TRIM_IN3 VSS VSS VDD VDD trim_in3_b sky130_fd_sc_hd__inv_1
xinv_trim_load TRIM_LOAD VSS VSS VDD VDD trim_load_b sky130_fd_sc_hd__inv_1
xinv_edge1 EDGE1 VSS VSS VDD VDD edge1_b sky130_fd_sc_hd__inv_1
xinv_edge2 EDGE2 VSS VSS VDD VDD edge2_b sky130_fd_sc_hd__inv_1
xinv_edge3 EDGE3 VSS VSS VDD VDD edge3_b sky130_fd_sc_hd__inv_1
xinv_edge4 EDGE4 VSS VSS VDD VDD edge4_b sky130_fd_sc_hd__inv_1
xinv_edge5 EDGE5 VSS VSS VDD VDD edge5_b sky130_fd_sc_hd__inv_1
xinv_edge6 EDGE6 VSS VSS VDD VDD edge6_b sky130_fd_sc_hd__inv_1
xinv_edge7 EDGE7 VSS VSS VDD VDD edge7_b sky130_fd_sc_hd__inv_1
xinv_edge8 EDGE8 VSS VSS VDD VDD edge8_b sky130_fd_sc_hd__inv_1
xinv_edge9 EDGE9 VSS VSS VDD VDD edge9_b sky130_fd_sc_hd__inv_1
xinv_edge10 EDGE10 VSS VSS VDD VDD edge10_b sky130_fd_sc_hd__inv_1
xinv_edge11 EDGE11 VSS VSS VDD VDD edge11_b sky130_fd_sc_hd__inv_1
xinv_edge12 EDGE12 VSS VSS VDD VDD edge12_b sky130_fd_sc_hd__inv_1
xinv_edge13 EDGE13 VSS VSS VDD VDD edge13_b sky130_fd_sc_hd__inv_1
xinv_edge14 EDGE14 VSS VSS VDD VDD edge14_b sky130_fd_sc_hd__inv_1
xinv_edge15 EDGE15 VSS VSS VDD VDD edge15_b sky130_fd_sc_hd__inv_1
xinv_edge16 EDGE16 VSS VSS VDD VDD edge16_b sky130_fd_sc_hd__inv_1
xinv_edge17 EDGE17 VSS VSS VDD VDD edge17_b sky130_fd_sc_hd__inv_1
xinv_edge18 EDGE18 VSS VSS VDD VDD edge18_b sky130_fd_sc_hd__inv_1
xinv_edge19 EDGE19 VSS VSS VDD VDD edge19_b sky130_fd_sc_hd__inv_1
xinv_edge20 EDGE20 VSS VSS VDD VDD edge20_b sky130_fd_sc_hd__inv_1
xinv_edge21 EDGE21 VSS VSS VDD VDD edge21_b sky130_fd_sc_hd__inv_1
xinv_edge22 EDGE22 VSS VSS VDD VDD edge22_b sky130_fd_sc_hd__inv_1
xinv_edge23 EDGE23 VSS VSS VDD VDD edge23_b sky130_fd_sc_hd__inv_1
xinv_edge24 EDGE24 VSS VSS VDD VDD edge24_b sky130_fd_sc_hd__inv_1
xinv_edge25 EDGE25 VSS VSS VDD VDD edge25_b sky130_fd_sc_hd__inv_1
xinv_edge26 EDGE26 VSS VSS VDD VDD edge26_b sky130_fd_sc_hd__inv_1
xinv_edge27 EDGE27 VSS VSS VDD VDD edge27_b sky130_fd_sc_hd__inv_1
xinv_edge28 EDGE28 VSS VSS VDD VDD edge28_b sky130_fd_sc_hd__inv_1
xinv_edge29 EDGE29 VSS VSS VDD VDD edge29_b sky130_fd_sc_hd__inv_1
xinv_edge30 EDGE30 VSS VSS VDD VDD edge30_b sky130_fd_sc_hd__inv_1
xinv_edge31 EDGE31 VSS VSS VDD VDD edge31_b sky130_fd_sc_hd__inv_1
xinv_edge32 EDGE32 VSS VSS VDD VDD edge32_b sky130_fd_sc_hd__inv_1
xinv_edge33 EDGE33 VSS VSS VDD VDD edge33_b sky130_fd_sc_hd__inv_1
xinv_edge34 EDGE34 VSS VSS VDD VDD edge34_b sky130_fd_sc_hd__inv_1
xinv_edge35 EDGE35 VSS VSS VDD VDD edge35_b sky130_fd_sc_hd__inv_1
xinv_edge36 EDGE36 VSS VSS VDD VDD edge36_b sky130_fd_sc_hd__inv_1
xinv_edge37 EDGE37 VSS VSS VDD VDD edge37_b sky130_fd_sc_hd__inv_1
xinv_edge38 EDGE38 VSS VSS VDD VDD edge38_b sky130_fd_sc_hd__inv_1
xinv_edge39 EDGE39 VSS VSS VDD VDD edge39_b sky130_fd_sc_hd__inv_1
xinv_edge40 EDGE40 VSS VSS VDD VDD edge40_b sky130_fd_sc_hd__inv_1
xinv_edge41 EDGE41 VSS VSS VDD VDD edge41_b sky130_fd_sc_hd__inv_1
xinv_edge42 EDGE42 VSS VSS VDD VDD edge42_b sky130_fd_sc_hd__inv_1
xinv_edge43 EDGE43 VSS VSS VDD VDD edge43_b sky130_fd_sc_hd__inv_1
xinv_edge44 EDGE44 VSS VSS VDD VDD edge44_b sky130_fd_sc_hd__inv_1
xinv_edge45 EDGE45 VSS VSS VDD VDD edge45_b sky130_fd_sc_hd__inv_1
xinv_edge46 EDGE46 VSS VSS VDD VDD edge46_b sky130_fd_sc_hd__inv_1
xinv_edge47 EDGE47 VSS VSS VDD VDD edge47_b sky130_fd_sc_hd__inv_1
xinv_edge48 EDGE48 VSS VSS VDD VDD edge48_b sky130_fd_sc_hd__inv_1
xinv_edge49 EDGE49 VSS VSS VDD VDD edge49_b sky130_fd_sc_hd__inv_1
xinv_edge50 EDGE50 VSS VSS VDD VDD edge50_b sky130_fd_sc_hd__inv_1

* Sample the clock and the inverted inputs
abridge_in [ %vd(CLK VSS) %vd(rst_n_b VSS) %vd(cal_b VSS) %vd(stim_b VSS) %vd(range_b VSS)
+ %vd(code0_b VSS) %vd(code1_b VSS) %vd(code2_b VSS) %vd(code3_b VSS) %vd(code4_b VSS)
+ %vd(trim_in0_b VSS) %vd(trim_in1_b VSS) %vd(trim_in2_b VSS) %vd(trim_in3_b VSS)
+ %vd(trim_load_b VSS) %vd(edge1_b VSS) %vd(edge2_b VSS) %vd(edge3_b VSS) %vd(edge4_b VSS)
+ %vd(edge5_b VSS) %vd(edge6_b VSS) %vd(edge7_b VSS) %vd(edge8_b VSS) %vd(edge9_b VSS)
+ %vd(edge10_b VSS) %vd(edge11_b VSS) %vd(edge12_b VSS) %vd(edge13_b VSS) %vd(edge14_b VSS)
+ %vd(edge15_b VSS) %vd(edge16_b VSS) %vd(edge17_b VSS) %vd(edge18_b VSS) %vd(edge19_b VSS)
+ %vd(edge20_b VSS) %vd(edge21_b VSS) %vd(edge22_b VSS) %vd(edge23_b VSS) %vd(edge24_b VSS)
+ %vd(edge25_b VSS) %vd(edge26_b VSS) %vd(edge27_b VSS) %vd(edge28_b VSS) %vd(edge29_b VSS)
+ %vd(edge30_b VSS) %vd(edge31_b VSS) %vd(edge32_b VSS) %vd(edge33_b VSS) %vd(edge34_b VSS)
+ %vd(edge35_b VSS) %vd(edge36_b VSS) %vd(edge37_b VSS) %vd(edge38_b VSS) %vd(edge39_b VSS)
+ %vd(edge40_b VSS) %vd(edge41_b VSS) %vd(edge42_b VSS) %vd(edge43_b VSS) %vd(edge44_b VSS)
+ %vd(edge45_b VSS) %vd(edge46_b VSS) %vd(edge47_b VSS) %vd(edge48_b VSS) %vd(edge49_b VSS)
+ %vd(edge50_b VSS) ]
+ [ d_clk d_rst_n_b d_cal_b d_stim_b d_range_b d_code0_b d_code1_b d_code2_b d_code3_b d_code4_b
+ d_trim_in0_b d_trim_in1_b d_trim_in2_b d_trim_in3_b d_trim_load_b d_edge1_b d_edge2_b d_edge3_b
+ d_edge4_b d_edge5_b d_edge6_b d_edge7_b d_edge8_b d_edge9_b d_edge10_b d_edge11_b d_edge12_b
+ d_edge13_b d_edge14_b d_edge15_b d_edge16_b d_edge17_b d_edge18_b d_edge19_b d_edge20_b d_edge21_b
+ d_edge22_b d_edge23_b d_edge24_b d_edge25_b d_edge26_b d_edge27_b d_edge28_b d_edge29_b d_edge30_b
+ d_edge31_b d_edge32_b d_edge33_b d_edge34_b d_edge35_b d_edge36_b d_edge37_b d_edge38_b d_edge39_b
+ d_edge40_b d_edge41_b d_edge42_b d_edge43_b d_edge44_b d_edge45_b d_edge46_b d_edge47_b d_edge48_b
+ d_edge49_b d_edge50_b ] ctrl_in_bridge

* Run akeril_ctrl in Icarus
alogic [ d_clk d_rst_n_b d_cal_b d_stim_b d_range_b d_code0_b d_code1_b d_code2_b d_code3_b
+ d_code4_b d_trim_in0_b d_trim_in1_b d_trim_in2_b d_trim_in3_b d_trim_load_b d_edge1_b d_edge2_b
+ d_edge3_b d_edge4_b d_edge5_b d_edge6_b d_edge7_b d_edge8_b d_edge9_b d_edge10_b d_edge11_b
+ d_edge12_b d_edge13_b d_edge14_b d_edge15_b d_edge16_b d_edge17_b d_edge18_b d_edge19_b d_edge20_b
+ d_edge21_b d_edge22_b d_edge23_b d_edge24_b d_edge25_b d_edge26_b d_edge27_b d_edge28_b d_edge29_b
+ d_edge30_b d_edge31_b d_edge32_b d_edge33_b d_edge34_b d_edge35_b d_edge36_b d_edge37_b d_edge38_b
+ d_edge39_b d_edge40_b d_edge41_b d_edge42_b d_edge43_b d_edge44_b d_edge45_b d_edge46_b d_edge47_b
+ d_edge48_b d_edge49_b d_edge50_b ]
+ [ d_trim0_b d_trim1_b d_trim2_b d_trim3_b d_trim_out0_b d_trim_out1_b d_trim_out2_b d_trim_out3_b d_busy
+ d_cal_done d_cal_fail d_en d_sign d_unsign d_short_b d_dcode0 d_dcode1 d_dcode2 d_dcode3 d_dcode4 ] ctrl_logic

* Drive the outputs through kit buffers
*
* TRIM, TRIM_OUT and SHORT leave the logic inverted and pass a kit inverter.
* The co-simulation bridge holds every output at zero until the logic first
* runs, after the operating point, so that point sees their reset levels
* (code 15, SHORT on) and not code 0, where a lit row rests near its trips.
abridge_out [ d_trim0_b d_trim1_b d_trim2_b d_trim3_b d_trim_out0_b d_trim_out1_b d_trim_out2_b d_trim_out3_b d_busy
+ d_cal_done d_cal_fail d_en d_sign d_unsign d_short_b d_dcode0 d_dcode1 d_dcode2 d_dcode3 d_dcode4 ]
+ [ %vd(trim0_b VSS) %vd(trim1_b VSS) %vd(trim2_b VSS) %vd(trim3_b VSS) %vd(trim_out0_b VSS)
+ %vd(trim_out1_b VSS) %vd(trim_out2_b VSS) %vd(trim_out3_b VSS) %vd(busy_a VSS) %vd(cal_done_a VSS)
+ %vd(cal_fail_a VSS) %vd(en_a VSS) %vd(sign_a VSS) %vd(unsign_a VSS) %vd(short_b VSS)
+ %vd(dcode0_a VSS) %vd(dcode1_a VSS) %vd(dcode2_a VSS) %vd(dcode3_a VSS) %vd(dcode4_a VSS) ] ctrl_out_bridge
xinv_trim0_out trim0_b VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__inv_2
xinv_trim1_out trim1_b VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__inv_2
xinv_trim2_out trim2_b VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__inv_2
xinv_trim3_out trim3_b VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__inv_2
xinv_trim_out0_out trim_out0_b VSS VSS VDD VDD TRIM_OUT0 sky130_fd_sc_hd__inv_2
xinv_trim_out1_out trim_out1_b VSS VSS VDD VDD TRIM_OUT1 sky130_fd_sc_hd__inv_2
xinv_trim_out2_out trim_out2_b VSS VSS VDD VDD TRIM_OUT2 sky130_fd_sc_hd__inv_2
xinv_trim_out3_out trim_out3_b VSS VSS VDD VDD TRIM_OUT3 sky130_fd_sc_hd__inv_2
xbuf_busy busy_a VSS VSS VDD VDD BUSY sky130_fd_sc_hd__buf_2
xbuf_cal_done cal_done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
xbuf_cal_fail cal_fail_a VSS VSS VDD VDD CAL_FAIL sky130_fd_sc_hd__buf_2
xbuf_en en_a VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
xbuf_sign sign_a VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbuf_unsign unsign_a VSS VSS VDD VDD UNSIGN sky130_fd_sc_hd__buf_2
xinv_short_out short_b VSS VSS VDD VDD SHORT sky130_fd_sc_hd__inv_2
xbuf_dcode0 dcode0_a VSS VSS VDD VDD DCODE0 sky130_fd_sc_hd__buf_2
xbuf_dcode1 dcode1_a VSS VSS VDD VDD DCODE1 sky130_fd_sc_hd__buf_2
xbuf_dcode2 dcode2_a VSS VSS VDD VDD DCODE2 sky130_fd_sc_hd__buf_2
xbuf_dcode3 dcode3_a VSS VSS VDD VDD DCODE3 sky130_fd_sc_hd__buf_2
xbuf_dcode4 dcode4_a VSS VSS VDD VDD DCODE4 sky130_fd_sc_hd__buf_2

.model ctrl_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model ctrl_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ctrl_cosim.vvp"]

.ends ctrl
