.subckt mica_core vdd vss clk vref en run byp bleed c0 c1 c2 c3 c4 c5 vbias

* regulated input
xbias vdd vss en ibias mica_bias
xreg vdd vss en bleed vref fb ibias vreg mica_regulator
xdiv vdd vss vreg c0 c1 c2 c3 c4 c5 fb mica_divider

* phases and pump
xphase vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift mica_phasegen
xpump vreg pv nv ae be ao bo vpump vss mica_pump

* output filter
xfilt vpump vbias abyp bbyp lift vss mica_filter

* estimated routing between blocks
cvreg vreg vss 0.3p $ estimate: vreg trunk to the pump and line drivers
cfb fb vss 20f $ estimate: tap line from the switch tree
.ends mica_core
