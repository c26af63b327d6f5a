.subckt mica_bootsw in out a b vss

* main switch, n-well on out
* out is never below in once the pump runs, so the well and the clamp pair sit on it and the
* gate drops a full 0.9 vdd below both terminals in the transfer at every code
xsw out g in out sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ron under 10 kohm at ss_cold, 5 pF settles well inside the transfer

* bootstrap pair
* no limiter on x: a diode that held x within 0.7 v of out left xp1 too little drive to pull g
* down when out fell with its line, so g kept vreg of the last half-period and the switch lost it
xp1 g x out out sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, so x may sit 0.9 vdd + vreg below out; then it pulls g down with out at the line fall before a rises
xp2 x g out out sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick oxide, as xp1; holds x at out while g is down
xca x a cap_cmim w=5.77u l=5.77u $ 50 ff against about 4 ff on x gives 0.9 vdd of swing
xcb g b cap_cmim w=5.77u l=5.77u $ 50 ff against about 5 ff on g gives 0.9 vdd of overdrive

.ends mica_bootsw
