v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=tp3}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=tp1}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=tn1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=tn3}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=n0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {unit: 2.85/2.3 about 395 ohm, 31 kohm string} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R2 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l4 lab=n1}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 lab=n2}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R3 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 lab=n3}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R4 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l10 lab=n3}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 lab=n4}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R5 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l13 lab=n4}
C {devices/lab_pin.sym} 480 30 0 0 {name=l14 lab=n5}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R6 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l16 lab=n5}
C {devices/lab_pin.sym} 600 30 0 0 {name=l17 lab=n6}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R7 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=n6}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 lab=n7}
C {devices/lab_pin.sym} 700 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R8 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l22 lab=n7}
C {devices/lab_pin.sym} 840 30 0 0 {name=l23 lab=n8}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R9 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l25 lab=n8}
C {devices/lab_pin.sym} 960 30 0 0 {name=l26 lab=n9}
C {devices/lab_pin.sym} 940 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R10 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l28 lab=n9}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l29 lab=n10}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R11 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l31 lab=n10}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l32 lab=n11}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R12 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l34 lab=n11}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l35 lab=n12}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R13 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l37 lab=n12}
C {devices/lab_pin.sym} 0 190 0 0 {name=l38 lab=n13}
C {devices/lab_pin.sym} -20 160 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 160 0 0 {name=R14 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 0 {name=l40 lab=n13}
C {devices/lab_pin.sym} 120 190 0 0 {name=l41 lab=n14}
C {devices/lab_pin.sym} 100 160 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 160 0 0 {name=R15 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l43 lab=n14}
C {devices/lab_pin.sym} 240 190 0 0 {name=l44 lab=n15}
C {devices/lab_pin.sym} 220 160 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 160 0 0 {name=R16 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 130 0 0 {name=l46 lab=n15}
C {devices/lab_pin.sym} 360 190 0 0 {name=l47 lab=n16}
C {devices/lab_pin.sym} 340 160 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 160 0 0 {name=R17 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 480 130 0 0 {name=l49 lab=n16}
C {devices/lab_pin.sym} 480 190 0 0 {name=l50 lab=n17}
C {devices/lab_pin.sym} 460 160 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 160 0 0 {name=R18 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 0 {name=l52 lab=n17}
C {devices/lab_pin.sym} 600 190 0 0 {name=l53 lab=n18}
C {devices/lab_pin.sym} 580 160 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 160 0 0 {name=R19 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l55 lab=n18}
C {devices/lab_pin.sym} 720 190 0 0 {name=l56 lab=n19}
C {devices/lab_pin.sym} 700 160 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 160 0 0 {name=R20 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l58 lab=n19}
C {devices/lab_pin.sym} 840 190 0 0 {name=l59 lab=n20}
C {devices/lab_pin.sym} 820 160 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 160 0 0 {name=R21 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 0 {name=l61 lab=n20}
C {devices/lab_pin.sym} 960 190 0 0 {name=l62 lab=n21}
C {devices/lab_pin.sym} 940 160 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 160 0 0 {name=R22 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 130 0 0 {name=l64 lab=n21}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l65 lab=n22}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 160 0 0 {name=R23 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l67 lab=n22}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l68 lab=n23}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 160 0 0 {name=R24 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l70 lab=n23}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l71 lab=n24}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R25 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l73 lab=n24}
C {devices/lab_pin.sym} 0 350 0 0 {name=l74 lab=n25}
C {devices/lab_pin.sym} -20 320 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 320 0 0 {name=R26 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 0 {name=l76 lab=n25}
C {devices/lab_pin.sym} 120 350 0 0 {name=l77 lab=n26}
C {devices/lab_pin.sym} 100 320 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 320 0 0 {name=R27 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 290 0 0 {name=l79 lab=n26}
C {devices/lab_pin.sym} 240 350 0 0 {name=l80 lab=n27}
C {devices/lab_pin.sym} 220 320 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 320 0 0 {name=R28 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 290 0 0 {name=l82 lab=n27}
C {devices/lab_pin.sym} 360 350 0 0 {name=l83 lab=n28}
C {devices/lab_pin.sym} 340 320 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 320 0 0 {name=R29 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 480 290 0 0 {name=l85 lab=n28}
C {devices/lab_pin.sym} 480 350 0 0 {name=l86 lab=n29}
C {devices/lab_pin.sym} 460 320 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 320 0 0 {name=R30 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l88 lab=n29}
C {devices/lab_pin.sym} 600 350 0 0 {name=l89 lab=n30}
C {devices/lab_pin.sym} 580 320 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 320 0 0 {name=R31 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 720 290 0 0 {name=l91 lab=n30}
C {devices/lab_pin.sym} 720 350 0 0 {name=l92 lab=n31}
C {devices/lab_pin.sym} 700 320 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 320 0 0 {name=R32 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 290 0 0 {name=l94 lab=n31}
C {devices/lab_pin.sym} 840 350 0 0 {name=l95 lab=n32}
C {devices/lab_pin.sym} 820 320 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 320 0 0 {name=R33 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 0 {name=l97 lab=n32}
C {devices/lab_pin.sym} 960 350 0 0 {name=l98 lab=n33}
C {devices/lab_pin.sym} 940 320 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 320 0 0 {name=R34 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 290 0 0 {name=l100 lab=n33}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l101 lab=n34}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 320 0 0 {name=R35 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l103 lab=n34}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l104 lab=tp3}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 320 0 0 {name=R36 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l106 lab=tp3}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l107 lab=n36}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R37 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l109 lab=n36}
C {devices/lab_pin.sym} 0 510 0 0 {name=l110 lab=tp1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 480 0 0 {name=R38 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 0 {name=l112 lab=tp1}
C {devices/lab_pin.sym} 120 510 0 0 {name=l113 lab=centre}
C {devices/lab_pin.sym} 100 480 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 480 0 0 {name=R39 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 0 {name=l115 lab=centre}
C {devices/lab_pin.sym} 240 510 0 0 {name=l116 lab=tn1}
C {devices/lab_pin.sym} 220 480 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 480 0 0 {name=R40 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 450 0 0 {name=l118 lab=tn1}
C {devices/lab_pin.sym} 360 510 0 0 {name=l119 lab=n40}
C {devices/lab_pin.sym} 340 480 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 480 0 0 {name=R41 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 480 450 0 0 {name=l121 lab=n40}
C {devices/lab_pin.sym} 480 510 0 0 {name=l122 lab=tn3}
C {devices/lab_pin.sym} 460 480 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 480 0 0 {name=R42 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 450 0 0 {name=l124 lab=tn3}
C {devices/lab_pin.sym} 600 510 0 0 {name=l125 lab=n42}
C {devices/lab_pin.sym} 580 480 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=R43 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l127 lab=n42}
C {devices/lab_pin.sym} 720 510 0 0 {name=l128 lab=n43}
C {devices/lab_pin.sym} 700 480 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 480 0 0 {name=R44 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 450 0 0 {name=l130 lab=n43}
C {devices/lab_pin.sym} 840 510 0 0 {name=l131 lab=n44}
C {devices/lab_pin.sym} 820 480 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 480 0 0 {name=R45 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 450 0 0 {name=l133 lab=n44}
C {devices/lab_pin.sym} 960 510 0 0 {name=l134 lab=n45}
C {devices/lab_pin.sym} 940 480 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 480 0 0 {name=R46 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l136 lab=n45}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l137 lab=n46}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 480 0 0 {name=R47 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l139 lab=n46}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l140 lab=n47}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 480 0 0 {name=R48 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l142 lab=n47}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l143 lab=n48}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R49 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 0 {name=l145 lab=n48}
C {devices/lab_pin.sym} 0 670 0 0 {name=l146 lab=n49}
C {devices/lab_pin.sym} -20 640 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 640 0 0 {name=R50 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 610 0 0 {name=l148 lab=n49}
C {devices/lab_pin.sym} 120 670 0 0 {name=l149 lab=n50}
C {devices/lab_pin.sym} 100 640 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 640 0 0 {name=R51 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 610 0 0 {name=l151 lab=n50}
C {devices/lab_pin.sym} 240 670 0 0 {name=l152 lab=n51}
C {devices/lab_pin.sym} 220 640 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 640 0 0 {name=R52 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 610 0 0 {name=l154 lab=n51}
C {devices/lab_pin.sym} 360 670 0 0 {name=l155 lab=n52}
C {devices/lab_pin.sym} 340 640 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 640 0 0 {name=R53 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 480 610 0 0 {name=l157 lab=n52}
C {devices/lab_pin.sym} 480 670 0 0 {name=l158 lab=n53}
C {devices/lab_pin.sym} 460 640 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 640 0 0 {name=R54 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 610 0 0 {name=l160 lab=n53}
C {devices/lab_pin.sym} 600 670 0 0 {name=l161 lab=n54}
C {devices/lab_pin.sym} 580 640 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 640 0 0 {name=R55 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 720 610 0 0 {name=l163 lab=n54}
C {devices/lab_pin.sym} 720 670 0 0 {name=l164 lab=n55}
C {devices/lab_pin.sym} 700 640 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 640 0 0 {name=R56 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 610 0 0 {name=l166 lab=n55}
C {devices/lab_pin.sym} 840 670 0 0 {name=l167 lab=n56}
C {devices/lab_pin.sym} 820 640 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 640 0 0 {name=R57 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 610 0 0 {name=l169 lab=n56}
C {devices/lab_pin.sym} 960 670 0 0 {name=l170 lab=n57}
C {devices/lab_pin.sym} 940 640 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 640 0 0 {name=R58 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 610 0 0 {name=l172 lab=n57}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l173 lab=n58}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 640 0 0 {name=R59 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l175 lab=n58}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l176 lab=n59}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 640 0 0 {name=R60 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 0 {name=l178 lab=n59}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l179 lab=n60}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R61 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l181 lab=n60}
C {devices/lab_pin.sym} 0 830 0 0 {name=l182 lab=n61}
C {devices/lab_pin.sym} -20 800 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 800 0 0 {name=R62 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 0 {name=l184 lab=n61}
C {devices/lab_pin.sym} 120 830 0 0 {name=l185 lab=n62}
C {devices/lab_pin.sym} 100 800 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 800 0 0 {name=R63 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 770 0 0 {name=l187 lab=n62}
C {devices/lab_pin.sym} 240 830 0 0 {name=l188 lab=n63}
C {devices/lab_pin.sym} 220 800 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 800 0 0 {name=R64 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 770 0 0 {name=l190 lab=n63}
C {devices/lab_pin.sym} 360 830 0 0 {name=l191 lab=n64}
C {devices/lab_pin.sym} 340 800 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 800 0 0 {name=R65 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 0 {name=l193 lab=n64}
C {devices/lab_pin.sym} 480 830 0 0 {name=l194 lab=n65}
C {devices/lab_pin.sym} 460 800 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R66 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l196 lab=n65}
C {devices/lab_pin.sym} 600 830 0 0 {name=l197 lab=n66}
C {devices/lab_pin.sym} 580 800 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 800 0 0 {name=R67 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l199 lab=n66}
C {devices/lab_pin.sym} 720 830 0 0 {name=l200 lab=n67}
C {devices/lab_pin.sym} 700 800 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 800 0 0 {name=R68 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 0 {name=l202 lab=n67}
C {devices/lab_pin.sym} 840 830 0 0 {name=l203 lab=n68}
C {devices/lab_pin.sym} 820 800 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 800 0 0 {name=R69 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 770 0 0 {name=l205 lab=n68}
C {devices/lab_pin.sym} 960 830 0 0 {name=l206 lab=n69}
C {devices/lab_pin.sym} 940 800 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 800 0 0 {name=R70 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l208 lab=n69}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l209 lab=n70}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=R71 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l211 lab=n70}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l212 lab=n71}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 800 0 0 {name=R72 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l214 lab=n71}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l215 lab=n72}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=R73 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 930 0 0 {name=l217 lab=n72}
C {devices/lab_pin.sym} 0 990 0 0 {name=l218 lab=n73}
C {devices/lab_pin.sym} -20 960 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 960 0 0 {name=R74 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 120 930 0 0 {name=l220 lab=n73}
C {devices/lab_pin.sym} 120 990 0 0 {name=l221 lab=n74}
C {devices/lab_pin.sym} 100 960 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 960 0 0 {name=R75 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 240 930 0 0 {name=l223 lab=n74}
C {devices/lab_pin.sym} 240 990 0 0 {name=l224 lab=n75}
C {devices/lab_pin.sym} 220 960 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 960 0 0 {name=R76 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 360 930 0 0 {name=l226 lab=n75}
C {devices/lab_pin.sym} 360 990 0 0 {name=l227 lab=n76}
C {devices/lab_pin.sym} 340 960 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 960 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 0 {name=l229 lab=tp3}
C {devices/lab_pin.sym} 480 990 0 0 {name=l230 lab=vss}
T {kickback: 1.9 pF against 7.7 kohm} 520 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 960 0 0 {name=C2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 930 0 0 {name=l231 lab=tp1}
C {devices/lab_pin.sym} 600 990 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 960 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 0 {name=l233 lab=tn1}
C {devices/lab_pin.sym} 720 990 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=C4 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 930 0 0 {name=l235 lab=tn3}
C {devices/lab_pin.sym} 840 990 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 960 0 0 {name=R77 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 960 930 0 0 {name=l245 lab=vrefp}
C {devices/lab_pin.sym} 960 990 0 0 {name=l246 lab=n0}
C {devices/lab_pin.sym} 940 960 0 0 {name=l247 lab=vss}
T {78 units, taps at +-1 and +-3 about the centre: the comparators load the adder more than planned, and 76 units left the taps 2.0 to 4.1 % off its scaling} 1000 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 960 0 0 {name=R78 W=2.85 L=2.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l248 lab=n76}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l249 lab=vrefn}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l250 lab=vss}
