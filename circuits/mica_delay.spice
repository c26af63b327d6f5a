.subckt mica_delay vdd vss in out

* rc stage
xp1 del in vdd vdd sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, sets the falling delay
xn1 del in sink vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch next to del
xn2 sink vdd vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ fixed gate, since a switched 16 um gate kicked del 0.6 v outside the supply; thick oxide against gate leakage; short, as a slow del edge costs crossover current
xc del vss cap_cmim w=3.5u l=3.5u $ 18 ff mim, linear and leak-free, where a mos capacitor stalled transient runs at its threshold

* schmitt restoring stage
xpa pm del vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same drive as the plain inverter it replaces
xpb out del pm vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xna nm del vss vss sg13_lv_nmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb out del nm vss sg13_lv_nmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpf pm out vss vdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.09 to 0.12 v of hysteresis over the corners; thick oxide, as a thin feedback device leaked 4.5 na at ff_hot with the full supply across it
xnf nm out vdd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same, for the rising trip

cwire out vss 2f $ estimate, local wire load
.ends mica_delay
