Pixel mirror gain from 0.25 pA to 12.5 nA

* one pixel alone, so the smoothed current equals the Mp3 copy
vsupply vpwr 0 {vdd}
iref vpwr iref_pix 10n
vrange range 0 {range_level}
xbias iref_pix range vf vg va vb vfl vbl vbh vpwr 0 vfgen
vtrim trim 0 {vdd * trim_on}
ipd pd 0 {light}
cpd pd 0 0.1p
xp pd h h edge trim trim trim trim vf vg va vb vfl vbl vbh vpwr 0 pixel
cedge edge 0 10f

* hold B at the inverter trip, where the threshold is decided
vforce xp.b 0 0.75

.param light=0.5p range_level=0 trim_on=1
.control
set num_threads=1
let worst_main = 0
let worst_copies = 0
foreach code 15 0
  if $code = 15
    alterparam trim_on = 1
  else
    alterparam trim_on = 0
  end
  alterparam range_level = 0
  foreach light 0.5p 2p 10p 50p 200p 1n 5n 25n
    alterparam light = $light
    if $light > 20p
      alterparam range_level = 1.8
    end
    reset
    op
    let main = @m.xp.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xp.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
    let copies = (@m.xp.xmt0.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xp.xmt1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xp.xmt2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xp.xmt3.msky130_fd_pr__nfet_g5v0d10v5[id]) / (1.5 * @m.xp.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id])
    let smoothed = @m.xp.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
    echo "code $code at $light: I_smt $&smoothed A, Mn2 gain $&main, copies gain $&copies"
    let error_main = 100 * abs(main - 1)
    let error_copies = 100 * abs(copies - 1)
    if error_main > worst_main
      let worst_main = error_main
    end
    if error_copies > worst_copies
      let worst_copies = error_copies
    end
  end
end
echo "mirror_error_pct = $&worst_main"
echo "copies_error_pct = $&worst_copies"
.endc
.end
