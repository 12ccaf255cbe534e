Akeril quiescent power

* mapped logic at transistor level in place of the co-simulation
.include $ROOT/build/logic/ctrl_hd.spice
.include $ROOT/spice/ctrl_gates.spice

* levels above the cells that signoff supplies, the slice among them
.include $ROOT/spice/row50.spice
.include $ROOT/spice/stimulator.spice
.include $ROOT/spice/akeril.spice

* supplies and references
vsupply vpwr 0 {vdd}
vsupplyh vpwrh 0 {vddh}
ipix 0 iref_pix 10n
istim 0 iref_stim 1u

* bright range, clock running, no search and no pulse
vrange range_src 0 {vdd}
rrange range_src range 1k
* Start the clock 5 us in, away from the first time step. KLU keeps the pivot
* order of that step, and one taken inside a clock edge, where the electrode
* capacitor stamps 1e5 S, left E1 and E2 too noisy to converge.
vclk clk_src 0 pulse(0 {vdd} 5u 1n 1n 24.999u 50u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 20u 0 20.01u {vdd})
rrst rst_src rst_n 1k
rlow lows 0 1k

* electrode and output loads
relectrode e1 em 1k
celectrode em e2 1u
ipd1 pd1 0 25.0005n
cpd1 pd1 0 0.1p
cedge1 edge1 0 10f
ipd2 pd2 0 25.0005n
cpd2 pd2 0 0.1p
cedge2 edge2 0 10f
ipd3 pd3 0 25.0005n
cpd3 pd3 0 0.1p
cedge3 edge3 0 10f
ipd4 pd4 0 25.0005n
cpd4 pd4 0 0.1p
cedge4 edge4 0 10f
ipd5 pd5 0 25.0005n
cpd5 pd5 0 0.1p
cedge5 edge5 0 10f
ipd6 pd6 0 25.0005n
cpd6 pd6 0 0.1p
cedge6 edge6 0 10f
ipd7 pd7 0 25.0005n
cpd7 pd7 0 0.1p
cedge7 edge7 0 10f
ipd8 pd8 0 25.0005n
cpd8 pd8 0 0.1p
cedge8 edge8 0 10f
ipd9 pd9 0 25.0005n
cpd9 pd9 0 0.1p
cedge9 edge9 0 10f
ipd10 pd10 0 25.0005n
cpd10 pd10 0 0.1p
cedge10 edge10 0 10f
ipd11 pd11 0 25.0005n
cpd11 pd11 0 0.1p
cedge11 edge11 0 10f
ipd12 pd12 0 25.0005n
cpd12 pd12 0 0.1p
cedge12 edge12 0 10f
ipd13 pd13 0 25.0005n
cpd13 pd13 0 0.1p
cedge13 edge13 0 10f
ipd14 pd14 0 25.0005n
cpd14 pd14 0 0.1p
cedge14 edge14 0 10f
ipd15 pd15 0 25.0005n
cpd15 pd15 0 0.1p
cedge15 edge15 0 10f
ipd16 pd16 0 25.0005n
cpd16 pd16 0 0.1p
cedge16 edge16 0 10f
ipd17 pd17 0 25.0005n
cpd17 pd17 0 0.1p
cedge17 edge17 0 10f
ipd18 pd18 0 25.0005n
cpd18 pd18 0 0.1p
cedge18 edge18 0 10f
ipd19 pd19 0 25.0005n
cpd19 pd19 0 0.1p
cedge19 edge19 0 10f
ipd20 pd20 0 25.0005n
cpd20 pd20 0 0.1p
cedge20 edge20 0 10f
ipd21 pd21 0 25.0005n
cpd21 pd21 0 0.1p
cedge21 edge21 0 10f
ipd22 pd22 0 25.0005n
cpd22 pd22 0 0.1p
cedge22 edge22 0 10f
ipd23 pd23 0 25.0005n
cpd23 pd23 0 0.1p
cedge23 edge23 0 10f
ipd24 pd24 0 25.0005n
cpd24 pd24 0 0.1p
cedge24 edge24 0 10f
ipd25 pd25 0 25.0005n
cpd25 pd25 0 0.1p
cedge25 edge25 0 10f
ipd26 pd26 0 25.0005n
cpd26 pd26 0 0.1p
cedge26 edge26 0 10f
ipd27 pd27 0 25.0005n
cpd27 pd27 0 0.1p
cedge27 edge27 0 10f
ipd28 pd28 0 25.0005n
cpd28 pd28 0 0.1p
cedge28 edge28 0 10f
ipd29 pd29 0 25.0005n
cpd29 pd29 0 0.1p
cedge29 edge29 0 10f
ipd30 pd30 0 25.0005n
cpd30 pd30 0 0.1p
cedge30 edge30 0 10f
ipd31 pd31 0 25.0005n
cpd31 pd31 0 0.1p
cedge31 edge31 0 10f
ipd32 pd32 0 25.0005n
cpd32 pd32 0 0.1p
cedge32 edge32 0 10f
ipd33 pd33 0 25.0005n
cpd33 pd33 0 0.1p
cedge33 edge33 0 10f
ipd34 pd34 0 25.0005n
cpd34 pd34 0 0.1p
cedge34 edge34 0 10f
ipd35 pd35 0 25.0005n
cpd35 pd35 0 0.1p
cedge35 edge35 0 10f
ipd36 pd36 0 25.0005n
cpd36 pd36 0 0.1p
cedge36 edge36 0 10f
ipd37 pd37 0 25.0005n
cpd37 pd37 0 0.1p
cedge37 edge37 0 10f
ipd38 pd38 0 25.0005n
cpd38 pd38 0 0.1p
cedge38 edge38 0 10f
ipd39 pd39 0 25.0005n
cpd39 pd39 0 0.1p
cedge39 edge39 0 10f
ipd40 pd40 0 25.0005n
cpd40 pd40 0 0.1p
cedge40 edge40 0 10f
ipd41 pd41 0 25.0005n
cpd41 pd41 0 0.1p
cedge41 edge41 0 10f
ipd42 pd42 0 25.0005n
cpd42 pd42 0 0.1p
cedge42 edge42 0 10f
ipd43 pd43 0 25.0005n
cpd43 pd43 0 0.1p
cedge43 edge43 0 10f
ipd44 pd44 0 25.0005n
cpd44 pd44 0 0.1p
cedge44 edge44 0 10f
ipd45 pd45 0 25.0005n
cpd45 pd45 0 0.1p
cedge45 edge45 0 10f
ipd46 pd46 0 25.0005n
cpd46 pd46 0 0.1p
cedge46 edge46 0 10f
ipd47 pd47 0 25.0005n
cpd47 pd47 0 0.1p
cedge47 edge47 0 10f
ipd48 pd48 0 25.0005n
cpd48 pd48 0 0.1p
cedge48 edge48 0 10f
ipd49 pd49 0 25.0005n
cpd49 pd49 0 0.1p
cedge49 edge49 0 10f
ipd50 pd50 0 25.0005n
cpd50 pd50 0 0.1p
cedge50 edge50 0 10f

