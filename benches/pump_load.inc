* pump input as the regulator sees it, measured by the pump bench at each corner
* the supply names the corner: 1.08 V ss_cold, 1.2 V tt, 1.32 V ff_hot
* input resistance is vreg over the mean input current, input capacitance the charge of one
* pumping edge over vreg (bench pump, 60 periods, drift at most 0.11% in the last 20)
.param pump_rin0_ss=294k pump_rin63_ss=334k pump_cin0_ss=1.69p pump_cin63_ss=1.56p
.param pump_rin0_tt=336k pump_rin63_tt=342k pump_cin0_tt=1.63p pump_cin63_tt=1.63p
.param pump_rin0_ff=301k pump_rin63_ff=323k pump_cin0_ff=1.76p pump_cin63_ff=1.64p
.param pump_rin0={vdd < 1.14 ? pump_rin0_ss : (vdd > 1.26 ? pump_rin0_ff : pump_rin0_tt)}
.param pump_rin63={vdd < 1.14 ? pump_rin63_ss : (vdd > 1.26 ? pump_rin63_ff : pump_rin63_tt)}
.param pump_cin0={vdd < 1.14 ? pump_cin0_ss : (vdd > 1.26 ? pump_cin0_ff : pump_cin0_tt)}
.param pump_cin63={vdd < 1.14 ? pump_cin63_ss : (vdd > 1.26 ? pump_cin63_ff : pump_cin63_tt)}
* parasitic ratio of the settled whole macro, 13 vreg/(vpump - vreg) - 1, by code, for the pre-charge
* staircase (settle bench from its operating point, 200 periods)
.param pump_alpha0_ss=0.0162 pump_alpha63_ss=0.0191
.param pump_alpha0_tt=0.0186 pump_alpha63_tt=0.0169
.param pump_alpha0_ff=0.0248 pump_alpha63_ff=0.0200
.param pump_alpha0={vdd < 1.14 ? pump_alpha0_ss : (vdd > 1.26 ? pump_alpha0_ff : pump_alpha0_tt)}
.param pump_alpha63={vdd < 1.14 ? pump_alpha63_ss : (vdd > 1.26 ? pump_alpha63_ff : pump_alpha63_tt)}
