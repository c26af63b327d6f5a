.subckt mica_bootsw in out a b vss

* main switch
xsw out g in w sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron under 10 kohm at ss_cold, 5 pF settles well inside the transfer

* n-well on the higher terminal
xwin w out in w sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only charges the well, minimum width
xwout w in out w sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ only charges the well, minimum width

* bootstrap pair
xp1 g x w w sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamps a few ff of gate node, minimum width
xp2 x g w w sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamps a few ff of x node, minimum width
xlim x x w w sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ thick-oxide diode holds x within about 0.7 v of w while w rises at start-up
xca x a cap_cmim w=5.77u l=5.77u $ 50 ff against about 4 ff on x gives 0.9 vdd of swing
xcb g b cap_cmim w=5.77u l=5.77u $ 50 ff against about 5 ff on g gives 0.9 vdd of overdrive

* estimated parasitics
cwell w vss 12f $ estimate, n-well of the cell to substrate
cbota a vss 0.3f $ estimate, bottom plate of ca
cbotb b vss 0.3f $ estimate, bottom plate of cb
cwirex x vss 0.5f $ estimate, wire load of x
cwireg g vss 0.5f $ estimate, wire load of g
cwirein in vss 1f $ estimate, wire load inside the cell
cwireout out vss 1f $ estimate, wire load inside the cell

.ends mica_bootsw
