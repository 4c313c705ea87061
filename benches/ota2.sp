ota2 loop margins in the integrating and holding networks

.param vdm=1 idm=0 vcc=1 icc=0

vdd vdd 0 {vdd}
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 20

* integrator2 switches held on or off, as the phase leaves them
.subckt switch_on a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
.subckt switch_off a b vdd vss
xn a vss b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp a vdd b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

* adder sampling gate of x2, as drawn in the adder
.subckt gate_on a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends

* phi2: ci2 from each output to the opposite input, cs2 on the input through the top-plate gate
.subckt integrating outp outn inp inn vcm vdd vss
xci1p inn outp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci2p inn outp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci1n inp outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci2n inp outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xtp inn topp vdd vss switch_on
xtn inp topn vdd vss switch_on
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xbp botp vcm vdd vss switch_on
xbn botn vcm vdd vss switch_on
xoffp topp vcm vdd vss switch_off
xoffn topn vcm vdd vss switch_off
cwp topp 0 5f
cwn topn 0 5f
cwop outp 0 40f
cwon outn 0 40f
.ends

* phi1: ci2 alone on the input, the adder's ca2 on the outputs
.subckt holding outp outn inp inn vcm vdd vss
xci1p inn outp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci2p inn outp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci1n inp outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xci2n inp outn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xtp inn topp vdd vss switch_off
xtn inp topn vdd vss switch_off
xtvp topp vcm vdd vss switch_on
xtvn topn vcm vdd vss switch_on
xsap outp sap vdd vss gate_on
xsan outn san vdd vss gate_on
xcap qp sap sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7 MF=1 m=1
xcan qn san sky130_fd_pr__cap_mim_m3_1 W=16.7 L=16.7 MF=1 m=1
cqp qp vcm 0.85p
cqn qn vcm 0.85p
rqp qp vcm 1g
rqn qn vcm 1g
cwip inn 0 10f
cwin inp 0 10f
cwop outp 0 40f
cwon outn 0 40f
.ends

* one ota with both loop probes: differential at the outputs, common mode between cmfb and cmgate
.subckt probed obp obn inp inn p1 p1b p2 p2b vcm ibias vdd vss
xbias ibias vbn vbnc vbp vbpc vdd vss bias
xota inp inn oap oan cmf cmg vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss ota2
vdp obp oap dc 0 ac {vdm}
vdn obn oan dc 0 ac {-vdm}
idp 0 obp dc 0 ac {idm}
idn 0 obn dc 0 ac {-idm}
vcp cmg cmf dc 0 ac {vcc}
icp 0 cmg dc 0 ac {icc}
* dc alone sets the common mode and the input level: the inductors are open above a few hertz
bdc cmdc 0 v = min(max(v(vbn) + 20*((v(obp) + v(obn))/2 - v(vcm)), 0), {vdd})
ldc cmdc cmg 1e9
lfp obp inn 1e9
lfn obn inp 1e9
.ends

iref1 vdd ib1 20u
iref2 vdd ib2 20u
iref3 vdd ib3 20u
iref4 vdd ib4 20u

* integrating network, phi2 high
xpi obpi obni inpi inni 0 vdd vdd 0 vcm ib1 vdd 0 probed
xni obpi obni inpi inni vcm vdd 0 integrating

* holding network, phi1 high
xph obph obnh inph innh vdd 0 0 vdd vcm ib2 vdd 0 probed
xnh obph obnh inph innh vcm vdd 0 holding

* transconductance with the outputs held at vcm
xbg ib3 vbng vbncg vbpg vbpcg vdd 0 bias
xg ginp ginn gop gon vbng vbng vcm vbng vbncg vbpg vbpcg vdd 0 0 vdd vdd 0 ota2
vgop gop vcm 0
vgon gon vcm 0
vgip ginp vcm dc 0 ac 0.5
vgin ginn vcm dc 0 ac -0.5

* open-loop gain, dc feedback through inductors
xba ib4 vbna vbnca vbpa vbpca vdd 0 bias
xa ainp ainn aop aon acm acm vcm vbna vbnca vbpa vbpca 0 vdd vdd 0 vdd 0 ota2
bacm acmdc 0 v = v(vbna) + 20*((v(aop) + v(aon))/2 - v(vcm))
lacm acmdc acm 1e9
lap aop ainn 1e9
lan aon ainp 1e9
cap afp ainp 1
can afn ainn 1
vap afp 0 dc 0 ac 0.5
van afn 0 dc 0 ac -0.5
cloadp aop 0 0.5p
cloadn aon 0 0.5p

