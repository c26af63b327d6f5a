* pump as the regulator and the filter see it, from the pump bench (python3 -m mica.pump) on the
* extracted pump with thick-oxide clamps, settled to its periodic steady state (signoff sim
* signoff/mica_pump.toml pump, every corner, both codes)
* the supply names the corner: 1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot
* input resistance is vreg over the mean input current, input capacitance the charge of one
* pumping edge over vreg, output resistance the drop of the settled vpump from no load to 100 nA
.param pump_rin0_ss=522k pump_rin63_ss=516k pump_cin0_ss=0.98p pump_cin63_ss=0.98p
.param pump_rin0_tt=520k pump_rin63_tt=520k pump_cin0_tt=0.98p pump_cin63_tt=0.97p
.param pump_rin0_ff=487k pump_rin63_ff=492k pump_cin0_ff=1.03p pump_cin63_ff=1.01p
.param pump_req0_ss=1.27meg pump_req63_ss=1.28meg pump_req0_tt=1.39meg pump_req63_tt=1.37meg
.param pump_req0_ff=1.53meg pump_req63_ff=1.54meg
.param pump_rin0={vdd < 1.14 ? pump_rin0_ss : (vdd > 1.26 ? pump_rin0_ff : pump_rin0_tt)}
.param pump_rin63={vdd < 1.14 ? pump_rin63_ss : (vdd > 1.26 ? pump_rin63_ff : pump_rin63_tt)}
.param pump_cin0={vdd < 1.14 ? pump_cin0_ss : (vdd > 1.26 ? pump_cin0_ff : pump_cin0_tt)}
.param pump_cin63={vdd < 1.14 ? pump_cin63_ss : (vdd > 1.26 ? pump_cin63_ff : pump_cin63_tt)}
* parasitic ratio of the settled pump, 13 vreg/(vpump - vreg) - 1, by code: the first guess of
* the pump's steady-state search and the pre-charge of the fixed-count and long runs
.param pump_alpha0_ss=0.0065 pump_alpha63_ss=0.0066
.param pump_alpha0_tt=0.0073 pump_alpha63_tt=0.0074
.param pump_alpha0_ff=0.0089 pump_alpha63_ff=0.0091
.param pump_alpha0={vdd < 1.14 ? pump_alpha0_ss : (vdd > 1.26 ? pump_alpha0_ff : pump_alpha0_tt)}
.param pump_alpha63={vdd < 1.14 ? pump_alpha63_ss : (vdd > 1.26 ? pump_alpha63_ff : pump_alpha63_tt)}
