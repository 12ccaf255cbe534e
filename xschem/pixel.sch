v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Akeril pixel} 0 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=PD}
C {iopin.sym} -600 -870 0 0 {name=p2 lab=H}
C {iopin.sym} -600 -840 0 0 {name=p3 lab=HR}
C {opin.sym} -600 -810 0 0 {name=p4 lab=EDGE}
C {ipin.sym} -600 -780 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -600 -750 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -600 -720 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -600 -690 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -600 -660 0 0 {name=p9 lab=VF}
C {ipin.sym} -600 -630 0 0 {name=p10 lab=VG}
C {ipin.sym} -600 -570 0 0 {name=p12 lab=VA}
C {ipin.sym} -600 -540 0 0 {name=p13 lab=VB}
C {ipin.sym} -600 -510 0 0 {name=p14 lab=VFL}
C {ipin.sym} -600 -600 0 0 {name=p11 lab=VBL}
C {ipin.sym} -600 -495 0 0 {name=p17 lab=VBH}
C {iopin.sym} -600 -480 0 0 {name=p15 lab=VDD}
C {iopin.sym} -600 -450 0 0 {name=p16 lab=VSS}

T {photoreceptor} 0 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=Mp1 W=8 L=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -800 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 -770 0 0 {name=l4 lab=PD}
T {twice Mp2 and Mp3 so that both copy half scale; 256 um2 keeps IC below 0.2 at 25 nA; two fingers halve the drain edge that leaks into P} 60 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=Mp2 W=8 L=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -800 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -800 0 0 {name=l7 lab=PD}
C {lab_pin.sym} 320 -770 0 0 {name=l8 lab=ISO}
T {128 um2 for 1.5% Mp2/Mp3 matching} 360 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=Mp3 W=8 L=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -830 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 -800 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 620 -770 0 0 {name=l12 lab=H}
T {matched to Mp2} 660 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -650 0 0 {name=Mcp W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -680 0 0 {name=l13 lab=ISO}
C {lab_pin.sym} 320 -650 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 280 -650 0 0 {name=l15 lab=VG}
C {lab_pin.sym} 320 -620 0 0 {name=l16 lab=B}
T {a copy of Mv on VG (W/L and long L alike, so alike in threshold) holds the drain of Mp2 at the level of H, so Mp2 and Mp3 copy alike} 360 -680 0 0 0.2 0.2 {}

T {smoothing network} 900 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=Ms W=4 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l17 lab=H}
C {lab_pin.sym} 920 -800 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 880 -800 0 0 {name=l19 lab=VF}
C {lab_pin.sym} 920 -770 0 0 {name=l20 lab=HR}
T {lateral; W/L 1 keeps it in weak inversion at lambda^2 x 12.5 nA} 960 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -650 0 0 {name=Mv W=8 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -680 0 0 {name=l21 lab=H}
C {lab_pin.sym} 920 -650 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 880 -650 0 0 {name=l23 lab=VG}
C {lab_pin.sym} 920 -620 0 0 {name=l24 lab=S}
T {vertical; 128 um2 for 1% spread of I_smt} 960 -680 0 0 0.2 0.2 {}

T {bipolar cell} 0 -550 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=Mcn1 W=0.42 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l25 lab=S}
C {lab_pin.sym} 20 -450 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 -450 0 0 {name=l27 lab=S}
C {lab_pin.sym} 20 -420 0 0 {name=l28 lab=N1}
T {cascode diode sets the drain of Mn1 and all copies to one voltage} 60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mn1 W=2 L=8 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 20 -300 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l31 lab=N1}
C {lab_pin.sym} 20 -270 0 0 {name=l32 lab=VSS}
T {ten 16 um2 units for 1.5% Mn1/Mn2 matching; thick oxide lifts the diode at 0.25 pA from a few mV to 3.4 UT (ff_hot) to 9.4 UT (ss_cold)} 60 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=Mcn2 W=0.42 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l33 lab=B}
C {lab_pin.sym} 320 -450 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 280 -450 0 0 {name=l35 lab=S}
C {lab_pin.sym} 320 -420 0 0 {name=l36 lab=N2}
T {one cascode for Mn2 and the copies keeps B small; its source moves 33 mV at code 15} 360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=Mn2 W=2 L=8 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 320 -300 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 280 -300 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 320 -270 0 0 {name=l40 lab=VSS}
T {matched to Mn1} 360 -330 0 0 0.2 0.2 {}

