ota1 loop margins in the integrating and holding networks

.param vdm=1 idm=0 vcc=1 icc=0

vdd vdd 0 {vdd}
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 20
vrefp_src vrefp_ideal 0 1.3
vrefn_src vrefn_ideal 0 0.5
rrefp vrefp_ideal vrefp 20
rrefn vrefn_ideal vrefn 20
cref vrefp vrefn 20p
ccm vcm 0 10p

* top-plate gates of integrator1 and the sampling gates of integrator2
.subckt top_on a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends
.subckt top_off a b vdd vss
xn a vss b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xp a vdd b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends
.subckt sum_on a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
.ends
.subckt sum_off a b vdd vss
xn a vss b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=160 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xp a vdd b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14
.ends
.subckt small_on a b vdd vss
xn a vdd b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp a vss b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends

* phi2: ci1 from each output to the opposite input, four dac units on the input through the top-plate gates
.subckt integrating outp outn inp inn vcm vrefp vrefn vdd vss
xcip inn outp sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
xcin inp outn sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
xtp inn topp vdd vss sum_on
xtn inp topn vdd vss sum_on
xoffp topp vcm vdd vss top_off
xoffn topn vcm vdd vss top_off
xdac0 topp topn vcm vcm vdd 0 vdd vdd 0 vrefp vrefn vdd vss dac_unit
xdac1 topp topn vcm vcm vdd 0 vdd vdd 0 vrefp vrefn vdd vss dac_unit
xdac2 topp topn vcm vcm 0 0 vdd vdd 0 vrefp vrefn vdd vss dac_unit
xdac3 topp topn vcm vcm 0 0 vdd vdd 0 vrefp vrefn vdd vss dac_unit
cwp topp 0 20f
cwn topn 0 20f
cwip inn 0 30f
cwin inp 0 30f
cwop outp 0 30f
cwon outn 0 30f
.ends

* phi1: ci1 alone on the input, cs2 and the adder on the outputs
.subckt holding outp outn inp inn vcm vrefp vrefn vdd vss
xcip inn outp sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
xcin inp outn sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
xtp inn topp vdd vss sum_off
xtn inp topn vdd vss sum_off
xtvp topp vcm vdd vss top_on
xtvn topn vcm vdd vss top_on
xs2p outp s2p vdd vss small_on
xs2n outn s2n vdd vss small_on
xcs2p s2t s2p sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xcs2n s2t s2n sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1
xs2t s2t vcm vdd vss small_on
xadd vcm vcm outp outn vcm vcm qp qn vcm vdd 0 0 vdd 0 vdd vss adder
cqp qp 0 100f
cqn qn 0 100f
rqp qp vcm 1g
rqn qn vcm 1g
cwip inn 0 30f
cwin inp 0 30f
cwop outp 0 30f
cwon outn 0 30f
.ends

* one ota with both loop probes: differential at the outputs, common mode between cmfb and cmgate
.subckt probed obp obn inp inn p1 p1b p2 p2b vcm ibias vdd vss
xbias ibias vbn vbnc vbp vbpc vdd vss bias
xota inp inn oap oan cmf cmg vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss ota1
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

* integrating network, phi2 high
xpi obpi obni inpi inni 0 vdd vdd 0 vcm ib1 vdd 0 probed
xni obpi obni inpi inni vcm vrefp vrefn vdd 0 integrating

* holding network, phi1 high
xph obph obnh inph innh vdd 0 0 vdd vcm ib2 vdd 0 probed
xnh obph obnh inph innh vcm vrefp vrefn vdd 0 holding

* transconductance with the outputs held at vcm
xbg ib3 vbng vbncg vbpg vbpcg vdd 0 bias
xg ginp ginn gop gon vbng vbng vcm vbng vbncg vbpg vbpcg vdd 0 0 vdd vdd 0 ota1
vgop gop vcm 0
vgon gon vcm 0
vgip ginp vcm dc 0 ac 0.5
vgin ginn vcm dc 0 ac -0.5

* open-loop gain at a differential output of 0 and +-0.4 v, dc feedback through inductors
.subckt openloop outp outn inp inn vcm vdd target=0
xb ib vbn vbnc vbp vbpc vdd 0 bias
iref vdd ib 20u
xa inp inn outp outn cm cm vcm vbn vbnc vbp vbpc 0 vdd vdd 0 vdd 0 ota1
bcm cmdc 0 v = min(max(v(vbn) + 20*((v(outp) + v(outn))/2 - v(vcm)), 0), {vdd})
lcm cmdc cm 1e9
bdp dcp 0 v = v(vcm) + 5*({target} - v(outp) + v(outn))
bdn dcn 0 v = v(vcm) - 5*({target} - v(outp) + v(outn))
lp dcp inp 1e9
ln dcn inn 1e9
cp acp inp 1
cn acn inn 1
vp acp 0 dc 0 ac 0.5
vn acn 0 dc 0 ac -0.5
cloadp outp 0 1p
cloadn outn 0 1p
.ends
xa0 a0p a0n a0ip a0in vcm vdd openloop target=0
xah ahp ahn ahip ahin vcm vdd openloop target=0.4
xal alp aln alip alin vcm vdd openloop target=-0.4

* the probes' dc loops converge only from a start near the working point
.nodeset v(obpi)=0.9 v(obni)=0.9 v(inpi)=0.9 v(inni)=0.9 v(xpi.cmg)=0.75 v(xpi.cmf)=0.75
.nodeset v(obph)=0.9 v(obnh)=0.9 v(inph)=0.9 v(innh)=0.9 v(xph.cmg)=0.75 v(xph.cmf)=0.75
.nodeset v(a0p)=0.9 v(a0n)=0.9 v(ahp)=1.1 v(ahn)=0.7 v(alp)=0.7 v(aln)=1.1

.option rshunt=1e12

.control
set num_threads=1
save v(xpi.xota.tail) v(obpi) v(obni) v(xpi.oap) v(xpi.oan) v(xpi.cmf) v(xpi.cmg)
+ i(v.xpi.vdp) i(v.xpi.vdn) i(v.xpi.vcp)
+ v(obph) v(obnh) v(xph.oap) v(xph.oan) v(xph.cmf) v(xph.cmg)
+ i(v.xph.vdp) i(v.xph.vdn) i(v.xph.vcp)
+ i(vgop) i(vgon) a0p a0n a0ip a0in ahp ahn ahip ahin alp aln alip alin
+ @m.xpi.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat]

op
let tail_margin = (v(xpi.xota.tail) - @m.xpi.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat])*1000
echo tail_vds_margin_mv = $&tail_margin

* open-loop gain and transconductance
ac lin 1 10 10
let gain_db = db((v(a0p) - v(a0n))/(v(a0ip) - v(a0in)))
let gain_high_db = db((v(ahp) - v(ahn))/(v(ahip) - v(ahin)))
let gain_low_db = db((v(alp) - v(aln))/(v(alip) - v(alin)))
let gain_swing_db = gain_high_db
if gain_low_db < gain_swing_db
  let gain_swing_db = gain_low_db
end
echo gain_db = $&gain_db
echo gain_swing_db = $&gain_swing_db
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
