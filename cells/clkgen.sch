v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -400 30 0 0 {name=p2 lab=lat}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=p1}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=p1b}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=p1d}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=p1db}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 210 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -400 240 0 0 {name=p9 lab=p2d}
C {devices/opin.sym} -400 270 0 0 {name=p10 lab=p2db}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNin1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input: light load on the 50 ohm clock} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPin1 L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 160 0 1 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNin2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} -20 320 0 1 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {clock into delay line} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPin2 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} -20 480 0 1 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNlat1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=latb}
C {devices/lab_pin.sym} -20 640 0 1 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {latch clock predriver, fanout 4} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPlat1 L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l21 lab=latb}
C {devices/lab_pin.sym} -20 800 0 1 {name=l22 lab=ckb}
C {devices/lab_pin.sym} 20 770 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNlat2 L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l25 lab=lat}
C {devices/lab_pin.sym} -20 960 0 1 {name=l26 lab=latb}
C {devices/lab_pin.sym} 20 990 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=vss}
T {latch clock driver: 0.1 pF in 60 ps} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPlat2 L=0.35 W=60 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l29 lab=lat}
C {devices/lab_pin.sym} -20 1120 0 1 {name=l30 lab=latb}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MNline1 L=1.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l33 lab=line1}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l34 lab=ck}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l36 lab=vss}
T {delay line: long l sets the 2 ns from latch to p1} 60 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MPline1 L=1.15 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l37 lab=line1}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l38 lab=ck}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MNline2 L=1.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l41 lab=line2}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l42 lab=line1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l44 lab=vss}
T {delay line: long l sets the 2 ns from latch to p1} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MPline2 L=1.15 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l45 lab=line2}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l46 lab=line1}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MNline3 L=1.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l49 lab=line3}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l50 lab=line2}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l52 lab=vss}
T {delay line: long l sets the 2 ns from latch to p1} 60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MPline3 L=1.15 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l53 lab=line3}
C {devices/lab_pin.sym} -20 2080 0 1 {name=l54 lab=line2}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=MNline4 L=1.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l57 lab=ckd}
C {devices/lab_pin.sym} -20 2240 0 1 {name=l58 lab=line3}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l60 lab=vss}
T {delay line: long l sets the 2 ns from latch to p1} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MPline4 L=1.15 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l61 lab=ckd}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l62 lab=line3}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MNcd1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l65 lab=cdb}
C {devices/lab_pin.sym} 480 0 0 1 {name=l66 lab=ckd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l68 lab=vss}
T {restores the slow line edge} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 160 0 0 {name=MPcd1 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 190 0 0 {name=l69 lab=cdb}
C {devices/lab_pin.sym} 480 160 0 1 {name=l70 lab=ckd}
C {devices/lab_pin.sym} 520 130 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 520 160 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 320 0 0 {name=MNcd2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 0 {name=l73 lab=cd}
C {devices/lab_pin.sym} 480 320 0 1 {name=l74 lab=cdb}
C {devices/lab_pin.sym} 520 350 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 520 320 0 0 {name=l76 lab=vss}
T {true delayed clock} 560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 0 0 {name=MPcd2 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 510 0 0 {name=l77 lab=cd}
C {devices/lab_pin.sym} 480 480 0 1 {name=l78 lab=cdb}
C {devices/lab_pin.sym} 520 450 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 520 480 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 640 0 0 {name=MNAp1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 0 {name=l81 lab=p1n}
C {devices/lab_pin.sym} 480 640 0 1 {name=l82 lab=cdb}
C {devices/lab_pin.sym} 520 670 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 520 640 0 0 {name=l84 lab=vss}
T {p1 while clock high and p2d low} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MNBp1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l85 lab=p1n}
C {devices/lab_pin.sym} 480 800 0 1 {name=l86 lab=p2dfb}
C {devices/lab_pin.sym} 520 830 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 960 0 0 {name=MPAp1 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 990 0 0 {name=l89 lab=p1n}
C {devices/lab_pin.sym} 480 960 0 1 {name=l90 lab=cdb}
C {devices/lab_pin.sym} 520 930 0 0 {name=l91 lab=xp1}
C {devices/lab_pin.sym} 520 960 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1120 0 0 {name=MPBp1 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l93 lab=xp1}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l94 lab=p2dfb}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1280 0 0 {name=MNAp2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l97 lab=p2n}
C {devices/lab_pin.sym} 480 1280 0 1 {name=l98 lab=cd}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l100 lab=vss}
T {p2 and p2d while clock low and p1d low: twice the p1 gate for three loads} 560 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1440 0 0 {name=MNBp2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l101 lab=p2n}
C {devices/lab_pin.sym} 480 1440 0 1 {name=l102 lab=p1dfb}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 520 1440 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1600 0 0 {name=MPAp2 L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l105 lab=p2n}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l106 lab=cd}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l107 lab=xp2}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1760 0 0 {name=MPBp2 L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l109 lab=xp2}
C {devices/lab_pin.sym} 480 1760 0 1 {name=l110 lab=p1dfb}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 520 1760 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1920 0 0 {name=MNp1pre L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l113 lab=p1m}
C {devices/lab_pin.sym} 480 1920 0 1 {name=l114 lab=p1n}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l116 lab=vss}
T {predriver, fanout 6} 560 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2080 0 0 {name=MPp1pre L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l117 lab=p1m}
C {devices/lab_pin.sym} 480 2080 0 1 {name=l118 lab=p1n}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2240 0 0 {name=MNp1drv L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2210 0 0 {name=l121 lab=p1}
C {devices/lab_pin.sym} 480 2240 0 1 {name=l122 lab=p1m}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 520 2240 0 0 {name=l124 lab=vss}
T {line driver for 0.3 pF} 560 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2400 0 0 {name=MPp1drv L=0.35 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l125 lab=p1}
C {devices/lab_pin.sym} 480 2400 0 1 {name=l126 lab=p1m}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MNp1split L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l129 lab=p1nb}
C {devices/lab_pin.sym} 980 0 0 1 {name=l130 lab=p1n}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l132 lab=vss}
T {splits off the complement} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 160 0 0 {name=MPp1split L=0.35 W=9 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l133 lab=p1nb}
C {devices/lab_pin.sym} 980 160 0 1 {name=l134 lab=p1n}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 320 0 0 {name=MNp1bpre L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l137 lab=p1bm}
C {devices/lab_pin.sym} 980 320 0 1 {name=l138 lab=p1nb}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l140 lab=vss}
T {predriver, fanout 6} 1060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 480 0 0 {name=MPp1bpre L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l141 lab=p1bm}
C {devices/lab_pin.sym} 980 480 0 1 {name=l142 lab=p1nb}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 640 0 0 {name=MNp1bdrv L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l145 lab=p1b}
C {devices/lab_pin.sym} 980 640 0 1 {name=l146 lab=p1bm}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l148 lab=vss}
T {line driver for 0.8 pF, wide pfet so that p1b rises before p1db} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MPp1bdrv L=0.35 W=96 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l149 lab=p1b}
C {devices/lab_pin.sym} 980 800 0 1 {name=l150 lab=p1bm}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 960 0 0 {name=MNp1del L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l153 lab=p1dn}
C {devices/lab_pin.sym} 980 960 0 1 {name=l154 lab=p1nb}
C {devices/lab_pin.sym} 1020 990 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l156 lab=vss}
T {p1d falls two short stages after p1, so the top plates open first} 1060 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1120 0 0 {name=MPp1del L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l157 lab=p1dn}
C {devices/lab_pin.sym} 980 1120 0 1 {name=l158 lab=p1nb}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1280 0 0 {name=MNp1dpre L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l161 lab=p1dm}
C {devices/lab_pin.sym} 980 1280 0 1 {name=l162 lab=p1dn}
C {devices/lab_pin.sym} 1020 1310 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l164 lab=vss}
T {predriver, fanout 6} 1060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1440 0 0 {name=MPp1dpre L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l165 lab=p1dm}
C {devices/lab_pin.sym} 980 1440 0 1 {name=l166 lab=p1dn}
C {devices/lab_pin.sym} 1020 1410 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1600 0 0 {name=MNp1ddrv L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l169 lab=p1d}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l170 lab=p1dm}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l172 lab=vss}
T {line driver for 0.4 pF} 1060 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1760 0 0 {name=MPp1ddrv L=0.35 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l173 lab=p1d}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l174 lab=p1dm}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1920 0 0 {name=MNp1dsplit L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l177 lab=p1dnb}
C {devices/lab_pin.sym} 980 1920 0 1 {name=l178 lab=p1dn}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l180 lab=vss}
T {splits off the complement, weak to keep p1db behind p1b} 1060 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2080 0 0 {name=MPp1dsplit L=0.35 W=4.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2110 0 0 {name=l181 lab=p1dnb}
C {devices/lab_pin.sym} 980 2080 0 1 {name=l182 lab=p1dn}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2240 0 0 {name=MNp1dbpre L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2210 0 0 {name=l185 lab=p1dbm}
C {devices/lab_pin.sym} 980 2240 0 1 {name=l186 lab=p1dnb}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=l188 lab=vss}
T {predriver, fanout 6} 1060 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2400 0 0 {name=MPp1dbpre L=0.35 W=18 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2430 0 0 {name=l189 lab=p1dbm}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l190 lab=p1dnb}
C {devices/lab_pin.sym} 1020 2370 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MNp1dbdrv L=0.15 W=32 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l193 lab=p1db}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l194 lab=p1dbm}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l196 lab=vss}
T {line driver for 1.2 pF} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 160 0 0 {name=MPp1dbdrv L=0.35 W=108 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l197 lab=p1db}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l198 lab=p1dbm}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 320 0 0 {name=MNp2pre L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l201 lab=p2m}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l202 lab=p2n}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l204 lab=vss}
T {predriver, fanout 6} 1560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 480 0 0 {name=MPp2pre L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l205 lab=p2m}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l206 lab=p2n}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 640 0 0 {name=MNp2drv L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l209 lab=p2}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l210 lab=p2m}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l212 lab=vss}
T {line driver for 0.55 pF} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MPp2drv L=0.35 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l213 lab=p2}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l214 lab=p2m}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 960 0 0 {name=MNp2split L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l217 lab=p2nb}
C {devices/lab_pin.sym} 1480 960 0 1 {name=l218 lab=p2n}
C {devices/lab_pin.sym} 1520 990 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l220 lab=vss}
T {splits off the complement, wide to cut the lag of p2b} 1560 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1120 0 0 {name=MPp2split L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l221 lab=p2nb}
C {devices/lab_pin.sym} 1480 1120 0 1 {name=l222 lab=p2n}
C {devices/lab_pin.sym} 1520 1090 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1520 1120 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1280 0 0 {name=MNp2bpre L=0.15 W=9 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1250 0 0 {name=l225 lab=p2bm}
C {devices/lab_pin.sym} 1480 1280 0 1 {name=l226 lab=p2nb}
C {devices/lab_pin.sym} 1520 1310 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l228 lab=vss}
T {predriver, fanout 5} 1560 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1440 0 0 {name=MPp2bpre L=0.35 W=27 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l229 lab=p2bm}
C {devices/lab_pin.sym} 1480 1440 0 1 {name=l230 lab=p2nb}
C {devices/lab_pin.sym} 1520 1410 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MNp2bdrv L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l233 lab=p2b}
C {devices/lab_pin.sym} 1480 1600 0 1 {name=l234 lab=p2bm}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l236 lab=vss}
T {line driver for 1.85 pF, wide pfet so that p2b is off before p1b falls} 1560 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1760 0 0 {name=MPp2bdrv L=0.35 W=150 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 0 {name=l237 lab=p2b}
C {devices/lab_pin.sym} 1480 1760 0 1 {name=l238 lab=p2bm}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1520 1760 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1920 0 0 {name=MNp2dpre L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1890 0 0 {name=l241 lab=p2dm}
C {devices/lab_pin.sym} 1480 1920 0 1 {name=l242 lab=p2n}
C {devices/lab_pin.sym} 1520 1950 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1520 1920 0 0 {name=l244 lab=vss}
T {predriver on the p2 gate: p2d rises with p2} 1560 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2080 0 0 {name=MPp2dpre L=0.35 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2110 0 0 {name=l245 lab=p2dm}
C {devices/lab_pin.sym} 1480 2080 0 1 {name=l246 lab=p2n}
C {devices/lab_pin.sym} 1520 2050 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1520 2080 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2240 0 0 {name=MNp2ddrv L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2210 0 0 {name=l249 lab=p2d}
C {devices/lab_pin.sym} 1480 2240 0 1 {name=l250 lab=p2dm}
C {devices/lab_pin.sym} 1520 2270 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1520 2240 0 0 {name=l252 lab=vss}
T {line driver for 0.5 pF} 1560 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2400 0 0 {name=MPp2ddrv L=0.35 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2430 0 0 {name=l253 lab=p2d}
C {devices/lab_pin.sym} 1480 2400 0 1 {name=l254 lab=p2dm}
C {devices/lab_pin.sym} 1520 2370 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 1520 2400 0 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MNp2dbpre L=0.15 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l257 lab=p2dbm}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l258 lab=p2nb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l260 lab=vss}
T {predriver, fanout 5} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 160 0 0 {name=MPp2dbpre L=0.35 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l261 lab=p2dbm}
C {devices/lab_pin.sym} 1980 160 0 1 {name=l262 lab=p2nb}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 320 0 0 {name=MNp2dbdrv L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l265 lab=p2db}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l266 lab=p2dbm}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l268 lab=vss}
T {line driver for 0.45 pF} 2060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 480 0 0 {name=MPp2dbdrv L=0.35 W=72 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l269 lab=p2db}
C {devices/lab_pin.sym} 1980 480 0 1 {name=l270 lab=p2dbm}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 640 0 0 {name=MNp1df1 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l273 lab=p1dfa}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l274 lab=p1d}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l276 lab=vss}
T {feedback delay for the p1d to p2 gap} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MPp1df1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l277 lab=p1dfa}
C {devices/lab_pin.sym} 1980 800 0 1 {name=l278 lab=p1d}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 960 0 0 {name=MNp1df2 L=0.25 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l281 lab=p1dfb}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l282 lab=p1dfa}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l284 lab=vss}
T {l = 0.25 sets the gap to 0.45 ns at ff_hot, and each ps of it is a ps of window} 2060 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1120 0 0 {name=MPp1df2 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l285 lab=p1dfb}
C {devices/lab_pin.sym} 1980 1120 0 1 {name=l286 lab=p1dfa}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1280 0 0 {name=MNp2df1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l289 lab=p2dfa}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l290 lab=p2d}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l292 lab=vss}
T {feedback delay for the p2 to p1 gap, outside the window} 2060 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1440 0 0 {name=MPp2df1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l293 lab=p2dfa}
C {devices/lab_pin.sym} 1980 1440 0 1 {name=l294 lab=p2d}
C {devices/lab_pin.sym} 2020 1410 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 2020 1440 0 0 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1600 0 0 {name=MNp2df2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l297 lab=p2dfb}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l298 lab=p2dfa}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1760 0 0 {name=MPp2df2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 0 {name=l301 lab=p2dfb}
C {devices/lab_pin.sym} 1980 1760 0 1 {name=l302 lab=p2dfa}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 2020 1760 0 0 {name=l304 lab=vdd}
C {devices/capa.sym} 2000 1920 0 0 {name=Cwp1 m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1890 0 0 {name=l305 lab=p1}
C {devices/lab_pin.sym} 2000 1950 0 0 {name=l306 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2040 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2080 0 0 {name=Cwp1b m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2050 0 0 {name=l307 lab=p1b}
C {devices/lab_pin.sym} 2000 2110 0 0 {name=l308 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2040 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2240 0 0 {name=Cwp1d m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2210 0 0 {name=l309 lab=p1d}
C {devices/lab_pin.sym} 2000 2270 0 0 {name=l310 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2040 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2400 0 0 {name=Cwp1db m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l311 lab=p1db}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l312 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2040 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 0 0 0 {name=Cwp2 m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l313 lab=p2}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l314 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2540 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 160 0 0 {name=Cwp2b m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l315 lab=p2b}
C {devices/lab_pin.sym} 2500 190 0 0 {name=l316 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2540 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 320 0 0 {name=Cwp2d m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 290 0 0 {name=l317 lab=p2d}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l318 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2540 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 480 0 0 {name=Cwp2db m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 450 0 0 {name=l319 lab=p2db}
C {devices/lab_pin.sym} 2500 510 0 0 {name=l320 lab=vss}
T {phase bus along both integrators and the adder: 500 um at 0.15 fF/um} 2540 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 640 0 0 {name=Cwlat m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l321 lab=lat}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l322 lab=vss}
T {to the quantizer and along its four comparators: 200 um at 0.15 fF/um} 2540 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 800 0 0 {name=Cwclk m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l323 lab=clk}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l324 lab=vss}
T {pin to input gate: 20 um} 2540 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 960 0 0 {name=Cwckb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 930 0 0 {name=l325 lab=ckb}
C {devices/lab_pin.sym} 2500 990 0 0 {name=l326 lab=vss}
T {three gates: 20 um} 2540 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1120 0 0 {name=Cwck m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1090 0 0 {name=l327 lab=ck}
C {devices/lab_pin.sym} 2500 1150 0 0 {name=l328 lab=vss}
T {local wire: 12 um} 2540 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1280 0 0 {name=Cwlatb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1250 0 0 {name=l329 lab=latb}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l330 lab=vss}
T {predriver to an 80 um driver: 20 um} 2540 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1440 0 0 {name=Cwline1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1410 0 0 {name=l331 lab=line1}
C {devices/lab_pin.sym} 2500 1470 0 0 {name=l332 lab=vss}
T {abutted delay stages: 6 um} 2540 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1600 0 0 {name=Cwline2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1570 0 0 {name=l333 lab=line2}
C {devices/lab_pin.sym} 2500 1630 0 0 {name=l334 lab=vss}
T {abutted delay stages: 6 um} 2540 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1760 0 0 {name=Cwline3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1730 0 0 {name=l335 lab=line3}
C {devices/lab_pin.sym} 2500 1790 0 0 {name=l336 lab=vss}
T {abutted delay stages: 6 um} 2540 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1920 0 0 {name=Cwckd m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1890 0 0 {name=l337 lab=ckd}
C {devices/lab_pin.sym} 2500 1950 0 0 {name=l338 lab=vss}
T {abutted delay stages: 6 um} 2540 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2080 0 0 {name=Cwcdb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 2050 0 0 {name=l339 lab=cdb}
C {devices/lab_pin.sym} 2500 2110 0 0 {name=l340 lab=vss}
T {to the p1 gate: 20 um} 2540 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2240 0 0 {name=Cwcd m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 2210 0 0 {name=l341 lab=cd}
C {devices/lab_pin.sym} 2500 2270 0 0 {name=l342 lab=vss}
T {to the p2 gate: 20 um} 2540 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2400 0 0 {name=Cwxp1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 2370 0 0 {name=l343 lab=xp1}
C {devices/lab_pin.sym} 2500 2430 0 0 {name=l344 lab=vss}
T {series node: 3 um} 2540 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=Cwxp2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l345 lab=xp2}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l346 lab=vss}
T {series node: 3 um} 3040 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 160 0 0 {name=Cwp1n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l347 lab=p1n}
C {devices/lab_pin.sym} 3000 190 0 0 {name=l348 lab=vss}
T {gate output to three or more stages: 20 um} 3040 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 320 0 0 {name=Cwp2n m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 290 0 0 {name=l349 lab=p2n}
C {devices/lab_pin.sym} 3000 350 0 0 {name=l350 lab=vss}
T {gate output to three or more stages: 20 um} 3040 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 480 0 0 {name=Cwp1nb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 450 0 0 {name=l351 lab=p1nb}
C {devices/lab_pin.sym} 3000 510 0 0 {name=l352 lab=vss}
T {local wire: 12 um} 3040 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 640 0 0 {name=Cwp1dn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 610 0 0 {name=l353 lab=p1dn}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l354 lab=vss}
T {local wire: 12 um} 3040 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 800 0 0 {name=Cwp1dnb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 770 0 0 {name=l355 lab=p1dnb}
C {devices/lab_pin.sym} 3000 830 0 0 {name=l356 lab=vss}
T {local wire: 12 um} 3040 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 960 0 0 {name=Cwp2nb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l357 lab=p2nb}
C {devices/lab_pin.sym} 3000 990 0 0 {name=l358 lab=vss}
T {local wire: 12 um} 3040 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1120 0 0 {name=Cwp1m m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1090 0 0 {name=l359 lab=p1m}
C {devices/lab_pin.sym} 3000 1150 0 0 {name=l360 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1280 0 0 {name=Cwp1bm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1250 0 0 {name=l361 lab=p1bm}
C {devices/lab_pin.sym} 3000 1310 0 0 {name=l362 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1440 0 0 {name=Cwp1dm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1410 0 0 {name=l363 lab=p1dm}
C {devices/lab_pin.sym} 3000 1470 0 0 {name=l364 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1600 0 0 {name=Cwp1dbm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1570 0 0 {name=l365 lab=p1dbm}
C {devices/lab_pin.sym} 3000 1630 0 0 {name=l366 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1760 0 0 {name=Cwp2m m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1730 0 0 {name=l367 lab=p2m}
C {devices/lab_pin.sym} 3000 1790 0 0 {name=l368 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1920 0 0 {name=Cwp2bm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1890 0 0 {name=l369 lab=p2bm}
C {devices/lab_pin.sym} 3000 1950 0 0 {name=l370 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2080 0 0 {name=Cwp2dm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 2050 0 0 {name=l371 lab=p2dm}
C {devices/lab_pin.sym} 3000 2110 0 0 {name=l372 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2240 0 0 {name=Cwp2dbm m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 2210 0 0 {name=l373 lab=p2dbm}
C {devices/lab_pin.sym} 3000 2270 0 0 {name=l374 lab=vss}
T {predriver across the fingers of a 96 to 190 um driver: 30 um} 3040 2220 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2400 0 0 {name=Cwp1dfa m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 2370 0 0 {name=l375 lab=p1dfa}
C {devices/lab_pin.sym} 3000 2430 0 0 {name=l376 lab=vss}
T {local wire: 6 um} 3040 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 0 0 0 {name=Cwp2dfa m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l377 lab=p2dfa}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l378 lab=vss}
T {local wire: 6 um} 3540 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 160 0 0 {name=Cwp1dfb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 130 0 0 {name=l379 lab=p1dfb}
C {devices/lab_pin.sym} 3500 190 0 0 {name=l380 lab=vss}
T {feedback back to the gates: 30 um} 3540 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 320 0 0 {name=Cwp2dfb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 290 0 0 {name=l381 lab=p2dfb}
C {devices/lab_pin.sym} 3500 350 0 0 {name=l382 lab=vss}
T {feedback back to the gates: 30 um} 3540 300 0 0 0.2 0.2 {}
