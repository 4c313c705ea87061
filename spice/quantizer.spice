.subckt quantizer qp qn vrefp vrefn vcm lat cal
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ d0 d1 d2 d3 vdd vss

xladder vrefp vrefn tp3 tp1 tn1 tn3 vss ladder

* thresholds -3/4, -1/4, +1/4, +3/4 of the step
xcomp0 qp qn tn3 tp3 vcm lat cal trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 d0 vdd vss comparator
xcomp1 qp qn tn1 tp1 vcm lat cal trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 d1 vdd vss comparator
xcomp2 qp qn tp1 tn1 vcm lat cal trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 d2 vdd vss comparator
xcomp3 qp qn tp3 tn3 vcm lat cal trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 d3 vdd vss comparator

.ends quantizer
