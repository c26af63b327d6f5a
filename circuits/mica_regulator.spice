.subckt mica_regulator vdd vss en bleed vref fb ibias vreg

* enable complement
xpi enb en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long to cut off-state leakage at ff_hot
xni enb en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ thick oxide, an off lv nmos leaks 4 na at ff_hot whatever its length

* bleed complement
xpbi bleedb bleed vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long to cut off-state leakage at ff_hot
xnbi bleedb bleed vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ thick oxide, as xni

* bias from mica_bias
xpb ibias ibias vdd vdd sg13_lv_pmos w=1u l=4u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tail is half the bias current
xpt tail ibias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 75 na at tt, weak inversion

xpt2 boost ibias vdd vdd sg13_lv_pmos w=1u l=4u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four times the tail while the sink is strong, for the start-up slew at ss_cold
xpsw tail boostb boost vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ closed while the sink is strong

* input pair
xp1 n1 vref tail vdd sg13_lv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.7u pd=32.7u $ weak inversion for gm per current, 128 um2 gives 0.19 mv vt sigma
xp2 n2 fb tail vdd sg13_lv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.7u pd=32.7u $ matched to xp1

* mirrored first stage
xn1 n1 n1 vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 64 um2 in weak inversion, where its vt error counts almost as much as the pair's
xn2 n2 n2 vss vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to xn1
xn3 d3 n1 foot vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 mirror
xk3 n3 tail d3 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the drain of xn4 under its cascode
xp3 n3 n3 vdd vdd sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for output resistance and 64 um2 for matching
xp4 gate n3 vdd vdd sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pull-up reaches within 0.1 v of vdd
xn4 d4 n2 foot vss sg13_lv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 mirror
xk4 gate tail d4 vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode, the lv nmos early voltage is only 3 v at any length
xf foot en vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide stack under xn3 and xn4, an lv one let 0.8 na through the mirror branches in power-down at ff_hot

* pass device
xpp vreg gate vdd vdd sg13_lv_pmos w=10u l=1u m=4 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ 90 ua at 0.34 v drop at ss_cold, l = 1 um keeps off leakage near 5 na

* miller compensation
* in power-down xo3 holds x at vss and xo2 the gate at vdd, so the capacitor starts charged,
* the pass device starts off and the first stage releases it at its slew rate
xc1 gate x cap_cmim w=45u l=45u $ top plate on the high-impedance gate
xc2 gate x cap_cmim w=45u l=45u $ second half
xrz1 x z vss rhigh w=0.5u l=140u $ about 0.41 mohm while the sink is strong; a longer one leaves the boosted loop gain flat near 0 db up to the output pole at cold corners with a high supply
xrz2 z vreg vss rhigh w=0.5u l=260u $ with xrz1 about 1.1 mohm, which places the zero near the light-load output pole
xzn z shorted vreg vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ shorts xrz2 while the sink is strong
xzp z shortedb vreg vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the switch at code 63 where the nmos is weak
cbx x vss 0.3p $ estimate: cap_cmim bottom plates, 5 percent

* power-down
xo1 ibias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the mirror gates off
xo2 gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns the pass device off
xo3 x enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ charges the miller capacitor with the supply, through rz it took 50 us
xo4 vreg enb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ thick oxide, a thin gate held at vdd leaks 5 na per um2 at ff_hot

* bleed sink
* bg falls slowly after bleed so that the loop follows the lost load
xbu bg bleedb vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ charges bg within a microsecond when bleed rises, long to cut its off-state leakage into xbr
xbr bg vss vss rhigh w=0.5u l=2940u $ about 8 mohm, with xbc a time constant near 90 us at ss_cold
xbc vss bg vss vss sg13_hv_nmos w=10u l=10u m=24 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ thick oxide, on vss so that supply steps do not reach bg
xb1 vreg bg nb vss sg13_lv_nmos w=1.8u l=20u as=0.61p ad=0.61p ps=4.28u pd=4.28u $ about 10 ua, so a re-enable at a lower code drains the pump's reverse charge before the release (5 ua left the output 9% high in the model)
xb2 nb en vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ blocks the bleed while en is low

* tail boost and short nulling resistor while the sink is strong
* replicas of the sink against bias units: the boost ends first, near 60 units of sink, and the short
* near 24, because the boosted crossover needs the sink's current in the pass device, and the boosted
* tail must never meet the whole nulling resistor
xsr sense bg nr vss sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ one twelfth of xb1
xsp sense ibias vdd vdd sg13_lv_pmos w=1u l=4u m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, so the boost ends near 6 ua of sink at ff_hot, 4 ua at tt and 2 ua at ss_cold, following the boosted crossover
xtr sense2 bg nr vss sg13_lv_nmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ second replica
xtp sense2 ibias vdd vdd sg13_lv_pmos w=1u l=4u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, so the short outlasts the boost in either direction
xrf nr en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thick-oxide foot of the replicas, an off lv one leaks 4 na at ff_hot

* thick-oxide logic, whose gates draw no current in power-down
xsu sense en vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds sense high in power-down
xtu sense2 en vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ holds sense2 high in power-down
xhp boosted sense vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum thick-oxide size; its load is one inverter's gates
xhn boosted sense vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, as xhp
xkp boostb boosted vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, drives the gate of xpsw alone
xkn boostb boosted vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, as xkp
xqp shorted sense2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum thick-oxide inverter, as xhp
xqn shorted sense2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, as xqp
xjp shortedb shorted vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, drives the gate of xzp alone (shorted drives xzn and this inverter)
xjn shortedb shorted vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, as xjp

* decoupling
xd vss vreg vss vss sg13_hv_nmos w=10u l=10u m=1150 as=3.4p ad=3.4p ps=20.7u pd=20.7u $ thick oxide without gate current, 115,000 um2 under the pump mim; 0.39 to 0.45 nf at code 63, 0.12 to 0.28 nf at code 0 where the gate is near threshold
.ends mica_regulator
