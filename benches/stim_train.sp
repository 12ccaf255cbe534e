* Stimulator train of ten full-scale pairs at 20 Hz
.include $ROOT/spice/stimulator.spice
.include $ROOT/spice/ctrl.spice

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref 0 iref_stim 1u

* Hold CLK low, because the co-simulated logic runs its own 20 kHz clock
vclk clk 0 0

* reset once, then one STIM every 50 ms
vrst rst_source 0 pwl(0 0 110u 0 110.005u {vdd})
rrst rst_source rst_n 2k
vstim stim_source 0 pwl(0 0 210u 0 210.005u {vdd} 310u {vdd} 310.005u 0 50m 0) r=0
rstim stim_source stim 2k

* CODE 31
vhigh high_source 0 {vdd}
rcode0 high_source code0 2k
rcode1 high_source code1 2k
rcode2 high_source code2 2k
rcode3 high_source code3 2k
rcode4 high_source code4 2k

* hold calibration, trim load and every pixel quiet
vlow low_source 0 0
rquiet low_source quiet 2k

xctrl clk rst_n quiet stim quiet code0 code1 code2 code3 code4 quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ quiet quiet quiet quiet quiet trim0 trim1 trim2 trim3 trim_out0 trim_out1 trim_out2 trim_out3
+ busy cal_done cal_fail en sign unsign short dcode0 dcode1 dcode2 dcode3 dcode4 vdd vss ctrl

xdut iref_stim dcode0 dcode1 dcode2 dcode3 dcode4 en sign unsign short e1 e2 vdd vddh vss stimulator

* electrode
relectrode e1 cap_top 1k
celectrode cap_top e2 1u

.control
set num_threads=1
option method=gear
save vdd cap_top e1 e2 sign unsign
tran 1u 500m 0 1m

* check that ten pairs ran, then read the electrode 50 ms after the tenth
let half = v(vdd)[0] / 2
let vcap = v(cap_top) - v(e2)
let velectrode = v(e1) - v(e2)
meas tran tenth_end when v(unsign)=$&half fall=10
meas tran charge_left find vcap at=$&tenth_end
meas tran electrode find velectrode at=500m
let discharge_ms = (500m - tenth_end) * 1000
let charge_left_nc = charge_left * 1000
let residual_mv = abs(electrode) * 1000
echo "discharge_ms = $&discharge_ms"
echo "charge_left_nc = $&charge_left_nc"
echo "residual_mv = $&residual_mv"
.endc
.end
