* pump input as the regulator sees it, measured by the pump bench at each corner
* the supply names the corner: 1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot
* first-cut figures (ff_hot at both codes) until the pump bench has run at every corner
.param pump_rin0_ss=439k pump_rin63_ss=497k pump_cin0_ss=20p pump_cin63_ss=20p
.param pump_rin0_tt=439k pump_rin63_tt=497k pump_cin0_tt=20p pump_cin63_tt=20p
.param pump_rin0_ff=439k pump_rin63_ff=497k pump_cin0_ff=20p pump_cin63_ff=20p
.param pump_rin0={vdd < 1.14 ? pump_rin0_ss : (vdd > 1.26 ? pump_rin0_ff : pump_rin0_tt)}
.param pump_rin63={vdd < 1.14 ? pump_rin63_ss : (vdd > 1.26 ? pump_rin63_ff : pump_rin63_tt)}
.param pump_cin0={vdd < 1.14 ? pump_cin0_ss : (vdd > 1.26 ? pump_cin0_ff : pump_cin0_tt)}
.param pump_cin63={vdd < 1.14 ? pump_cin63_ss : (vdd > 1.26 ? pump_cin63_ff : pump_cin63_tt)}
* effective parasitic ratio of the no-load staircase, 13 vreg/(vpump - vreg) - 1, by code
.param pump_alpha0_ss=-0.0658 pump_alpha63_ss=0.0205
.param pump_alpha0_tt=-0.0371 pump_alpha63_tt=0.0020
.param pump_alpha0_ff=-0.0309 pump_alpha63_ff=0.0037
.param pump_alpha0={vdd < 1.14 ? pump_alpha0_ss : (vdd > 1.26 ? pump_alpha0_ff : pump_alpha0_tt)}
.param pump_alpha63={vdd < 1.14 ? pump_alpha63_ss : (vdd > 1.26 ? pump_alpha63_ff : pump_alpha63_tt)}
