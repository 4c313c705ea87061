open-loop gain of ota1 and ota2 and the input-referred noise of ota1

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vcm_src vcm_ideal 0 0.9
rcm vcm_ideal vcm 20
ccm vcm 0 10p

* one amplifier with its own bias, phi2 high, dc feedback through inductors to a differential
* output of target; the ac input reaches each side through 1 f
.subckt openloop1 outp outn inp inn acp acn vcm vdd target=0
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
cloadp outp 0 1p
cloadn outn 0 1p
.ends

.subckt openloop2 outp outn inp inn acp acn vcm vdd target=0
xb ib vbn vbnc vbp vbpc vdd 0 bias
iref vdd ib 20u
xa inp inn outp outn cm cm vcm vbn vbnc vbp vbpc 0 vdd vdd 0 vdd 0 ota2
bcm cmdc 0 v = min(max(v(vbn) + 20*((v(outp) + v(outn))/2 - v(vcm)), 0), {vdd})
lcm cmdc cm 1e9
bdp dcp 0 v = v(vcm) + 5*({target} - v(outp) + v(outn))
bdn dcn 0 v = v(vcm) - 5*({target} - v(outp) + v(outn))
lp dcp inp 1e9
ln dcn inn 1e9
cp acp inp 1
cn acn inn 1
cloadp outp 0 0.5p
cloadn outn 0 0.5p
.ends

* differential ac drive of the gain instances
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5

x1z a1zp a1zn a1zip a1zin acp acn vcm vdd openloop1 target=0
x1h a1hp a1hn a1hip a1hin acp acn vcm vdd openloop1 target=0.4
x1l a1lp a1ln a1lip a1lin acp acn vcm vdd openloop1 target=-0.4
x2z a2zp a2zn a2zip a2zin acp acn vcm vdd openloop2 target=0
x2h a2hp a2hn a2hip a2hin acp acn vcm vdd openloop2 target=0.4
x2l a2lp a2ln a2lip a2lin acp acn vcm vdd openloop2 target=-0.4

* noise instance: its input is referred to vnoise alone, which is the whole differential input
vnoise noisep 0 dc 0 ac 1
vquiet noisen 0 dc 0
xn anp ann anip anin noisep noisen vcm vdd openloop1 target=0

.nodeset v(a1zp)=0.9 v(a1zn)=0.9 v(a1hp)=1.1 v(a1hn)=0.7 v(a1lp)=0.7 v(a1ln)=1.1
.nodeset v(a2zp)=0.9 v(a2zn)=0.9 v(a2hp)=1.1 v(a2hn)=0.7 v(a2lp)=0.7 v(a2ln)=1.1
.nodeset v(anp)=0.9 v(ann)=0.9

* klu gives wrong results in .noise
.option sparse rshunt=1e12

.control
set num_threads=1
op
let swing1 = v(a1hp) - v(a1hn) - v(a1lp) + v(a1ln)
let swing2 = v(a2hp) - v(a2hn) - v(a2lp) + v(a2ln)
print swing1 swing2

ac lin 1 10 10
foreach ota 1 2
  let ota{$ota}_gain_db = db((v(a{$ota}zp) - v(a{$ota}zn))/(v(a{$ota}zip) - v(a{$ota}zin)))
  let gain_high = db((v(a{$ota}hp) - v(a{$ota}hn))/(v(a{$ota}hip) - v(a{$ota}hin)))
  let gain_low = db((v(a{$ota}lp) - v(a{$ota}ln))/(v(a{$ota}lip) - v(a{$ota}lin)))
  let ota{$ota}_gain_swing_db = gain_high
  if gain_low < gain_high
    let ota{$ota}_gain_swing_db = gain_low
  end
  print ota{$ota}_gain_db ota{$ota}_gain_swing_db
end

noise v(anp,ann) vnoise dec 50 600 210k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ inoise_spectrum
setplot noise2
print inoise_total
.endc

.end
