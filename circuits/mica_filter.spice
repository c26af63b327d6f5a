.subckt mica_filter vpump vbias abyp bbyp lift vss

* pseudo-resistor, anti-parallel diodes
xmf vbias vbias vpump vpump sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ 0.08 pa zero-bias current at ff_hot
xmr vpump vpump vbias vbias sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ same, keeps vbias within a diode drop above vpump

* start-up bypass
xbyp vpump vbias abyp bbyp lift vss mica_bypass

* capacitors
xch vpump vss cap_cmim w=25.8u l=25.8u $ 1 pF hold, vpump stays under 2 pF
xc1 vbias vss cap_cmim w=70.7u l=70.7u $ eight 7.5 pF devices give 60 pF
xc2 vbias vss cap_cmim w=70.7u l=70.7u
xc3 vbias vss cap_cmim w=70.7u l=70.7u
xc4 vbias vss cap_cmim w=70.7u l=70.7u
xc5 vbias vss cap_cmim w=70.7u l=70.7u
xc6 vbias vss cap_cmim w=70.7u l=70.7u
xc7 vbias vss cap_cmim w=70.7u l=70.7u
xc8 vbias vss cap_cmim w=70.7u l=70.7u

* estimated parasitics
cwp vpump vss 0.3p $ estimate: routing from the last pump stage and the n-well of xmf
cwb vbias vss 0.3p $ estimate: routing across the capacitor array and the n-well of xmr
.ends mica_filter
