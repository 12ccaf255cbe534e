* Stimulator pulse pair at full scale
.include $ROOT/spice/stimulator.spice
.include $ROOT/spice/ctrl.spice

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref 0 iref_stim 1u

* drive the logic through a few kilohms with real edges
vclk clk_source 0 pulse(0 {vdd} 25u 5n 5n 24.995u 50u)
rclk clk_source clk 2k
vrst rst_source 0 pwl(0 0 110u 0 110.005u {vdd})
rrst rst_source rst_n 2k
vstim stim_source 0 pwl(0 0 210u 0 210.005u {vdd} 310u {vdd} 310.005u 0)
rstim stim_source stim 2k

* hold calibration, trim load and every pixel quiet
vlow low_source 0 0
rquiet low_source quiet 2k

* CODE 31 at STIM, 0 in the first phase, 21 in the gap, 10 in the second phase
vcode_a code_a 0 pwl(0 {vdd} 500u {vdd} 500.005u 0 600u 0 600.005u {vdd} 700u {vdd} 700.005u 0)
vcode_b code_b 0 pwl(0 {vdd} 500u {vdd} 500.005u 0 700u 0 700.005u {vdd})
rcode0 code_a code0 2k
rcode1 code_b code1 2k
rcode2 code_a code2 2k
rcode3 code_b code3 2k
rcode4 code_a code4 2k

xctrl clk rst_n quiet stim quiet code0 code1 code2 code3 code4 quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet trim0 trim1 trim2 trim3 trim_out0 trim_out1 trim_out2 trim_out3
+ busy cal_done cal_fail en sign unsign short dcode0 dcode1 dcode2 dcode3 dcode4 vdd vss ctrl

xdut iref_stim dcode0 dcode1 dcode2 dcode3 dcode4 en sign unsign short e1 e2 vdd vddh vss stimulator

* electrode
vprobe e1 e1r 0
relectrode e1r cap_top 1k
celectrode cap_top e2 1u

.control
set num_threads=1
option method=gear
save vprobe#branch cap_top e2 sign unsign
tran 1u 850u

* write the electrode record for the post script
let current = vprobe#branch
let vcap = v(cap_top) - v(e2)
set wr_singlescale
set wr_vecnames
wrdata stim_pulse.dat current vcap sign unsign
.endc
.end
