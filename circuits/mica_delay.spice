.subckt mica_delay vdd vss in out

* rc stage
xp1 del in vdd vdd sg13_lv_pmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, sets the falling delay
xn1 del in vss vss sg13_lv_nmos w=0.15u l=16u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ far weaker nmos so both edges take about 20 ns
xc vdd del vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mos capacitor, pmos so its gate leaks nothing in power-down

* restoring stage
xpo out del vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one gate and the envelope logic
xno out del vss vss sg13_lv_nmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one gate and the envelope logic

cwire out vss 2f $ estimate, local wire load
.ends mica_delay
