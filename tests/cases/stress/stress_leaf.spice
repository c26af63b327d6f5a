* inverter leaf with a high-voltage device that the probes must skip
.subckt stress_leaf in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-down
xmp out in vdd vdd sg13_lv_pmos w = 2u l = 0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmh tap out vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rload tap vdd 10k
.ends stress_leaf
