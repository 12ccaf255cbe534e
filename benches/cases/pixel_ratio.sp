Centre ratio of a uniformly lit row

* nine pixels under one light, so every lateral carries nothing
vsupply vpwr 0 {vdd}
iref vpwr iref_pix 10n
vrange range 0 {range_level}
xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen
vtrim trim 0 0
ipd1 pd1 0 {light}
cpd1 pd1 0 0.1p
xp1 pd1 h1 h2 edge1 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd2 pd2 0 {light}
cpd2 pd2 0 0.1p
xp2 pd2 h2 h3 edge2 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd3 pd3 0 {light}
cpd3 pd3 0 0.1p
xp3 pd3 h3 h4 edge3 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd4 pd4 0 {light}
cpd4 pd4 0 0.1p
xp4 pd4 h4 h5 edge4 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd5 pd5 0 {light}
cpd5 pd5 0 0.1p
xp5 pd5 h5 h6 edge5 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd6 pd6 0 {light}
cpd6 pd6 0 0.1p
xp6 pd6 h6 h7 edge6 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd7 pd7 0 {light}
cpd7 pd7 0 0.1p
xp7 pd7 h7 h8 edge7 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd8 pd8 0 {light}
cpd8 pd8 0 0.1p
xp8 pd8 h8 h9 edge8 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
ipd9 pd9 0 {light}
cpd9 pd9 0 0.1p
xp9 pd9 h9 h9 edge9 trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel

* hold the centre B at the inverter trip, where the comparison is decided
vforce xp5.b 0 0.75

.param light=25.0005n range_level={vdd}
.control
set num_threads=1

* bright range, 25 nA lit
op
let iso = @m.xp5.xmp2.msky130_fd_pr__pfet_01v8[id]
let smt = @m.xp5.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let floor = @m.xp5.xmfl.msky130_fd_pr__nfet_01v8[id]
let ratio = abs(iso / smt)
let floor_pct = 100 * abs(floor / smt)
echo "ratio_bright = $&ratio"
echo "floor_bright_pct = $&floor_pct"

* dim range, 10 pA lit
alterparam light = 10.5p
alterparam range_level = 0
reset
op
let iso = @m.xp5.xmp2.msky130_fd_pr__pfet_01v8[id]
let smt = @m.xp5.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let floor = @m.xp5.xmfl.msky130_fd_pr__nfet_01v8[id]
let ratio = abs(iso / smt)
let floor_pct = 100 * abs(floor / smt)
echo "ratio_dim = $&ratio"
echo "floor_dim_pct = $&floor_pct"
.endc
.end
