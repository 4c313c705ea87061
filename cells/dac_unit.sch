v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top_p}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=top_n}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=d}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=p1d}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=p1db}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=p2d}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=p2db}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=vrefp}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vrefn}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=top_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=botp}
T {dac unit: 1 pf keeps mismatch under -80 dbfs} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=Cn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 lab=top_n}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=botn}
T {dac unit: 1 pf keeps mismatch under -80 dbfs} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNinp L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} -20 320 0 1 {name=l6 lab=p1d}
C {devices/lab_pin.sym} 20 350 0 0 {name=l7 lab=botp}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {input switch: 600 ohm worst at 0.85 v, ss_cold} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPinp L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} -20 480 0 1 {name=l10 lab=p1db}
C {devices/lab_pin.sym} 20 450 0 0 {name=l11 lab=botp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNinn L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} -20 640 0 1 {name=l14 lab=p1d}
C {devices/lab_pin.sym} 20 670 0 0 {name=l15 lab=botn}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16 lab=vss}
T {input switch: 600 ohm worst at 0.85 v, ss_cold} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPinn L=0.35 W=40 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} -20 800 0 1 {name=l18 lab=p1db}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=botn}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MNrpp L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l21 lab=vrefp}
C {devices/lab_pin.sym} -20 960 0 1 {name=l22 lab=on1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l23 lab=botp}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24 lab=vss}
T {vrefp switch: pfet passes 1.3 v, 60 ohm to match the vrefn switch} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPrpp L=0.35 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l25 lab=vrefp}
C {devices/lab_pin.sym} -20 1120 0 1 {name=l26 lab=on1b}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l27 lab=botp}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MNrpn L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l29 lab=vrefn}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l30 lab=on0}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l31 lab=botp}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l32 lab=vss}
T {vrefn switch: nfet passes 0.5 v, 70 ohm} 60 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MPrpn L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l33 lab=vrefn}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l34 lab=on0b}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l35 lab=botp}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MNrnp L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l37 lab=vrefp}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l38 lab=on0}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l39 lab=botn}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l40 lab=vss}
T {vrefp switch: pfet passes 1.3 v, 60 ohm to match the vrefn switch} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MPrnp L=0.35 W=100 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l41 lab=vrefp}
C {devices/lab_pin.sym} -20 1760 0 1 {name=l42 lab=on0b}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l43 lab=botn}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1920 0 0 {name=MNrnn L=0.15 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l45 lab=vrefn}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l46 lab=on1}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l47 lab=botn}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l48 lab=vss}
T {vrefn switch: nfet passes 0.5 v, 70 ohm} 60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MPrnn L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l49 lab=vrefn}
C {devices/lab_pin.sym} -20 2080 0 1 {name=l50 lab=on1b}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l51 lab=botn}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=MNdb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l53 lab=db}
C {devices/lab_pin.sym} -20 2240 0 1 {name=l54 lab=d}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l56 lab=vss}
T {decision complement, light load on the latch} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MPdb L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l57 lab=db}
C {devices/lab_pin.sym} -20 2400 0 1 {name=l58 lab=d}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MNAon1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l61 lab=on1}
C {devices/lab_pin.sym} 480 0 0 1 {name=l62 lab=db}
C {devices/lab_pin.sym} 520 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l64 lab=vss}
T {nfet drive: 24 um of gate} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 160 0 0 {name=MNBon1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l65 lab=on1}
C {devices/lab_pin.sym} 480 160 0 1 {name=l66 lab=p2db}
C {devices/lab_pin.sym} 520 190 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 520 160 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 320 0 0 {name=MPAon1 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 350 0 0 {name=l69 lab=on1}
C {devices/lab_pin.sym} 480 320 0 1 {name=l70 lab=db}
C {devices/lab_pin.sym} 520 290 0 0 {name=l71 lab=xon1}
C {devices/lab_pin.sym} 520 320 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 480 0 0 {name=MPBon1 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 510 0 0 {name=l73 lab=xon1}
C {devices/lab_pin.sym} 480 480 0 1 {name=l74 lab=p2db}
C {devices/lab_pin.sym} 520 450 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 520 480 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 640 0 0 {name=MNAon1b L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 610 0 0 {name=l77 lab=on1b}
C {devices/lab_pin.sym} 480 640 0 1 {name=l78 lab=d}
C {devices/lab_pin.sym} 520 670 0 0 {name=l79 lab=xon1b}
C {devices/lab_pin.sym} 520 640 0 0 {name=l80 lab=vss}
T {pfet drive: 108 um of gate} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MNBon1b L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l81 lab=xon1b}
C {devices/lab_pin.sym} 480 800 0 1 {name=l82 lab=p2d}
C {devices/lab_pin.sym} 520 830 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 960 0 0 {name=MPAon1b L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 990 0 0 {name=l85 lab=on1b}
C {devices/lab_pin.sym} 480 960 0 1 {name=l86 lab=d}
C {devices/lab_pin.sym} 520 930 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 520 960 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1120 0 0 {name=MPBon1b L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1150 0 0 {name=l89 lab=on1b}
C {devices/lab_pin.sym} 480 1120 0 1 {name=l90 lab=p2d}
C {devices/lab_pin.sym} 520 1090 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1280 0 0 {name=MNAon0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1250 0 0 {name=l93 lab=on0}
C {devices/lab_pin.sym} 480 1280 0 1 {name=l94 lab=d}
C {devices/lab_pin.sym} 520 1310 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l96 lab=vss}
T {nfet drive: 24 um of gate} 560 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1440 0 0 {name=MNBon0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l97 lab=on0}
C {devices/lab_pin.sym} 480 1440 0 1 {name=l98 lab=p2db}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 520 1440 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1600 0 0 {name=MPAon0 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l101 lab=on0}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l102 lab=d}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l103 lab=xon0}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1760 0 0 {name=MPBon0 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l105 lab=xon0}
C {devices/lab_pin.sym} 480 1760 0 1 {name=l106 lab=p2db}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 520 1760 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1920 0 0 {name=MNAon0b L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l109 lab=on0b}
C {devices/lab_pin.sym} 480 1920 0 1 {name=l110 lab=db}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l111 lab=xon0b}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l112 lab=vss}
T {pfet drive: 108 um of gate} 560 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2080 0 0 {name=MNBon0b L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l113 lab=xon0b}
C {devices/lab_pin.sym} 480 2080 0 1 {name=l114 lab=p2d}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2240 0 0 {name=MPAon0b L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l117 lab=on0b}
C {devices/lab_pin.sym} 480 2240 0 1 {name=l118 lab=db}
C {devices/lab_pin.sym} 520 2210 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 520 2240 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2400 0 0 {name=MPBon0b L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 2430 0 0 {name=l121 lab=on0b}
C {devices/lab_pin.sym} 480 2400 0 1 {name=l122 lab=p2d}
C {devices/lab_pin.sym} 520 2370 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l124 lab=vdd}
C {devices/capa.sym} 1000 0 0 0 {name=Cwtp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l125 lab=top_p}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l126 lab=vss}
T {wire estimate} 1040 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 160 0 0 {name=Cwtn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l127 lab=top_n}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l128 lab=vss}
T {wire estimate} 1040 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 320 0 0 {name=Cwbp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l129 lab=botp}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l130 lab=vss}
T {wire estimate} 1040 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 480 0 0 {name=Cwbn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l131 lab=botn}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l132 lab=vss}
T {wire estimate} 1040 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 640 0 0 {name=Cwon1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l133 lab=on1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l134 lab=vss}
T {wire estimate} 1040 620 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 800 0 0 {name=Cwon1b m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l135 lab=on1b}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l136 lab=vss}
T {wire estimate} 1040 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 960 0 0 {name=Cwon0 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l137 lab=on0}
C {devices/lab_pin.sym} 1000 990 0 0 {name=l138 lab=vss}
T {wire estimate} 1040 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1120 0 0 {name=Cwon0b m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1090 0 0 {name=l139 lab=on0b}
C {devices/lab_pin.sym} 1000 1150 0 0 {name=l140 lab=vss}
T {wire estimate} 1040 1100 0 0 0.2 0.2 {}
