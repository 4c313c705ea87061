v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=cmfb}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=cmgate}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vbnc}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=vbpc}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=p1}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=p1b}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=p2}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=p2b}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.4 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=foldn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {lvt pair: 200/0.4, gm 9.8 ms at ss_hot and 80 um2 of gate for flicker} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=0.4 W=200 nf=40 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l5 lab=foldp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M0 L=0.5 W=80 nf=16 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 780 300 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l12 lab=vss}
T {tail 1.49 ma: 4 x 80/0.5, most of the source current through the pair for gm} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M3 L=0.5 W=80 nf=16 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l13 lab=foldn}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l16 lab=vdd}
T {source 1.20 ma: 5 x 80/0.5 at the bias diode density, vdsat 0.22 v at ss_hot} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M4 L=0.5 W=80 nf=16 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l17 lab=foldp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M5 L=0.2 W=46 nf=8 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l23 lab=foldn}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l24 lab=vdd}
T {p cascode 0.45 ma: 4 x 46/0.2, short for a high fold-node pole, 10 mv into triode at 1.1 v out, ss_hot} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M6 L=0.2 W=46 nf=8 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l27 lab=foldp}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M7 L=0.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l31 lab=sinkn}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l32 lab=vss}
T {n cascode 0.45 ma: 40/0.5} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M8 L=0.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 20 730 0 0 {name=l35 lab=sinkp}
C {devices/lab_pin.sym} 20 700 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M9 L=0.5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l37 lab=sinkn}
C {devices/lab_pin.sym} 380 700 0 0 {name=l38 lab=cmgate}
C {devices/lab_pin.sym} 420 730 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l40 lab=vss}
T {sink 0.24 ma, on cmgate too: the whole sink in the loop halves the offset of the output common mode} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M10 L=0.5 W=50 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l41 lab=sinkp}
C {devices/lab_pin.sym} 780 700 0 0 {name=l42 lab=cmgate}
C {devices/lab_pin.sym} 820 730 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M11 L=0.5 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l45 lab=sinkn}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l46 lab=cmgate}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l48 lab=vss}
T {sink 0.21 ma: 95 um of sink at vbn takes the sources less half the tail} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M12 L=0.5 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l49 lab=sinkp}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l50 lab=cmgate}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 700 0 0 {name=C1 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l53 lab=cmfb}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l54 lab=outp}
T {sense cap 0.3 pf per side} 2040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=C2 W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l55 lab=cmfb}
C {devices/lab_pin.sym} 2400 730 0 0 {name=l56 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 700 0 0 {name=C3 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 670 0 0 {name=l57 lab=refcp}
C {devices/lab_pin.sym} 2800 730 0 0 {name=l58 lab=refop}
T {refresh cap 0.15 pf per side} 2840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C4 W=8.5 L=8.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l59 lab=refcn}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l60 lab=refon}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=S1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l61 lab=refop}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l62 lab=p1}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l64 lab=vss}
T {cmfb switches: 1/2 um refresh the caps in phi1, where wider ones moved the common mode of calibration; 4/8 um in phi2, where narrower ones leave each refresh cap on its output through a slow resistance, a 4 ns tail in x1} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1100 0 0 {name=S1p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l65 lab=refop}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l66 lab=p1b}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1100 0 0 {name=S2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l69 lab=refcp}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l70 lab=p1}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l71 lab=vbn}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1100 0 0 {name=S2p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l73 lab=refcp}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l74 lab=p1b}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1100 0 0 {name=S3n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l77 lab=refon}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l78 lab=p1}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l79 lab=vcm}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1100 0 0 {name=S3p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=l81 lab=refon}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l82 lab=p1b}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l83 lab=vcm}
C {devices/lab_pin.sym} 2420 1100 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1100 0 0 {name=S4n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=l85 lab=refcn}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l86 lab=p1}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=S4p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l89 lab=refcn}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l90 lab=p1b}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1500 0 0 {name=S5n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l93 lab=refop}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l94 lab=p2}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l95 lab=outp}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=S5p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l97 lab=refop}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l98 lab=p2b}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l99 lab=outp}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=S6n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l101 lab=refcp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l102 lab=p2}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l103 lab=cmfb}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=S6p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l105 lab=refcp}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l106 lab=p2b}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l107 lab=cmfb}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1500 0 0 {name=S7n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l109 lab=refon}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l110 lab=p2}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l111 lab=outn}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1500 0 0 {name=S7p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l113 lab=refon}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l114 lab=p2b}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l115 lab=outn}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1500 0 0 {name=S8n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=l117 lab=refcn}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=l118 lab=p2}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=l119 lab=cmfb}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1900 0 0 {name=S8p L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l121 lab=refcn}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l122 lab=p2b}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l123 lab=cmfb}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l124 lab=vdd}
C {devices/capa.sym} 400 1900 0 0 {name=Cw_foldp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1870 0 0 {name=l125 lab=foldp}
C {devices/lab_pin.sym} 400 1930 0 0 {name=l126 lab=vss}
T {wire estimate} 440 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1900 0 0 {name=Cw_foldn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1870 0 0 {name=l127 lab=foldn}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l128 lab=vss}
T {wire estimate} 840 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1900 0 0 {name=Cw_tail m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l129 lab=tail}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=l130 lab=vss}
T {wire estimate} 1240 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1900 0 0 {name=Cw_sinkp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=l131 lab=sinkp}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=l132 lab=vss}
T {wire estimate} 1640 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1900 0 0 {name=Cw_sinkn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=l133 lab=sinkn}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l134 lab=vss}
T {wire estimate} 2040 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1900 0 0 {name=Cw_outp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 1870 0 0 {name=l135 lab=outp}
C {devices/lab_pin.sym} 2400 1930 0 0 {name=l136 lab=vss}
T {wire estimate} 2440 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 1900 0 0 {name=Cw_outn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 1870 0 0 {name=l137 lab=outn}
C {devices/lab_pin.sym} 2800 1930 0 0 {name=l138 lab=vss}
T {wire estimate} 2840 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2300 0 0 {name=Cw_cmfb m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l139 lab=cmfb}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l140 lab=vss}
T {wire estimate} 40 2340 0 0 0.2 0.2 {}
