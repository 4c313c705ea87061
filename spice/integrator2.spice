.subckt integrator2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db cal vbn vbnc vbp vbpc vdd vss

* cs2 = 0.25 pf each side, bottom plate samples x1 in phi1d, goes to vcm in phi2d
* 6/12 um gates: 1.9 kohm at 0.9 v at ss_cold, so two in series with cs2 settle to 0.2 % in 6 ns, where 2/4 um left 3 %
xcs2p topp botp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xcs2n topn botn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xbot_p1pn botp p1d x1p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbot_p1pp botp p1db x1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot_p1nn botn p1d x1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbot_p1np botn p1db x1n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot_p2pn botp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbot_p2pp botp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbot_p2nn botn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbot_p2np botn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop_p1pn topp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtop_p1pp topp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop_p1nn topn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtop_p1np topn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop_p2pn topp p2 sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtop_p2pp topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtop_p2nn topn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtop_p2np topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ci2 = two cs2 units each side, so k2 follows the unit ratio
xci0p sump x2p sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci1p sump x2p sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci0n sumn x2n sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci1n sumn x2n sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1

* reset across ci2 while cal is high
xreset_pn sump cal x2p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_pp sump calb x2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_nn sumn cal x2n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_np sumn calb x2n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_invn calb cal vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_invp calb cal vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xota sumn sump x2p x2n cmfb cmfb vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss ota2

* wire estimate
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_topp topp vss 5f
cw_topn topn vss 5f
cw_botp botp vss 5f
cw_botn botn vss 5f
cw_x2p x2p vss 20f
cw_x2n x2n vss 20f
.ends