* the probes' dc loops converge only from a start near the working point
.nodeset v(obpi)=0.9 v(obni)=0.9 v(inpi)=0.9 v(inni)=0.9 v(xpi.cmg)=0.75 v(xpi.cmf)=0.75
.nodeset v(obph)=0.9 v(obnh)=0.9 v(inph)=0.9 v(innh)=0.9 v(xph.cmg)=0.75 v(xph.cmf)=0.75
.nodeset v(aop)=0.9 v(aon)=0.9 v(acm)=0.75

.option rshunt=1e12

.control
set num_threads=1
save v(xpi.xota.tail) v(obpi) v(obni) v(xpi.oap) v(xpi.oan) v(xpi.cmf) v(xpi.cmg)
+ i(v.xpi.vdp) i(v.xpi.vdn) i(v.xpi.vcp)
+ v(obph) v(obnh) v(xph.oap) v(xph.oan) v(xph.cmf) v(xph.cmg)
+ i(v.xph.vdp) i(v.xph.vdn) i(v.xph.vcp)
+ i(vgop) i(vgon) v(aop) v(aon) v(ainp) v(ainn)
+ @m.xpi.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat]

op
let tail_margin = (v(xpi.xota.tail) - @m.xpi.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo tail_vds_margin_mv = $&tail_margin

* open-loop gain and transconductance
ac lin 1 10 10
let gain = (v(aop) - v(aon))/(v(ainp) - v(ainn))
let gain_db = db(gain)
echo gain_db = $&gain_db
let gm_ms = 1000*mag(i(vgop) - i(vgon))
echo gm_ms = $&gm_ms

* loop probes: voltage injection, then current injection
ac dec 40 1e4 1e10
alterparam vdm=0
alterparam vcc=0
alterparam idm=1
alterparam icc=1
reset
ac dec 40 1e4 1e10

let tv_di = -(ac2.v(xpi.oap) - ac2.v(xpi.oan))/(ac2.v(obpi) - ac2.v(obni))
let tv_dh = -(ac2.v(xph.oap) - ac2.v(xph.oan))/(ac2.v(obph) - ac2.v(obnh))
let tv_ci = -ac2.v(xpi.cmf)/ac2.v(xpi.cmg)
let tv_ch = -ac2.v(xph.cmf)/ac2.v(xph.cmg)
let ti_di = (i(v.xpi.vdp) - i(v.xpi.vdn))/(2 - i(v.xpi.vdp) + i(v.xpi.vdn))
let ti_dh = (i(v.xph.vdp) - i(v.xph.vdn))/(2 - i(v.xph.vdp) + i(v.xph.vdn))
let ti_ci = i(v.xpi.vcp)/(1 - i(v.xpi.vcp))
let ti_ch = i(v.xph.vcp)/(1 - i(v.xph.vcp))

foreach loop di dh ci ch
  let t_{$loop} = (tv_{$loop}*ti_{$loop} - 1)/(tv_{$loop} + ti_{$loop} + 2)
  let db_{$loop} = db(t_{$loop})
  let ph_{$loop} = 180/pi*cph(t_{$loop})
  meas ac fc_{$loop} when db_{$loop}=0 fall=1
  meas ac pc_{$loop} find ph_{$loop} at=fc_{$loop}
  let pm_{$loop} = 180 + pc_{$loop}
  let crossover_mhz = fc_{$loop}/1e6
  let margin = pm_{$loop}
  let start_phase = ph_{$loop}[0]
  echo loop $loop: crossover $&crossover_mhz MHz, margin $&margin deg, phase $&start_phase deg at 10 kHz
end

let dm_pm = pm_di
if pm_dh < dm_pm
  let dm_pm = pm_dh
end
let cm_pm = pm_ci
if pm_ch < cm_pm
  let cm_pm = pm_ch
end
echo dm_pm_deg = $&dm_pm
echo cm_pm_deg = $&cm_pm
.endc

.end
