* pump as the regulator and the filter see it, from the pump bench (python3 -m mica.pump) on the
* extracted pump, settled to its periodic steady state
* the supply names the corner: 1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot
* input resistance is vreg over the mean input current, input capacitance the charge of one
* pumping edge over vreg, output resistance the drop of the settled vpump from no load to 100 nA
* ss_cold at code 63 keeps the earlier fixed-count figures of the schematic, because the
* extracted pump does not settle there
.param pump_rin0_ss=320k pump_rin63_ss=334k pump_cin0_ss=1.50p pump_cin63_ss=1.56p
.param pump_rin0_tt=300k pump_rin63_tt=327k pump_cin0_tt=1.64p pump_cin63_tt=1.49p
.param pump_rin0_ff=272k pump_rin63_ff=306k pump_cin0_ff=1.80p pump_cin63_ff=1.59p
.param pump_req0_tt=1.37meg pump_req63_tt=2.92meg pump_req0_ff=1.52meg
.param pump_rin0={vdd < 1.14 ? pump_rin0_ss : (vdd > 1.26 ? pump_rin0_ff : pump_rin0_tt)}
.param pump_rin63={vdd < 1.14 ? pump_rin63_ss : (vdd > 1.26 ? pump_rin63_ff : pump_rin63_tt)}
.param pump_cin0={vdd < 1.14 ? pump_cin0_ss : (vdd > 1.26 ? pump_cin0_ff : pump_cin0_tt)}
.param pump_cin63={vdd < 1.14 ? pump_cin63_ss : (vdd > 1.26 ? pump_cin63_ff : pump_cin63_tt)}
* parasitic ratio of the settled pump, 13 vreg/(vpump - vreg) - 1, by code: the first guess of
* the pump's steady-state search and the pre-charge of the fixed-count and long runs
.param pump_alpha0_ss=0.0139 pump_alpha63_ss=0.0191
.param pump_alpha0_tt=0.0177 pump_alpha63_tt=0.0143
.param pump_alpha0_ff=0.0226 pump_alpha63_ff=0.0179
.param pump_alpha0={vdd < 1.14 ? pump_alpha0_ss : (vdd > 1.26 ? pump_alpha0_ff : pump_alpha0_tt)}
.param pump_alpha63={vdd < 1.14 ? pump_alpha63_ss : (vdd > 1.26 ? pump_alpha63_ff : pump_alpha63_tt)}
