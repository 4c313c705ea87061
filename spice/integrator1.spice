.subckt integrator1 inp inn x1p x1n d0 d1 d2 d3 vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal
+ vbn vbnc vbp vbpc vdd vss

* feedback dac and input sampling, cs1 = 4 x 1 pf each side
xdac0 topp topn inp inn d0 p1d p1db p2d p2db vrefp vrefn vdd vss dac_unit
xdac1 topp topn inp inn d1 p1d p1db p2d p2db vrefp vrefn vdd vss dac_unit
xdac2 topp topn inp inn d2 p1d p1db p2d p2db vrefp vrefn vdd vss dac_unit
xdac3 topp topn inp inn d3 p1d p1db p2d p2db vrefp vrefn vdd vss dac_unit

* top plates: vcm in phi1, summing nodes in phi2
* 40/80 um gates: each top plate carries four 1 pf units, and vcm is the weakest level at ss_cold
* the phi2 gates are 160/320 um: a 40/80 um gate is 290 ohm at 0.9 v at ss_cold, 1.2 ns with cs1 in series,
* and 120/240 um settled 0.3 ns slower there
xtop_p1pn topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xtop_p1pp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtop_p1nn topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xtop_p1np topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtop_p2pn topp p2 sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xtop_p2pp topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
xtop_p2nn topn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xtop_p2np topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14

* ci1, eight 1 pf units each side, top plates on the summing nodes
xci0p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci1p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci2p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci3p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci4p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci5p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci6p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci7p sump x1p sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci0n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci1n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci2n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci3n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci4n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci5n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci6n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xci7n sumn x1n sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* reset across ci1 while cal is high, sized to clear the dac charge within one phi2
* 32/64 um: at ss_cold the outputs sit near 1.0 v in reset, where the nfet half is off
xreset_pn sump cal x1p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xreset_pp sump calb x1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xreset_nn sumn cal x1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xreset_np sumn calb x1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xcal_invn calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_invp calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmfb sense node and control gate joined here, split only for the loop probe
xota sumn sump x1p x1n cmfb cmfb vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss ota1

* wire estimate
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_topp topp vss 20f
cw_topn topn vss 20f
cw_x1p x1p vss 30f
cw_x1n x1n vss 30f
.ends
