.subckt mica_bootsw in out a b vss

* main switch, n-well on out
* out is never below in once the pump runs, so the well and the clamp pair sit on it and the
* gate drops a full 0.9 vdd below both terminals in the transfer at every code
xsw out g in out sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron under 10 kohm at ss_cold, 5 pF settles well inside the transfer

* bootstrap pair
xp1 g x out out sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamps a few ff of gate node, minimum width
xp2 x g out out sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clamps a few ff of x node, minimum width
xlim x x out out sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick-oxide diode holds x within about 0.7 v of out, wide enough to pull x up with out at the line edge after a has fallen
xca x a cap_cmim w=5.77u l=5.77u $ 50 ff against about 4 ff on x gives 0.9 vdd of swing
xcb g b cap_cmim w=5.77u l=5.77u $ 50 ff against about 5 ff on g gives 0.9 vdd of overdrive

.ends mica_bootsw
