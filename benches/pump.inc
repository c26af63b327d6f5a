* pump and phase generator from a stiff input with the regulator's decoupling
* run_at and stop_at raise and drop RUN, which starts and stops the lines at once; the deck sets vin
.param clock_start=1u supply_start={vdd}
.include ../build/taps/vreg.inc
.include pump_load.inc

.include mica_stimulus.inc

vinput input_source 0 {vin}
rinput input_source vreg 10
cinput vreg 0 0.4n

vrun run_source 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vdd} {stop_at} {vdd} {stop_at + 2n} 0)
rrun run_source run 1k
vbyp byp 0 0

xphase vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift mica_phasegen
xpump vreg pv nv ae be ao bo vpump vss mica_pump
chold vpump 0 1.3p
rleak vpump 0 10t
* the load runs with the phases, so a run restarted from a stopped state sees no extra sag
iload vpump 0 pwl(0 0 {run_at} 0 {run_at + 2n} {iload} {stop_at} {iload} {stop_at + 2n} 0)
