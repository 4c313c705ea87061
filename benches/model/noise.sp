first integrator held in phi2, noise across the dac units over the whole band

.include @HEADER@
.include @NETLIST@
.include @PROBE@

* ideal references, so that their noise stays out as in the model
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
iref vdd ibias 20u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* phi2 and phi2d high, dac level 0, inputs on the open sampling switches
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vcal cal 0 0
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 0
vd3 d3 0 0
vinp inp 0 dc 0.9 ac 1
vinn inn 0 0.9

xint sump sumn topp topn cmfb inp inn x1p x1n d0 d1 d2 d3 vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal
+ vbn vbnc vbp vbpc vdd 0 integrator1_probe

* junctions of the open switches of integrator2 and the adder on x1
cx1p x1p 0 40f
cx1n x1n 0 40f

* dc alone through the inductors: the outputs to their summing nodes, the common mode to cmfb;
* the inductors and sources add no noise, and they are open above a few hertz
lfp x1p sump 1e9
lfn x1n sumn 1e9
bcm cmdc 0 v = min(max(v(vbn) + 20*((v(x1p) + v(x1n))/2 - v(vcm)), 0), {vdd})
lcm cmdc cmfb 1e9

* the charge that phi2 leaves on the units is set by the voltage across them
bunits units 0 v = v(topp) - v(topn) - (v(xint.xdac0.botp) - v(xint.xdac0.botn) + v(xint.xdac1.botp)
+ - v(xint.xdac1.botn) + v(xint.xdac2.botp) - v(xint.xdac2.botn) + v(xint.xdac3.botp) - v(xint.xdac3.botn))/4

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(sump)=0.9 v(sumn)=0.9 v(cmfb)=0.75

* klu gives wrong results in .noise
.option sparse rshunt=1e12

.control
set num_threads=1
op
let x1_common = (v(x1p) + v(x1n))/2
let sum_common = (v(sump) + v(sumn))/2
print x1_common sum_common
noise v(units) vinp dec 20 600 25g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ onoise_spectrum
setplot noise2
print onoise_total
.endc

.end
