.subckt cresmo_core inp inn vrefp vrefn vcm ibias clk cal
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ d0 d1 d2 d3 vdd vss

* clock and bias
xclk clk lat p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clkgen
xbias ibias vbn vbnc vbp vbpc vdd vss bias

* loop filter
xint1 inp inn x1p x1n d0 d1 d2 d3 vrefp vrefn vcm p1 p1b p1d p1db p2 p2b p2d p2db cal
+ vbn vbnc vbp vbpc vdd vss integrator1
xint2 x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db cal
+ vbn vbnc vbp vbpc vdd vss integrator2

* feed-forward sum and quantizer
xadd inp inn x1p x1n x2p x2n qp qn vcm p1 p1b p2d p2db cal vdd vss adder
xquant qp qn vrefp vrefn vcm lat cal
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ d0 d1 d2 d3 vdd vss quantizer

* reference decoupling
xdec vrefp vrefn vcm vss decoupling
.ends