T {trim copies, 10% of I_smt per unit} 600 -550 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=Mx0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 0 {name=l45 lab=N2}
C {lab_pin.sym} 620 -350 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 -350 0 0 {name=l47 lab=TRIM0}
C {lab_pin.sym} 620 -320 0 0 {name=l48 lab=T0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -250 0 0 {name=Mt0 W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l49 lab=T0}
C {lab_pin.sym} 620 -250 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 580 -250 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 620 -220 0 0 {name=l52 lab=VSS}
T {one unit of Mn2} 640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -350 0 0 {name=Mx1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -380 0 0 {name=l57 lab=N2}
C {lab_pin.sym} 820 -350 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 780 -350 0 0 {name=l59 lab=TRIM1}
C {lab_pin.sym} 820 -320 0 0 {name=l60 lab=T1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -250 0 0 {name=Mt1 W=2 L=8 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l61 lab=T1}
C {lab_pin.sym} 820 -250 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 780 -250 0 0 {name=l63 lab=N1}
C {lab_pin.sym} 820 -220 0 0 {name=l64 lab=VSS}
T {two units} 840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=Mx2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l69 lab=N2}
C {lab_pin.sym} 1020 -350 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 980 -350 0 0 {name=l71 lab=TRIM2}
C {lab_pin.sym} 1020 -320 0 0 {name=l72 lab=T2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -250 0 0 {name=Mt2 W=2 L=8 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l73 lab=T2}
C {lab_pin.sym} 1020 -250 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 980 -250 0 0 {name=l75 lab=N1}
C {lab_pin.sym} 1020 -220 0 0 {name=l76 lab=VSS}
T {four units} 1040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=Mx3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 0 {name=l81 lab=N2}
C {lab_pin.sym} 1220 -350 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1180 -350 0 0 {name=l83 lab=TRIM3}
C {lab_pin.sym} 1220 -320 0 0 {name=l84 lab=T3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -250 0 0 {name=Mt3 W=2 L=8 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l85 lab=T3}
C {lab_pin.sym} 1220 -250 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1180 -250 0 0 {name=l87 lab=N1}
C {lab_pin.sym} 1220 -220 0 0 {name=l88 lab=VSS}
T {eight units} 1240 -200 0 0 0.2 0.2 {}
T {switches sit where the drain is already held, so they carry no error} 600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=Mfl W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l89 lab=B}
C {lab_pin.sym} 1420 -300 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=l91 lab=VFL}
C {lab_pin.sym} 1420 -270 0 0 {name=l92 lab=VSS}
T {I_floor; one twentieth of the VFL replica} 1460 -330 0 0 0.2 0.2 {}

T {B clamps} 1400 -550 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -450 0 0 {name=Mlc W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1420 -450 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1380 -450 0 0 {name=l142 lab=VBL}
C {lab_pin.sym} 1420 -420 0 0 {name=l143 lab=B}
T {holds B above the cascode knee, where the drains of Mn2 and the copies would load it} 1460 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -450 0 0 {name=Muc W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -480 0 0 {name=l144 lab=B}
C {lab_pin.sym} 1620 -450 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1580 -450 0 0 {name=l146 lab=VBH}
C {lab_pin.sym} 1620 -420 0 0 {name=l147 lab=VSS}
T {caps B about 0.3 V above the trip, so a released pixel falls back within a settle} 1660 -420 0 0 0.2 0.2 {}

T {starved inverter} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mia W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l95 lab=VA}
C {lab_pin.sym} 20 30 0 0 {name=l96 lab=NA}
T {copies the VA diode} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=Mi1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l97 lab=NA}
C {lab_pin.sym} 20 120 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l99 lab=B}
C {lab_pin.sym} 20 150 0 0 {name=l100 lab=O1}
T {small gate keeps B near 3 fF}
T {the diode below puts the trip between the clamps} 60 210 0 0 0.2 0.2 {} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mi2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l101 lab=O1}
C {lab_pin.sym} 20 240 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l103 lab=B}
C {lab_pin.sym} 20 270 0 0 {name=l104 lab=NM}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=Mib W=0.42 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l105 lab=NB}
C {lab_pin.sym} 20 360 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} -20 360 0 0 {name=l107 lab=VB}
C {lab_pin.sym} 20 390 0 0 {name=l108 lab=VSS}
T {four copies of the VB diode, so the pull-down always outruns Mia} 60 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Md W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l148 lab=NM}
C {lab_pin.sym} 220 300 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 180 300 0 0 {name=l150 lab=NM}
C {lab_pin.sym} 220 330 0 0 {name=l151 lab=NB}
T {diode under Mi2 lifts the trip to about 0.7 V, set by Mia's current alone} 240 300 0 0 0.2 0.2 {}

T {hysteresis stage} 400 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mh1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l111 lab=O1}
C {lab_pin.sym} 420 30 0 0 {name=l112 lab=HP}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=Mh2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l113 lab=HP}
C {lab_pin.sym} 420 120 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 380 120 0 0 {name=l115 lab=O1}
C {lab_pin.sym} 420 150 0 0 {name=l116 lab=EDGE}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=Mh3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l117 lab=EDGE}
C {lab_pin.sym} 420 240 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 380 240 0 0 {name=l119 lab=O1}
C {lab_pin.sym} 420 270 0 0 {name=l120 lab=HN}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=Mh4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l121 lab=HN}
C {lab_pin.sym} 420 360 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 380 360 0 0 {name=l123 lab=O1}
C {lab_pin.sym} 420 390 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=Mh5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l125 lab=HP}
C {lab_pin.sym} 620 60 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 580 60 0 0 {name=l127 lab=EDGE}
C {lab_pin.sym} 620 90 0 0 {name=l128 lab=VSS}
T {feedback pair sets about 0.3 V of hysteresis} 660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mh6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 620 300 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l131 lab=EDGE}
C {lab_pin.sym} 620 330 0 0 {name=l132 lab=HN}

