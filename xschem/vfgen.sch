v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Akeril pixel bias generator} 0 -1000 0 0 0.6 0.6 {}
C {ipin.sym} -600 -900 0 0 {name=p1 lab=IREF}
C {ipin.sym} -600 -870 0 0 {name=p2 lab=RANGE}
C {opin.sym} -600 -840 0 0 {name=p3 lab=VF}
C {opin.sym} -600 -810 0 0 {name=p4 lab=VG}
C {opin.sym} -600 -750 0 0 {name=p6 lab=VA}
C {opin.sym} -600 -720 0 0 {name=p7 lab=VB}
C {opin.sym} -600 -690 0 0 {name=p8 lab=VFL}
C {opin.sym} -600 -675 0 0 {name=p11 lab=VBL}
C {opin.sym} -600 -668 0 0 {name=p12 lab=VBH}
C {iopin.sym} -600 -660 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -630 0 0 {name=p10 lab=VSS}

T {reference, 1 nA a unit} 0 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=Mr0 W=1 L=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -800 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 -800 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} 20 -770 0 0 {name=l4 lab=VSS}
T {ten units take the 10 nA of IREF_PIX} 60 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=Mkp W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l5 lab=PR}
C {lab_pin.sym} 320 -800 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 -800 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} 320 -770 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -950 0 0 {name=Mpr W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -980 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -950 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 280 -950 0 0 {name=l11 lab=PR}
C {lab_pin.sym} 320 -920 0 0 {name=l12 lab=PR}
T {pfet diode for the sourced biases} 360 -980 0 0 0.2 0.2 {}

T {smoothing replicas} 700 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -800 0 0 {name=MrA W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -830 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 720 -800 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 680 -800 0 0 {name=l15 lab=A}
C {lab_pin.sym} 720 -770 0 0 {name=l16 lab=A}
T {low-Vt diode puts the replica sources about 0.3 V below VDD, the mid level of H} 760 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -650 0 0 {name=MrV W=8 L=16 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -680 0 0 {name=l17 lab=A}
C {lab_pin.sym} 720 -650 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 680 -650 0 0 {name=l19 lab=VG}
C {lab_pin.sym} 720 -620 0 0 {name=l20 lab=VG}
T {eight copies of Mv} 760 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=MrS W=4 L=4 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -680 0 0 {name=l21 lab=A}
C {lab_pin.sym} 1020 -650 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 980 -650 0 0 {name=l23 lab=VF}
C {lab_pin.sym} 1020 -620 0 0 {name=l24 lab=VF}
T {twelve copies of Ms; 10 nA dim and 3 nA bright give lambda near 1 in each range, because Ms leaves weak inversion in the bright lit pixels} 1060 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=Mkg W=1 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l25 lab=VG}
C {lab_pin.sym} 720 -500 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 680 -500 0 0 {name=l27 lab=IREF}
C {lab_pin.sym} 720 -470 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=Mkf W=1 L=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l29 lab=VF}
C {lab_pin.sym} 1020 -500 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 980 -500 0 0 {name=l31 lab=IREF}
C {lab_pin.sym} 1020 -470 0 0 {name=l32 lab=VSS}
T {3 nA in both ranges} 1060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=Mkfd W=1 L=4 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l333 lab=XF}
C {lab_pin.sym} 1320 -400 0 0 {name=l334 lab=VSS}
C {lab_pin.sym} 1280 -400 0 0 {name=l335 lab=IREF}
C {lab_pin.sym} 1320 -370 0 0 {name=l336 lab=VSS}
T {7 nA more for the dim range} 1360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -550 0 0 {name=Mxf W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -580 0 0 {name=l337 lab=VF}
C {lab_pin.sym} 1320 -550 0 0 {name=l338 lab=VSS}
C {lab_pin.sym} 1280 -550 0 0 {name=l339 lab=RANGE_N}
C {lab_pin.sym} 1320 -520 0 0 {name=l340 lab=XF}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -550 0 0 {name=Mxg W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -580 0 0 {name=l341 lab=A}
C {lab_pin.sym} 1520 -550 0 0 {name=l342 lab=VSS}
C {lab_pin.sym} 1480 -550 0 0 {name=l343 lab=RANGE}
C {lab_pin.sym} 1520 -520 0 0 {name=l344 lab=XF}
T {steered into A in the bright range, so A, VG and the H levels stay put when RANGE changes} 1540 -580 0 0 0.2 0.2 {}

T {inverter biases, doubled in the bright range} 400 -350 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=Mad W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 420 -250 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 380 -250 0 0 {name=l47 lab=VA}
C {lab_pin.sym} 420 -220 0 0 {name=l48 lab=VA}
T {same size as Mia} 460 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -130 0 0 {name=Mka W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -160 0 0 {name=l49 lab=VA}
C {lab_pin.sym} 420 -130 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 380 -130 0 0 {name=l51 lab=IREF}
C {lab_pin.sym} 420 -100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -190 0 0 {name=Mxa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -220 0 0 {name=l53 lab=VA}
C {lab_pin.sym} 620 -190 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 580 -190 0 0 {name=l55 lab=RANGE}
C {lab_pin.sym} 620 -160 0 0 {name=l56 lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -70 0 0 {name=Mkab W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -100 0 0 {name=l57 lab=XA}
C {lab_pin.sym} 620 -70 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 580 -70 0 0 {name=l59 lab=IREF}
C {lab_pin.sym} 620 -40 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=Mqb W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 820 -250 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 780 -250 0 0 {name=l63 lab=PR}
C {lab_pin.sym} 820 -220 0 0 {name=l64 lab=VB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=Mqbb W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1020 -250 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 980 -250 0 0 {name=l67 lab=PR}
C {lab_pin.sym} 1020 -220 0 0 {name=l68 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -130 0 0 {name=Mxb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -160 0 0 {name=l69 lab=XB}
C {lab_pin.sym} 1020 -130 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 980 -130 0 0 {name=l71 lab=RANGE_N}
C {lab_pin.sym} 1020 -100 0 0 {name=l72 lab=VB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -70 0 0 {name=Mbd W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -100 0 0 {name=l73 lab=VB}
C {lab_pin.sym} 820 -70 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 780 -70 0 0 {name=l75 lab=VB}
C {lab_pin.sym} 820 -40 0 0 {name=l76 lab=VSS}
T {same size as Mib} 860 -40 0 0 0.2 0.2 {}

T {I_floor replica: 20 x 50 pA bright, 20 x 0.15 pA dim} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=Mfr W=0.42 L=16 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l77 lab=VFL}
C {lab_pin.sym} 20 250 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l79 lab=VFL}
C {lab_pin.sym} 20 280 0 0 {name=l80 lab=VSS}
T {twenty copies of Mfl} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=Mql W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 320 250 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l83 lab=GL}
C {lab_pin.sym} 320 280 0 0 {name=l84 lab=VFL}
T {bright 1 nA; switched at the gate, because a series switch would leak pA into VFL} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=Mgl W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l85 lab=PR}
C {lab_pin.sym} 320 400 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l87 lab=RANGE_N}
C {lab_pin.sym} 320 430 0 0 {name=l88 lab=GL}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=Mgh W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 520 400 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l91 lab=RANGE}
C {lab_pin.sym} 520 430 0 0 {name=l92 lab=GL}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mkd W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l93 lab=QD}
C {lab_pin.sym} 720 400 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 680 400 0 0 {name=l95 lab=IREF}
C {lab_pin.sym} 720 430 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=Mqd W=0.42 L=2 nf=1 mult=333 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 720 250 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 680 250 0 0 {name=l99 lab=QD}
C {lab_pin.sym} 720 280 0 0 {name=l100 lab=QD}
T {333 units divide 1 nA down to 3 pA} 760 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=Mqdo W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1020 250 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 980 250 0 0 {name=l103 lab=QD}
C {lab_pin.sym} 1020 280 0 0 {name=l104 lab=VFL}
T {dim floor, on in both ranges} 1060 220 0 0 0.2 0.2 {}

T {B clamp references, 1 nA each} 1400 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Mql2 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l202 lab=PR}
C {lab_pin.sym} 1420 230 0 0 {name=l203 lab=VBL}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Mbl1 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l204 lab=VBL}
C {lab_pin.sym} 1420 320 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1380 320 0 0 {name=l206 lab=VBL}
C {lab_pin.sym} 1420 350 0 0 {name=l207 lab=BL0}
T {same size as Mlc} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=Mbl0 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=l208 lab=BL0}
C {lab_pin.sym} 1420 440 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1380 440 0 0 {name=l210 lab=BL0}
C {lab_pin.sym} 1420 470 0 0 {name=l211 lab=VSS}
T {Mlc gives 1 pA with B near 0.58 V at tt, 0.17 V under the trip} 1460 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=Mqh W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1820 200 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l214 lab=PR}
C {lab_pin.sym} 1820 230 0 0 {name=l215 lab=BH0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=Mbh1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l216 lab=BH0}
C {lab_pin.sym} 1820 320 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1780 320 0 0 {name=l218 lab=VBH}
C {lab_pin.sym} 1820 350 0 0 {name=l219 lab=VBH}
T {same size as Muc} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=Mbh0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l220 lab=VBH}
C {lab_pin.sym} 1820 440 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 1780 440 0 0 {name=l222 lab=VBH}
C {lab_pin.sym} 1820 470 0 0 {name=l223 lab=VSS}
T {Muc sinks 1 nA with B at BH0, about 1 V} 1860 470 0 0 0.2 0.2 {}

