* Stimulator train of ten full-scale pairs at 20 Hz
.include $ROOT/spice/stimulator.spice
.include $ROOT/spice/ctrl.spice

* supplies and reference
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
iref 0 iref_stim 1u

* Run the clock for 20 cycles around each pair only. CLK drives nothing but
* the logic, which holds SHORT between pairs, and 20 kHz edges through the
* idle 49 ms would set the time step of the whole run.
vclk clk_source 0 pwl(0 0 25u 0 25.005u {vdd} 50u {vdd} 50.005u 0 75u 0 75.005u {vdd}
+ 100u {vdd} 100.005u 0 125u 0 125.005u {vdd} 150u {vdd} 150.005u 0 175u 0 175.005u {vdd}
+ 200u {vdd} 200.005u 0 225u 0 225.005u {vdd} 250u {vdd} 250.005u 0 275u 0 275.005u {vdd}
+ 300u {vdd} 300.005u 0 325u 0 325.005u {vdd} 350u {vdd} 350.005u 0 375u 0 375.005u {vdd}
+ 400u {vdd} 400.005u 0 425u 0 425.005u {vdd} 450u {vdd} 450.005u 0 475u 0 475.005u {vdd}
+ 500u {vdd} 500.005u 0 525u 0 525.005u {vdd} 550u {vdd} 550.005u 0 575u 0 575.005u {vdd}
+ 600u {vdd} 600.005u 0 625u 0 625.005u {vdd} 650u {vdd} 650.005u 0 675u 0 675.005u {vdd}
+ 700u {vdd} 700.005u 0 725u 0 725.005u {vdd} 750u {vdd} 750.005u 0 775u 0 775.005u {vdd}
+ 800u {vdd} 800.005u 0 825u 0 825.005u {vdd} 850u {vdd} 850.005u 0 875u 0 875.005u {vdd}
+ 900u {vdd} 900.005u 0 925u 0 925.005u {vdd} 950u {vdd} 950.005u 0 975u 0 975.005u {vdd}
+ 1000u {vdd} 1000.005u 0 50m 0) r=0
rclk clk_source clk 2k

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
