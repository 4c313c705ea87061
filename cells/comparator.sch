v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=lat}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=cal}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=t4}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=t3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=t2}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=t1}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=t0}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=d}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=calb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=cal}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {cal buffer: minimum size} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=calb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=cal}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=calr}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=calb}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=calr}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=calb}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=refp}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=calb}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 lab=rp}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {ladder gate: 4/8 um, 1.2 ns with the hold cap at ss_cold} 1480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 L=0.35 W=8 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l21 lab=rp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=calr}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 lab=refp}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 0 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l26 lab=calr}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l27 lab=rp}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=vss}
T {vcm gate while cal is high: as the ladder gate} 2200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 0 0 0 {name=M8 L=0.35 W=8 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l29 lab=rp}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l30 lab=calb}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l33 lab=refn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 lab=calb}
C {devices/lab_pin.sym} 20 250 0 0 {name=l35 lab=rn}
C {devices/lab_pin.sym} 20 220 0 0 {name=l36 lab=vss}
T {ladder gate: 4/8 um, 1.2 ns with the hold cap at ss_cold} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 220 0 0 {name=M10 L=0.35 W=8 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 0 {name=l37 lab=rn}
C {devices/lab_pin.sym} 340 220 0 0 {name=l38 lab=calr}
C {devices/lab_pin.sym} 380 190 0 0 {name=l39 lab=refn}
C {devices/lab_pin.sym} 380 220 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 220 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 700 220 0 0 {name=l42 lab=calr}
C {devices/lab_pin.sym} 740 250 0 0 {name=l43 lab=rn}
C {devices/lab_pin.sym} 740 220 0 0 {name=l44 lab=vss}
T {vcm gate while cal is high: as the ladder gate} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 220 0 0 {name=M12 L=0.35 W=8 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l45 lab=rn}
C {devices/lab_pin.sym} 1060 220 0 0 {name=l46 lab=calb}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=M13 L=0.15 W=4 nf=2 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 190 0 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l50 lab=lat}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l52 lab=vss}
T {tail switch: sets integration current} 1480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 220 0 0 {name=M14 L=0.5 W=6 nf=2 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l53 lab=fa}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l56 lab=vss}
T {signal pair: 3 um2 each for offset} 1840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 220 0 0 {name=M15 L=0.5 W=6 nf=2 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l57 lab=fb}
C {devices/lab_pin.sym} 2140 220 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 2180 220 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 220 0 0 {name=M16 L=0.5 W=6 nf=2 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 190 0 0 {name=l61 lab=fa}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l62 lab=rn}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l64 lab=vss}
T {ladder pair: 3 um2 each, crossed} 2560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M17 L=0.5 W=6 nf=2 mult=1 nrd=0 nrs=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l65 lab=fb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l66 lab=rp}
C {devices/lab_pin.sym} 20 470 0 0 {name=l67 lab=tail}
C {devices/lab_pin.sym} 20 440 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M18 L=0.2 W=2 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 0 {name=l69 lab=outa}
C {devices/lab_pin.sym} 340 440 0 0 {name=l70 lab=outb}
C {devices/lab_pin.sym} 380 470 0 0 {name=l71 lab=fa}
C {devices/lab_pin.sym} 380 440 0 0 {name=l72 lab=vss}
T {latch nmos: longer than minimum for matching} 400 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=M19 L=0.2 W=2 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l73 lab=outb}
C {devices/lab_pin.sym} 700 440 0 0 {name=l74 lab=outa}
C {devices/lab_pin.sym} 740 470 0 0 {name=l75 lab=fb}
C {devices/lab_pin.sym} 740 440 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 440 0 0 {name=M20 L=0.35 W=2 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l77 lab=outa}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l78 lab=outb}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l80 lab=vdd}
T {latch pmos: lvt for regeneration at 1.62 V} 1120 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 440 0 0 {name=M21 L=0.35 W=2 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l81 lab=outb}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l82 lab=outa}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l85 lab=outa}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l86 lab=lat}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l88 lab=vdd}
T {reset: precharge in under 1 ns} 1840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 440 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 470 0 0 {name=l89 lab=outb}
C {devices/lab_pin.sym} 2140 440 0 0 {name=l90 lab=lat}
C {devices/lab_pin.sym} 2180 410 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l92 lab=vdd}
T {fa and fb precharge: 3 um, the nodes carry about 100 fF once drawn} 2560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 440 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 470 0 0 {name=l93 lab=fa}
C {devices/lab_pin.sym} 2500 440 0 0 {name=l94 lab=lat}
C {devices/lab_pin.sym} 2540 410 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l97 lab=fb}
C {devices/lab_pin.sym} -20 660 0 0 {name=l98 lab=lat}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=M26 L=0.15 W=3.36 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 630 0 0 {name=l101 lab=t4b}
C {devices/lab_pin.sym} 340 660 0 0 {name=l102 lab=t4}
C {devices/lab_pin.sym} 380 690 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 380 660 0 0 {name=l104 lab=vss}
T {trim driver: 3.36 um for 16 units} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M27 L=0.15 W=6.72 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l105 lab=t4b}
C {devices/lab_pin.sym} 700 660 0 0 {name=l106 lab=t4}
C {devices/lab_pin.sym} 740 630 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 740 660 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=M28 L=0.15 W=3.36 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l109 lab=t4r}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l110 lab=t4b}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1100 660 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=M29 L=0.15 W=6.72 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l113 lab=t4r}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l114 lab=t4b}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1460 660 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M30 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l117 lab=t3b}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l118 lab=t3}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l120 lab=vss}
T {trim driver: 1.68 um for 8 units} 1840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 660 0 0 {name=M31 L=0.15 W=3.36 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l121 lab=t3b}
C {devices/lab_pin.sym} 2140 660 0 0 {name=l122 lab=t3}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2180 660 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 660 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l125 lab=t3r}
C {devices/lab_pin.sym} 2500 660 0 0 {name=l126 lab=t3b}
C {devices/lab_pin.sym} 2540 690 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2540 660 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M33 L=0.15 W=3.36 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l129 lab=t3r}
C {devices/lab_pin.sym} -20 880 0 0 {name=l130 lab=t3b}
C {devices/lab_pin.sym} 20 850 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 850 0 0 {name=l133 lab=t2b}
C {devices/lab_pin.sym} 340 880 0 0 {name=l134 lab=t2}
C {devices/lab_pin.sym} 380 910 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 380 880 0 0 {name=l136 lab=vss}
T {trim driver: 0.84 um for 4 units} 400 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=M35 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 910 0 0 {name=l137 lab=t2b}
C {devices/lab_pin.sym} 700 880 0 0 {name=l138 lab=t2}
C {devices/lab_pin.sym} 740 850 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 740 880 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l141 lab=t2r}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l142 lab=t2b}
C {devices/lab_pin.sym} 1100 910 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 910 0 0 {name=l145 lab=t2r}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l146 lab=t2b}
C {devices/lab_pin.sym} 1460 850 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1460 880 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l149 lab=t1b}
C {devices/lab_pin.sym} 1780 880 0 0 {name=l150 lab=t1}
C {devices/lab_pin.sym} 1820 910 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1820 880 0 0 {name=l152 lab=vss}
T {trim driver: 0.42 um for 2 units} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 880 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 910 0 0 {name=l153 lab=t1b}
C {devices/lab_pin.sym} 2140 880 0 0 {name=l154 lab=t1}
C {devices/lab_pin.sym} 2180 850 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2180 880 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 880 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 850 0 0 {name=l157 lab=t1r}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l158 lab=t1b}
C {devices/lab_pin.sym} 2540 910 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2540 880 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l161 lab=t1r}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l162 lab=t1b}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1070 0 0 {name=l165 lab=t0b}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l166 lab=t0}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l168 lab=vss}
T {trim driver: 0.42 um for 1 unit} 400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l169 lab=t0b}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l170 lab=t0}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l173 lab=t0r}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l174 lab=t0b}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1130 0 0 {name=l177 lab=t0r}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l178 lab=t0b}
C {devices/lab_pin.sym} 1460 1070 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=16 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l181 lab=t4b}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l182 lab=fa}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l183 lab=t4b}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l184 lab=vss}
T {trim msb: 16 copies of the unit, one model bin} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1100 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=16 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1070 0 0 {name=l185 lab=t4r}
C {devices/lab_pin.sym} 2140 1100 0 0 {name=l186 lab=fb}
C {devices/lab_pin.sym} 2180 1130 0 0 {name=l187 lab=t4r}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1100 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=8 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1070 0 0 {name=l189 lab=t3b}
C {devices/lab_pin.sym} 2500 1100 0 0 {name=l190 lab=fa}
C {devices/lab_pin.sym} 2540 1130 0 0 {name=l191 lab=t3b}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=8 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l193 lab=t3r}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l194 lab=fb}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l195 lab=t3r}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=4 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1290 0 0 {name=l197 lab=t2b}
C {devices/lab_pin.sym} 340 1320 0 0 {name=l198 lab=fa}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l199 lab=t2b}
C {devices/lab_pin.sym} 380 1320 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=4 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1290 0 0 {name=l201 lab=t2r}
C {devices/lab_pin.sym} 700 1320 0 0 {name=l202 lab=fb}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l203 lab=t2r}
C {devices/lab_pin.sym} 740 1320 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1320 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=2 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1290 0 0 {name=l205 lab=t1b}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l206 lab=fa}
C {devices/lab_pin.sym} 1100 1350 0 0 {name=l207 lab=t1b}
C {devices/lab_pin.sym} 1100 1320 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=2 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1290 0 0 {name=l209 lab=t1r}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l210 lab=fb}
C {devices/lab_pin.sym} 1460 1350 0 0 {name=l211 lab=t1r}
C {devices/lab_pin.sym} 1460 1320 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1290 0 0 {name=l213 lab=t0b}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l214 lab=fa}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l215 lab=t0b}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l216 lab=vss}
T {trim lsb: unit 0.84/0.15, one step is two units} 1840 1360 0 0 0.2 0.2 {}
T {unit twice the old 0.42 gate: 45 fF of extracted wiring on fa and fb had cut the step to 1.1 mV at ss_cold} 1840 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1320 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1290 0 0 {name=l217 lab=t0r}
C {devices/lab_pin.sym} 2140 1320 0 0 {name=l218 lab=fb}
C {devices/lab_pin.sym} 2180 1350 0 0 {name=l219 lab=t0r}
C {devices/lab_pin.sym} 2180 1320 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1320 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1290 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 2500 1320 0 0 {name=l222 lab=fb}
C {devices/lab_pin.sym} 2540 1350 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2540 1320 0 0 {name=l224 lab=vss}
T {fixed unit: centres code 10000, sized as the unit} 2560 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M57 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l226 lab=fa}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l228 lab=vss}
T {dummy: matches the fixed unit} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1540 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1510 0 0 {name=l229 lab=calb}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l230 lab=fb}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l231 lab=calb}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l232 lab=vss}
T {half step toward 1 while cal is high} 400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1510 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 700 1540 0 0 {name=l234 lab=fa}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 740 1540 0 0 {name=l236 lab=vss}
T {dummy: matches the half step} 760 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1540 0 0 {name=M78 L=0.5 W=20 nf=2 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1570 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l238 lab=fa}
C {devices/lab_pin.sym} 1100 1510 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 1100 1540 0 0 {name=l240 lab=vdd}
T {step flattener: lvt, on only when fa falls past |vtp|, which the fast corners reach} 1120 1580 0 0 0.2 0.2 {}
T {20/0.5: extracted steps 1.98 mV at ss_cold and 2.92 mV at ff_hot, ratio 1.47} 1120 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1540 0 0 {name=M79 L=0.5 W=20 nf=2 mult=1 nrd=0 nrs=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1570 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l242 lab=fb}
C {devices/lab_pin.sym} 1460 1510 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1460 1540 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1510 0 0 {name=l245 lab=ia}
C {devices/lab_pin.sym} 1780 1540 0 0 {name=l246 lab=outa}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1820 1540 0 0 {name=l248 lab=vss}
T {buffer: isolates latch from sr state} 1840 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1540 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1570 0 0 {name=l249 lab=ia}
C {devices/lab_pin.sym} 2140 1540 0 0 {name=l250 lab=outa}
C {devices/lab_pin.sym} 2180 1510 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2180 1540 0 0 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1540 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1510 0 0 {name=l253 lab=ib}
C {devices/lab_pin.sym} 2500 1540 0 0 {name=l254 lab=outb}
C {devices/lab_pin.sym} 2540 1570 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2540 1540 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l257 lab=ib}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l258 lab=outb}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l261 lab=sqb}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l262 lab=ia}
C {devices/lab_pin.sym} 380 1790 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 380 1760 0 0 {name=l264 lab=vss}
T {sr latch: small nor pair} 400 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1730 0 0 {name=l265 lab=sqb}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l266 lab=sq}
C {devices/lab_pin.sym} 740 1790 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 740 1760 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=M68 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1790 0 0 {name=l269 lab=xa}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l270 lab=sq}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1100 1760 0 0 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1760 0 0 {name=M69 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1790 0 0 {name=l273 lab=sqb}
C {devices/lab_pin.sym} 1420 1760 0 0 {name=l274 lab=ia}
C {devices/lab_pin.sym} 1460 1730 0 0 {name=l275 lab=xa}
C {devices/lab_pin.sym} 1460 1760 0 0 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=M70 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l277 lab=sq}
C {devices/lab_pin.sym} 1780 1760 0 0 {name=l278 lab=ib}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1820 1760 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1760 0 0 {name=M71 L=0.15 W=0.84 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1730 0 0 {name=l281 lab=sq}
C {devices/lab_pin.sym} 2140 1760 0 0 {name=l282 lab=sqb}
C {devices/lab_pin.sym} 2180 1790 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 2180 1760 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1760 0 0 {name=M72 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1790 0 0 {name=l285 lab=xb}
C {devices/lab_pin.sym} 2500 1760 0 0 {name=l286 lab=sqb}
C {devices/lab_pin.sym} 2540 1730 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2540 1760 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M73 L=0.15 W=1.68 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l289 lab=sq}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l290 lab=ib}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l291 lab=xb}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 1980 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1950 0 0 {name=l293 lab=d}
C {devices/lab_pin.sym} 340 1980 0 0 {name=l294 lab=sqb}
C {devices/lab_pin.sym} 380 2010 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l296 lab=vss}
T {output: drives dac gates and logic} 400 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1980 0 0 {name=M75 L=0.15 W=2 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2010 0 0 {name=l297 lab=d}
C {devices/lab_pin.sym} 700 1980 0 0 {name=l298 lab=sqb}
C {devices/lab_pin.sym} 740 1950 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 740 1980 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=M76 L=0.15 W=1 nf=1 mult=1 nrd=0 nrs=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1950 0 0 {name=l301 lab=dummy}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l302 lab=sq}
C {devices/lab_pin.sym} 1100 2010 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1100 1980 0 0 {name=l304 lab=vss}
T {dummy: balances the latch load} 1120 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1980 0 0 {name=M77 L=0.15 W=2 nf=1 mult=1 nrd=0 nrs=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2010 0 0 {name=l305 lab=dummy}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=l306 lab=sq}
C {devices/lab_pin.sym} 1460 1950 0 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 1460 1980 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2420 0 0 {name=C16 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 2390 0 0 {name=l339 lab=rp}
C {devices/lab_pin.sym} 1440 2450 0 0 {name=l340 lab=vss}
T {ladder gate hold: 400 fF against kickback} 1480 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2420 0 0 {name=C17 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2390 0 0 {name=l341 lab=rn}
C {devices/lab_pin.sym} 1800 2450 0 0 {name=l342 lab=vss}
