.subckt mica_bias vdd vss en ibias

* enable complement
xpi enb en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long to cut off-state leakage at ff_hot
xni enb en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ thick oxide, an off lv nmos leaks 4 na at ff_hot whatever its length

* self-biased core
xp1 vbn vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for output resistance, vds differs by 0.4 v from xp2
xp2 vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to xp1
xn1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak inversion at 146 na
xn2 nd vbn ns vss sg13_lv_nmos w=1u l=4u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ k = 4 gives n vt ln 4, about 47 mv, across the degeneration
xr1 ns nr vss rhigh w=0.5u l=76u $ two halves of about 250 kohm set 146 na at tt
xr2 nr vss vss rhigh w=0.5u l=76u $ two halves of about 250 kohm set 146 na at tt

* output sink
xn3 ibias vbn foot vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 with xn1
xf foot en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the regulator holds ibias at vdd in power-down, so the sink is stacked

* start-up leg
xs1 nd kick vbn vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ draws the core out of its zero state
xs2 ks vss vdd vdd sg13_hv_pmos w=0.3u l=20u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ always on, limits the kick current to 35 to 120 na; thick oxide, so its grounded gate leaks nothing
xs3 kick enb ks vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum switch next to kick, so no channel forms at the enable edge that a weak node must feed
xs4 kick vbn vss vss sg13_lv_nmos w=1u l=4u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the core current overpowers the pull-up once running
xs5 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds kick low in power-down

* power-down
xe1 vbp en nd vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick oxide stack over xn2 and xs1, a thin one leaks 6 na from vbp at ff_hot
xo1 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, only holds the gates
xo2 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size, only holds the gates
.ends mica_bias
