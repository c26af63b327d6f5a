* supply through the bench's own impedance
vsupply vdd_source 0 pwl(0 {supply_start} 10u {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 10n
vground vss 0 0

* 1 MHz clock with 2 ns edges through 100 ohm
vclock clock_source 0 pulse(0 {vdd} {clock_start} 2n 2n 498n 1u)
rclock clock_source clk 100

* reference from the bench
vreference ref_source 0 0.3
rreference ref_source vref 10k
creference vref 0 10p

* routing and mems load
rroute vbias pad 1k
croute pad 0 1p
cmems pad 0 5p
rmems pad 0 10t