T {range inverter} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mi1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l107 lab=RANGE}
C {lab_pin.sym} 20 630 0 0 {name=l108 lab=RANGE_N}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=Mi2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l109 lab=RANGE_N}
C {lab_pin.sym} 20 720 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l111 lab=RANGE}
C {lab_pin.sym} 20 750 0 0 {name=l112 lab=VSS}

T {estimated wire loads} 400 500 0 0 0.4 0.4 {}
T {taken from the drawn block, extracted with capacitance only} 400 540 0 0 0.2 0.2 {}
C {parax_cap.sym} 400 600 0 0 {name=Cw1 gnd=VSS value=80f m=1}
C {lab_pin.sym} 400 590 0 0 {name=l113 lab=IREF}
C {parax_cap.sym} 500 600 0 0 {name=Cw2 gnd=VSS value=65f m=1}
C {lab_pin.sym} 500 590 0 0 {name=l114 lab=A}
C {parax_cap.sym} 600 600 0 0 {name=Cw3 gnd=VSS value=25f m=1}
C {lab_pin.sym} 600 590 0 0 {name=l115 lab=PR}
C {parax_cap.sym} 700 600 0 0 {name=Cw4 gnd=VSS value=410f m=1}
C {lab_pin.sym} 700 590 0 0 {name=l116 lab=QD}
