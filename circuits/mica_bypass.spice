.subckt mica_bypass vpump vbias abyp bbyp lift vss

* bypass device
xmb vbias g vpump hold sg13_hv_pmos w=10u l=0.45u ng=2 as=1.7p ad=1.7p ps=12u pd=12u $ thick oxide: thin-oxide gidl left 2 pa at ff_hot with the gate lifted

* gate clamp to the hold-off rail
xp1 g x hold hold sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ ties g to hold while abyp is low
xp2 x g hold hold sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps x at hold while g is pushed down
xca x abyp cap_cmim w=5.8u l=5.8u $ 50 fF, five times the gate load of p1
xcb g bbyp cap_cmim w=11.6u l=11.6u $ 200 fF against about 25 fF on g gives 0.9 vdd of drive

* hold-off rail, a one-stage lift above vpump
xcf fly lift cap_cmim w=5.8u l=5.8u $ 50 fF
xcr fly vpump cap_cmim w=5.2u l=5.2u $ 40 fF sets the swing of fly to 0.5 vdd, a lift just over 0.3 v at ss_cold
xd1 fly fly vpump hold sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ refills fly from vpump, short for a small drop
xd2 hold hold fly hold sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rectifies fly onto hold
xch hold vpump cap_cmim w=11.6u l=11.6u $ 200 fF, ripple on hold below 10 mV

* hold-off rail discharge and clamp
xdis vpump g hold hold sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties the rail into vpump whenever bbyp pushes g down, so only while bypass is high
xcl vpump vpump hold hold sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ 1 na at 0.5 v on ff_hot, 40 na at 1.0 v on ss_cold

* estimated parasitics
cwell hold vss 45f $ estimate: n-wells of xmb, xp1, xp2, xd1, xd2, xdis and xcl to substrate
cfly fly vss 8f $ estimate: wiring and junctions
cbot1 abyp vss 3f $ estimate: bottom plates
cbot2 bbyp vss 10f $ estimate: bottom plate
cbot3 lift vss 3f $ estimate: bottom plate
.ends mica_bypass
