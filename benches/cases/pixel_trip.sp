Dim step across B within a settle and a watch

* 26 pixels in the dim range, lit on 9-19; pixel 10 is second from the edge,
* about one code above its threshold at code 0 and one below it at code 2
vsupply vpwr 0 {vdd}
iref vpwr iref_pix 10n
vrange range 0 0
xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen

* code 2, then 0 from 1 ms, then 2 again from 15 ms
vtrim1 trim1_src 0 pwl(0 {vdd} 1m {vdd} 1.00001m 0 15m 0 15.00001m {vdd})
rtrim1 trim1_src trim1 1k
vlow low 0 0
ipd1 pd1 0 0.5p
cpd1 pd1 0 0.1p
xp1 pd1 h1 h2 edge1 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge1 edge1 0 10f
ipd2 pd2 0 0.5p
cpd2 pd2 0 0.1p
xp2 pd2 h2 h3 edge2 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge2 edge2 0 10f
ipd3 pd3 0 0.5p
cpd3 pd3 0 0.1p
xp3 pd3 h3 h4 edge3 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge3 edge3 0 10f
ipd4 pd4 0 0.5p
cpd4 pd4 0 0.1p
xp4 pd4 h4 h5 edge4 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge4 edge4 0 10f
ipd5 pd5 0 0.5p
cpd5 pd5 0 0.1p
xp5 pd5 h5 h6 edge5 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge5 edge5 0 10f
ipd6 pd6 0 0.5p
cpd6 pd6 0 0.1p
xp6 pd6 h6 h7 edge6 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge6 edge6 0 10f
ipd7 pd7 0 0.5p
cpd7 pd7 0 0.1p
xp7 pd7 h7 h8 edge7 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge7 edge7 0 10f
ipd8 pd8 0 0.5p
cpd8 pd8 0 0.1p
xp8 pd8 h8 h9 edge8 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge8 edge8 0 10f
ipd9 pd9 0 10.5p
cpd9 pd9 0 0.1p
xp9 pd9 h9 h10 edge9 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge9 edge9 0 10f
ipd10 pd10 0 10.5p
cpd10 pd10 0 0.1p
xp10 pd10 h10 h11 edge10 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge10 edge10 0 10f
ipd11 pd11 0 10.5p
cpd11 pd11 0 0.1p
xp11 pd11 h11 h12 edge11 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge11 edge11 0 10f
ipd12 pd12 0 10.5p
cpd12 pd12 0 0.1p
xp12 pd12 h12 h13 edge12 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge12 edge12 0 10f
ipd13 pd13 0 10.5p
cpd13 pd13 0 0.1p
xp13 pd13 h13 h14 edge13 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge13 edge13 0 10f
ipd14 pd14 0 10.5p
cpd14 pd14 0 0.1p
xp14 pd14 h14 h15 edge14 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge14 edge14 0 10f
ipd15 pd15 0 10.5p
cpd15 pd15 0 0.1p
xp15 pd15 h15 h16 edge15 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge15 edge15 0 10f
ipd16 pd16 0 10.5p
cpd16 pd16 0 0.1p
xp16 pd16 h16 h17 edge16 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge16 edge16 0 10f
ipd17 pd17 0 10.5p
cpd17 pd17 0 0.1p
xp17 pd17 h17 h18 edge17 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge17 edge17 0 10f
ipd18 pd18 0 10.5p
cpd18 pd18 0 0.1p
xp18 pd18 h18 h19 edge18 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge18 edge18 0 10f
ipd19 pd19 0 10.5p
cpd19 pd19 0 0.1p
xp19 pd19 h19 h20 edge19 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge19 edge19 0 10f
ipd20 pd20 0 0.5p
cpd20 pd20 0 0.1p
xp20 pd20 h20 h21 edge20 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge20 edge20 0 10f
ipd21 pd21 0 0.5p
cpd21 pd21 0 0.1p
xp21 pd21 h21 h22 edge21 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge21 edge21 0 10f
ipd22 pd22 0 0.5p
cpd22 pd22 0 0.1p
xp22 pd22 h22 h23 edge22 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge22 edge22 0 10f
ipd23 pd23 0 0.5p
cpd23 pd23 0 0.1p
xp23 pd23 h23 h24 edge23 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge23 edge23 0 10f
ipd24 pd24 0 0.5p
cpd24 pd24 0 0.1p
xp24 pd24 h24 h25 edge24 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge24 edge24 0 10f
ipd25 pd25 0 0.5p
cpd25 pd25 0 0.1p
xp25 pd25 h25 h26 edge25 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge25 edge25 0 10f
ipd26 pd26 0 0.5p
cpd26 pd26 0 0.1p
xp26 pd26 h26 h26 edge26 low trim1 low low vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge26 edge26 0 10f

.control
set num_threads=1
tran 100u 28m 0 100u
meas tran fire when v(edge10)={vdd/2} rise=1 td=1m
meas tran release when v(edge10)={vdd/2} fall=1 td=15m
let trip_ms = 1000 * (fire - 1m)
let release_ms = 1000 * (release - 15m)
echo "trip_ms = $&trip_ms"
echo "release_ms = $&release_ms"
.endc
.end
