v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbnc}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {reference diode: 20 ua at 5 ua/um} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
T {mirror 40 ua to the p diode: pulls vbp down a clock sooner at start-up} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M3 L=0.5 W=12.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 270 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l12 lab=vdd}
T {p diode: 12.5/0.5 at 40 ua, the ota sources at 3 ua/um} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l13 lab=vbpc}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l16 lab=vss}
T {mirror 20 ua for vbpc} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M5 L=0.35 W=6.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l17 lab=vbpc}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l19 lab=psrc}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l20 lab=vdd}
T {p cascode replica, 3 ua/um: 1.6 times the cascode density lowers vbpc} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R1 W=1 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l21 lab=ptri}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l22 lab=psrc}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l23 lab=vss}
T {22/1 um with m14: 0.24 to 0.29 v across the ota sources} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M6 L=0.5 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l24 lab=vbnc}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l27 lab=vdd}
T {mirror 20 ua for vbnc} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M7 L=0.5 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l28 lab=vbnc}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l30 lab=nsrc}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l31 lab=vss}
T {n cascode replica, 11 ua/um} 2840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R2 W=1 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l32 lab=nsrc}
C {devices/lab_pin.sym} 0 730 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 lab=vss}
T {about 0.3 v across the n sinks} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M12 L=0.5 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 380 700 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 420 670 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 420 700 0 0 {name=l38 lab=vdd}
T {mirror 20 ua for vbn} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 780 700 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 820 730 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l42 lab=vss}
T {n diode: keeps the pin off the ota lines} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M8 L=4 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l46 lab=vss}
T {decoupling, about 0.7 pf} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M9 L=4 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l48 lab=vbnc}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=M10 L=4 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l54 lab=vdd}
T {decoupling, about 0.7 pf} 2040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M11 L=4 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l56 lab=vbpc}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l58 lab=vdd}
C {devices/capa.sym} 2800 700 0 0 {name=Cw_vbn m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 670 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 2800 730 0 0 {name=l60 lab=vss}
T {wire estimate} 2840 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cw_vbnc m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l61 lab=vbnc}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l62 lab=vss}
T {wire estimate} 40 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1100 0 0 {name=Cw_vbp m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l64 lab=vdd}
T {wire estimate} 440 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1100 0 0 {name=Cw_vbpc m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l65 lab=vbpc}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l66 lab=vdd}
T {wire estimate} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=M14 L=0.5 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l67 lab=ptri}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l70 lab=vdd}
T {source copy in triode, 10/0.5: its drop follows the source vdsat over the corners} 1240 1140 0 0 0.2 0.2 {}