xtop vpwr 0 vpwrh iref_pix iref_stim range clk rst_n lows lows
+ lows lows lows lows lows lows lows lows lows lows
+ tout0 tout1 tout2 tout3 busy cal_done cal_fail e1 e2
+ pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 pd16 pd17 
+pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31 pd32 pd33 
+pd34 pd35 pd36 pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47 pd48 pd49 
+pd50
+ edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 
+edge13 edge14 edge15 edge16 edge17 edge18 edge19 edge20 edge21 edge22 edge23 
+edge24 edge25 edge26 edge27 edge28 edge29 edge30 edge31 edge32 edge33 edge34 
+edge35 edge36 edge37 edge38 edge39 edge40 edge41 edge42 edge43 edge44 edge45 
+edge46 edge47 edge48 edge49 edge50
+ akeril

.save v(vpwr) i(vsupply) v(vpwrh) i(vsupplyh) v(iref_pix) v(iref_stim)

.control
set num_threads=1

* Solve with KLU and bypass quiet devices. The reltol of the row benches
* halves the time points at each clock edge of the mapped logic.
option klu bypass=1 reltol=3e-3
tran 20u 1.15m

* average every supply and reference pin over 1 ms
let supply = -v(vpwr) * i(vsupply)
let stimulator = -v(vpwrh) * i(vsupplyh)
let pixel_ref = v(iref_pix) * 10n
let stim_ref = v(iref_stim) * 1u
meas tran supply_w avg supply from=0.15m to=1.15m
meas tran stimulator_w avg stimulator from=0.15m to=1.15m
meas tran pixel_ref_w avg pixel_ref from=0.15m to=1.15m
meas tran stim_ref_w avg stim_ref from=0.15m to=1.15m
let power = 1e6 * (supply_w + stimulator_w + pixel_ref_w + stim_ref_w)
echo "power_uw = $&power"
.endc
.end