T {estimated wire loads} 900 -100 0 0 0.4 0.4 {}
T {taken from the drawn slice, extracted with capacitance only} 900 -60 0 0 0.2 0.2 {}
C {parax_cap.sym} 900 0 0 0 {name=Cw1 gnd=VSS value=48f m=1}
C {lab_pin.sym} 900 -10 0 0 {name=l133 lab=PD}
C {parax_cap.sym} 1000 0 0 0 {name=Cw2 gnd=VSS value=19f m=1}
C {lab_pin.sym} 1000 -10 0 0 {name=l134 lab=H}
C {parax_cap.sym} 1100 0 0 0 {name=Cw3 gnd=VSS value=12f m=1}
C {lab_pin.sym} 1100 -10 0 0 {name=l135 lab=B}
C {parax_cap.sym} 1200 0 0 0 {name=Cw4 gnd=VSS value=120f m=1}
C {lab_pin.sym} 1200 -10 0 0 {name=l136 lab=N1}
C {parax_cap.sym} 1300 0 0 0 {name=Cw5 gnd=VSS value=26f m=1}
C {lab_pin.sym} 1300 -10 0 0 {name=l137 lab=S}
C {parax_cap.sym} 1400 0 0 0 {name=Cw6 gnd=VSS value=16f m=1}
C {lab_pin.sym} 1400 -10 0 0 {name=l138 lab=O1}
C {parax_cap.sym} 1500 0 0 0 {name=Cw7 gnd=VSS value=13f m=1}
C {lab_pin.sym} 1500 -10 0 0 {name=l139 lab=EDGE}
C {parax_cap.sym} 1600 0 0 0 {name=Cw8 gnd=VSS value=7f m=1}
C {lab_pin.sym} 1600 -10 0 0 {name=l260 lab=DUMP}

