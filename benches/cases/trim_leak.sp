Off trim units against the mirror side of B

* a lit pixel alone in the dim range, code 0, B held at the inverter trip
vsupply vpwr 0 {vdd}
iref vpwr iref_pix 10n
vrange range 0 0
xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen
vtrim trim 0 0
ipd pd 0 10.5p
cpd pd 0 0.1p
xp pd h h edge trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge edge 0 10f
vforce xp.b 0 {vdd/2}

.control
set num_threads=1
op
let switches = @m.xp.xmx0.msky130_fd_pr__nfet_01v8[id] + @m.xp.xmx1.msky130_fd_pr__nfet_01v8[id] + @m.xp.xmx2.msky130_fd_pr__nfet_01v8[id] + @m.xp.xmx3.msky130_fd_pr__nfet_01v8[id]
let smoothed = @m.xp.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let share = 100 * switches / smoothed
echo "leak_a = $&switches"
echo "leak_share_pct = $&share"
.endc
.end
