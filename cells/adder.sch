v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=x1p}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=x1n}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=x2p}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=x2n}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=qp}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=qn}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -400 330 0 0 {name=p12 lab=p2d}
C {devices/ipin.sym} -400 360 0 0 {name=p13 lab=p2db}
C {devices/ipin.sym} -400 390 0 0 {name=p14 lab=cal}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 450 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cup model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=qp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bup}
T {cau: 150 ff unit sets the step} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C1p0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 lab=qp}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=b1p}
T {ca1: 4 units for 2/k1} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C1p1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l5 lab=qp}
C {devices/lab_pin.sym} 0 350 0 0 {name=l6 lab=b1p}
T {ca1: 4 units for 2/k1} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C1p2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l7 lab=qp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l8 lab=b1p}
T {ca1: 4 units for 2/k1} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C1p3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l9 lab=qp}
C {devices/lab_pin.sym} 0 670 0 0 {name=l10 lab=b1p}
T {ca1: 4 units for 2/k1} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C2p0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l11 lab=qp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l12 lab=b2p}
T {ca2: 4 units for 1/(k1 k2)} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=C2p1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l13 lab=qp}
C {devices/lab_pin.sym} 0 990 0 0 {name=l14 lab=b2p}
T {ca2: 4 units for 1/(k1 k2)} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=C2p2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l15 lab=qp}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l16 lab=b2p}
T {ca2: 4 units for 1/(k1 k2)} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=C2p3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l17 lab=qp}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l18 lab=b2p}
T {ca2: 4 units for 1/(k1 k2)} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MNsup L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l20 lab=samp}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l21 lab=bup}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l22 lab=vss}
T {input switch: 3 kohm into 150 ff} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MPsup L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l24 lab=sampb}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l25 lab=bup}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MNs1p L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l27 lab=x1p}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l28 lab=p1}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l29 lab=b1p}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l30 lab=vss}
T {x1 switch: 1 kohm into 600 ff} 60 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=MPs1p L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l31 lab=x1p}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l32 lab=p1b}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l33 lab=b1p}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2080 0 0 {name=MNs2p L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l35 lab=x2p}
C {devices/lab_pin.sym} -20 2080 0 1 {name=l36 lab=p1}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l37 lab=b2p}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l38 lab=vss}
T {x2 switch: 1 kohm into 600 ff} 60 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2240 0 0 {name=MPs2p L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l39 lab=x2p}
C {devices/lab_pin.sym} -20 2240 0 1 {name=l40 lab=p1b}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l41 lab=b2p}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MNrup L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l43 lab=vcm}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l44 lab=ur}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l45 lab=bup}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l46 lab=vss}
T {reset: 3 kohm into 150 ff at vcm} 60 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPrup L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 480 0 0 1 {name=l48 lab=urb}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l49 lab=bup}
C {devices/lab_pin.sym} 520 0 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=MNr1p L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 480 160 0 1 {name=l52 lab=p2d}
C {devices/lab_pin.sym} 520 190 0 0 {name=l53 lab=b1p}
C {devices/lab_pin.sym} 520 160 0 0 {name=l54 lab=vss}
T {reset: 1.2 kohm into 600 ff at vcm} 560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=MPr1p L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 350 0 0 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 480 320 0 1 {name=l56 lab=p2db}
C {devices/lab_pin.sym} 520 290 0 0 {name=l57 lab=b1p}
C {devices/lab_pin.sym} 520 320 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 480 0 0 {name=MNr2p L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 480 480 0 1 {name=l60 lab=p2d}
C {devices/lab_pin.sym} 520 510 0 0 {name=l61 lab=b2p}
C {devices/lab_pin.sym} 520 480 0 0 {name=l62 lab=vss}
T {reset: 1.2 kohm into 600 ff at vcm} 560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 640 0 0 {name=MPr2p L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 480 640 0 1 {name=l64 lab=p2db}
C {devices/lab_pin.sym} 520 610 0 0 {name=l65 lab=b2p}
C {devices/lab_pin.sym} 520 640 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MNrqp L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 480 800 0 1 {name=l68 lab=rst}
C {devices/lab_pin.sym} 520 830 0 0 {name=l69 lab=qp}
C {devices/lab_pin.sym} 520 800 0 0 {name=l70 lab=vss}
T {top reset: 600 ohm into 1.5 pf} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 960 0 0 {name=MPrqp L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 990 0 0 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 480 960 0 1 {name=l72 lab=rstb}
C {devices/lab_pin.sym} 520 930 0 0 {name=l73 lab=qp}
C {devices/lab_pin.sym} 520 960 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1120 0 0 {name=Cun model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1090 0 0 {name=l75 lab=qn}
C {devices/lab_pin.sym} 500 1150 0 0 {name=l76 lab=bun}
T {cau: 150 ff unit sets the step} 540 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1280 0 0 {name=C1n0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l77 lab=qn}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l78 lab=b1n}
T {ca1: 4 units for 2/k1} 540 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1440 0 0 {name=C1n1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1410 0 0 {name=l79 lab=qn}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l80 lab=b1n}
T {ca1: 4 units for 2/k1} 540 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1600 0 0 {name=C1n2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l81 lab=qn}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l82 lab=b1n}
T {ca1: 4 units for 2/k1} 540 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1760 0 0 {name=C1n3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l83 lab=qn}
C {devices/lab_pin.sym} 500 1790 0 0 {name=l84 lab=b1n}
T {ca1: 4 units for 2/k1} 540 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1920 0 0 {name=C2n0 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1890 0 0 {name=l85 lab=qn}
C {devices/lab_pin.sym} 500 1950 0 0 {name=l86 lab=b2n}
T {ca2: 4 units for 1/(k1 k2)} 540 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2080 0 0 {name=C2n1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2050 0 0 {name=l87 lab=qn}
C {devices/lab_pin.sym} 500 2110 0 0 {name=l88 lab=b2n}
T {ca2: 4 units for 1/(k1 k2)} 540 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2240 0 0 {name=C2n2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2210 0 0 {name=l89 lab=qn}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l90 lab=b2n}
T {ca2: 4 units for 1/(k1 k2)} 540 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2400 0 0 {name=C2n3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l91 lab=qn}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l92 lab=b2n}
T {ca2: 4 units for 1/(k1 k2)} 540 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MNsun L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l93 lab=inn}
C {devices/lab_pin.sym} 980 0 0 1 {name=l94 lab=samp}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l95 lab=bun}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l96 lab=vss}
T {input switch: 3 kohm into 150 ff} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 160 0 0 {name=MPsun L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l97 lab=inn}
C {devices/lab_pin.sym} 980 160 0 1 {name=l98 lab=sampb}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l99 lab=bun}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 320 0 0 {name=MNs1n L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l101 lab=x1n}
C {devices/lab_pin.sym} 980 320 0 1 {name=l102 lab=p1}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l103 lab=b1n}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l104 lab=vss}
T {x1 switch: 1 kohm into 600 ff} 1060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 480 0 0 {name=MPs1n L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l105 lab=x1n}
C {devices/lab_pin.sym} 980 480 0 1 {name=l106 lab=p1b}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l107 lab=b1n}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 640 0 0 {name=MNs2n L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l109 lab=x2n}
C {devices/lab_pin.sym} 980 640 0 1 {name=l110 lab=p1}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l111 lab=b2n}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l112 lab=vss}
T {x2 switch: 1 kohm into 600 ff} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MPs2n L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l113 lab=x2n}
C {devices/lab_pin.sym} 980 800 0 1 {name=l114 lab=p1b}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l115 lab=b2n}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 960 0 0 {name=MNrun L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 980 960 0 1 {name=l118 lab=ur}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l119 lab=bun}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l120 lab=vss}
T {reset: 3 kohm into 150 ff at vcm} 1060 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1120 0 0 {name=MPrun L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 980 1120 0 1 {name=l122 lab=urb}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l123 lab=bun}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1280 0 0 {name=MNr1n L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l125 lab=vcm}
C {devices/lab_pin.sym} 980 1280 0 1 {name=l126 lab=p2d}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l127 lab=b1n}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l128 lab=vss}
T {reset: 1.2 kohm into 600 ff at vcm} 1060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1440 0 0 {name=MPr1n L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l130 lab=p2db}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=l131 lab=b1n}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1600 0 0 {name=MNr2n L=0.15 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l134 lab=p2d}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l135 lab=b2n}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l136 lab=vss}
T {reset: 1.2 kohm into 600 ff at vcm} 1060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1760 0 0 {name=MPr2n L=0.35 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l138 lab=p2db}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l139 lab=b2n}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1920 0 0 {name=MNrqn L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 980 1920 0 1 {name=l142 lab=rst}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l143 lab=qn}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l144 lab=vss}
T {top reset: 600 ohm into 1.5 pf} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2080 0 0 {name=MPrqn L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2110 0 0 {name=l145 lab=vcm}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l146 lab=rstb}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l147 lab=qn}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2240 0 0 {name=MNArst L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2210 0 0 {name=l149 lab=rstn}
C {devices/lab_pin.sym} 980 2240 0 1 {name=l150 lab=p2d}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l152 lab=vss}
T {top reset on p2d alone, as in conversion} 1060 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MPArst L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l157 lab=rstn}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l158 lab=p2d}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=MNrst L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l165 lab=rst}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l166 lab=rstn}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l168 lab=vss}
T {drives 40 um of nfet gate} 1560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 480 0 0 {name=MPrst L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l169 lab=rst}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l170 lab=rstn}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 640 0 0 {name=MNrstb L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l173 lab=rstb}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l174 lab=rst}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l176 lab=vss}
T {drives 80 um of pfet gate} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MPrstb L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l177 lab=rstb}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l178 lab=rst}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l180 lab=vdd}
C {devices/capa.sym} 1500 960 0 0 {name=Cwqp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l181 lab=qp}
C {devices/lab_pin.sym} 1500 990 0 0 {name=l182 lab=vss}
T {wire estimate} 1540 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1120 0 0 {name=Cwqn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1090 0 0 {name=l183 lab=qn}
C {devices/lab_pin.sym} 1500 1150 0 0 {name=l184 lab=vss}
T {wire estimate} 1540 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1280 0 0 {name=Cwbup m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1250 0 0 {name=l185 lab=bup}
C {devices/lab_pin.sym} 1500 1310 0 0 {name=l186 lab=vss}
T {wire estimate} 1540 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1440 0 0 {name=Cwb1p m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l187 lab=b1p}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l188 lab=vss}
T {wire estimate} 1540 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1600 0 0 {name=Cwb2p m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l189 lab=b2p}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l190 lab=vss}
T {wire estimate} 1540 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1760 0 0 {name=Cwbun m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l191 lab=bun}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l192 lab=vss}
T {wire estimate} 1540 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1920 0 0 {name=Cwb1n m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1890 0 0 {name=l193 lab=b1n}
C {devices/lab_pin.sym} 1500 1950 0 0 {name=l194 lab=vss}
T {wire estimate} 1540 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2080 0 0 {name=Cwb2n m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2050 0 0 {name=l195 lab=b2n}
C {devices/lab_pin.sym} 1500 2110 0 0 {name=l196 lab=vss}
T {wire estimate} 1540 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2240 0 0 {name=Cwrst m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2210 0 0 {name=l197 lab=rst}
C {devices/lab_pin.sym} 1500 2270 0 0 {name=l198 lab=vss}
T {wire estimate} 1540 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2400 0 0 {name=Cwrstb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l199 lab=rstb}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l200 lab=vss}
T {wire estimate} 1540 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MNAsmp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l_MNAsmp_d lab=samp}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l_MNAsmp_g lab=p1b}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l_MNAsmp_s lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l_MNAsmp_b lab=vss}
T {input switch on p1 unless cal: the input stays off the adder while the comparators trim} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 160 0 0 {name=MNBsmp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l_MNBsmp_d lab=samp}
C {devices/lab_pin.sym} 1980 160 0 1 {name=l_MNBsmp_g lab=cal}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l_MNBsmp_s lab=vss}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l_MNBsmp_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=MPAsmp L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l_MPAsmp_d lab=samp}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l_MPAsmp_g lab=p1b}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l_MPAsmp_s lab=xsmp}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l_MPAsmp_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 480 0 0 {name=MPBsmp L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l_MPBsmp_d lab=xsmp}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l_MPBsmp_g lab=cal}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l_MPBsmp_s lab=vdd}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l_MPBsmp_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 640 0 0 {name=MNsmpb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l_MNsmpb_d lab=sampb}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l_MNsmpb_g lab=samp}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l_MNsmpb_s lab=vss}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l_MNsmpb_b lab=vss}
T {drives 8 um of pfet gate} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MPsmpb L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l_MPsmpb_d lab=sampb}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l_MPsmpb_g lab=samp}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l_MPsmpb_s lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l_MPsmpb_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 960 0 0 {name=MNAur L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l_MNAur_d lab=urn}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l_MNAur_g lab=p2d}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l_MNAur_s lab=vss}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l_MNAur_b lab=vss}
T {input plate reset on p2d or cal} 2060 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1120 0 0 {name=MNBur L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l_MNBur_d lab=urn}
C {devices/lab_pin.sym} 1980 1120 0 1 {name=l_MNBur_g lab=cal}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l_MNBur_s lab=vss}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l_MNBur_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1280 0 0 {name=MPAur L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l_MPAur_d lab=urn}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l_MPAur_g lab=p2d}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l_MPAur_s lab=xur}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l_MPAur_b lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1440 0 0 {name=MPBur L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l_MPBur_d lab=xur}
C {devices/lab_pin.sym} 1980 1440 0 1 {name=l_MPBur_g lab=cal}
C {devices/lab_pin.sym} 2020 1410 0 0 {name=l_MPBur_s lab=vdd}
C {devices/lab_pin.sym} 2020 1440 0 0 {name=l_MPBur_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1600 0 0 {name=MNur L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l_MNur_d lab=ur}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l_MNur_g lab=urn}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l_MNur_s lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l_MNur_b lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1760 0 0 {name=MPur L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 0 {name=l_MPur_d lab=ur}
C {devices/lab_pin.sym} 1980 1760 0 1 {name=l_MPur_g lab=urn}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l_MPur_s lab=vdd}
C {devices/lab_pin.sym} 2020 1760 0 0 {name=l_MPur_b lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1920 0 0 {name=MNurb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1890 0 0 {name=l_MNurb_d lab=urb}
C {devices/lab_pin.sym} 1980 1920 0 1 {name=l_MNurb_g lab=ur}
C {devices/lab_pin.sym} 2020 1950 0 0 {name=l_MNurb_s lab=vss}
C {devices/lab_pin.sym} 2020 1920 0 0 {name=l_MNurb_b lab=vss}
T {drives 8 um of pfet gate} 2060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2080 0 0 {name=MPurb L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2110 0 0 {name=l_MPurb_d lab=urb}
C {devices/lab_pin.sym} 1980 2080 0 1 {name=l_MPurb_g lab=ur}
C {devices/lab_pin.sym} 2020 2050 0 0 {name=l_MPurb_s lab=vdd}
C {devices/lab_pin.sym} 2020 2080 0 0 {name=l_MPurb_b lab=vdd}
C {devices/capa.sym} 2500 0 0 0 {name=Cwsamp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l_Cwsamp_a lab=samp}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l_Cwsamp_b lab=vss}
T {wire estimate} 2540 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=Cwsampb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l_Cwsampb_a lab=sampb}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l_Cwsampb_b lab=vss}
T {wire estimate} 2540 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=Cwur m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l_Cwur_a lab=ur}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l_Cwur_b lab=vss}
T {wire estimate} 2540 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=Cwurb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l_Cwurb_a lab=urb}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l_Cwurb_b lab=vss}
T {wire estimate} 2540 460 0 0 0.2 0.2 {}