T {trim steering} 2000 -550 0 0 0.4 0.4 {}
T {an off unit sinks from DUMP, so the source of its off switch sits well above ground and its Vgs is negative} 2000 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=Md0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l152 lab=DUMP}
C {lab_pin.sym} 2020 -400 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1980 -400 0 0 {name=l154 lab=TRIM0_N}
C {lab_pin.sym} 2020 -370 0 0 {name=l155 lab=T0}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=Mbp0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 2020 -250 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 1980 -250 0 0 {name=l158 lab=TRIM0}
C {lab_pin.sym} 2020 -220 0 0 {name=l159 lab=TRIM0_N}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=Mbn0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l160 lab=TRIM0_N}
C {lab_pin.sym} 2020 -150 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1980 -150 0 0 {name=l162 lab=TRIM0}
C {lab_pin.sym} 2020 -120 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=Md1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l164 lab=DUMP}
C {lab_pin.sym} 2220 -400 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 2180 -400 0 0 {name=l166 lab=TRIM1_N}
C {lab_pin.sym} 2220 -370 0 0 {name=l167 lab=T1}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=Mbp1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 2220 -250 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2180 -250 0 0 {name=l170 lab=TRIM1}
C {lab_pin.sym} 2220 -220 0 0 {name=l171 lab=TRIM1_N}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=Mbn1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l172 lab=TRIM1_N}
C {lab_pin.sym} 2220 -150 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 2180 -150 0 0 {name=l174 lab=TRIM1}
C {lab_pin.sym} 2220 -120 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=Md2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 0 {name=l176 lab=DUMP}
C {lab_pin.sym} 2420 -400 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 2380 -400 0 0 {name=l178 lab=TRIM2_N}
C {lab_pin.sym} 2420 -370 0 0 {name=l179 lab=T2}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=Mbp2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 2420 -250 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 2380 -250 0 0 {name=l182 lab=TRIM2}
C {lab_pin.sym} 2420 -220 0 0 {name=l183 lab=TRIM2_N}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=Mbn2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 0 {name=l184 lab=TRIM2_N}
C {lab_pin.sym} 2420 -150 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 2380 -150 0 0 {name=l186 lab=TRIM2}
C {lab_pin.sym} 2420 -120 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=Md3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 0 {name=l188 lab=DUMP}
C {lab_pin.sym} 2620 -400 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 2580 -400 0 0 {name=l190 lab=TRIM3_N}
C {lab_pin.sym} 2620 -370 0 0 {name=l191 lab=T3}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -250 0 0 {name=Mbp3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 2620 -250 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2580 -250 0 0 {name=l194 lab=TRIM3}
C {lab_pin.sym} 2620 -220 0 0 {name=l195 lab=TRIM3_N}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -150 0 0 {name=Mbn3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 0 {name=l196 lab=TRIM3_N}
C {lab_pin.sym} 2620 -150 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2580 -150 0 0 {name=l198 lab=TRIM3}
C {lab_pin.sym} 2620 -120 0 0 {name=l199 lab=VSS}
T {local inverters, so the pixel keeps its four trim inputs} 2000 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=Mcd W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 2820 -400 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2780 -400 0 0 {name=l202 lab=S}
C {lab_pin.sym} 2820 -370 0 0 {name=l203 lab=DUMP}
T {dump cascode, holds DUMP within about 60 mV of N2 with a small load on S} 2840 -400 0 0 0.2 0.2 {}
