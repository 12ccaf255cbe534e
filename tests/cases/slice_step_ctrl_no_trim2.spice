* Logic without TRIM2

.subckt ctrl CLK RST_N CAL RANGE EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 TRIM0 TRIM1
+ TRIM3 TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 CAL_DONE CAL_FAIL VDD VSS
.ends ctrl
