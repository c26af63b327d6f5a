* two leaves in series
.subckt stress_top a y vdd vss
x1 a mid vdd vss stress_leaf
x2 mid y vdd vss
+ stress_leaf
cy y vss 10f $ wire load estimate
.ends
