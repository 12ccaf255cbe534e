* Logic with its pins in another order

.subckt ctrl VSS VDD TRIM3 TRIM2 TRIM1 TRIM0 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 CAL_FAIL
+ CAL_DONE EDGE9 EDGE8 EDGE7 EDGE6 EDGE5 EDGE4 EDGE3 EDGE2 EDGE1 RANGE CAL RST_N CLK
xinv_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
.ends ctrl
