.subckt mica_phasegen vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift

* schmitt nand on clock and run
xsp1 sp clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsp2 ckb clk sp vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xspf sp ckb vss vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback, sets the hysteresis
xspr ckb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsnr sr run vss vss sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
xsn1 sn clk sr vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three in series against two, so the rising threshold stays near mid-supply
xsn2 ckb clk sn vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsnf sn ckb vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, sets the hysteresis
xckp ck ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xckn ck ckb vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xrunbp runb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunbn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbypbp bypb byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbypbn bypb byp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* requests, each waits for the other side's line
xph1pa ph1_m1 ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph1pb phi1 nenv ph1_m1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph1na phi1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xph1nb phi1 nenv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xph1bpa ph1b ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph1bpb ph1b nenvb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph1bna ph1b ck ph1b_m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph1bnb ph1b_m1 nenvb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph2pa ph2_m1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xph2pb ph2_m2 penv ph2_m1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xph2pc phi2 runb ph2_m2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xph2na phi2 ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xph2nb phi2 penv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xph2nc phi2 runb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xph2bpa ph2b ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph2bpb ph2b penvb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph2bpc ph2b run vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph2bna ph2b ckb ph2b_m1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph2bnb ph2b_m1 penvb ph2b_m2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph2bnc ph2b_m2 run vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xd1 vdd vss phi1 phi1d mica_delay
xd2 vdd vss phi2 phi2d mica_delay

* clamp release, slow rise from the request, fast fall once the delayed request falls
xaeppa aep_m1 phi1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaeppb aei phi1d aep_m1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaepna aei phi1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaepnb aei phi1d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaep2 ae aei vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak, so a crosses its midpoint after the line
xaen2 ae aei vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u $ holds a low through the line edges
xaoppa aop_m1 phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaoppb aoi phi2d aop_m1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaopna aoi phi2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaopnb aoi phi2d vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaop2 ao aoi vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaon2 ao aoi vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u

* switch on: the pull-down gate ramps through an rc, so b falls well after a has risen; the
* pull-up holds b until that ramp nears the pull-down's threshold, because the gates of the
* switches on b follow their pump nodes down at the line fall and kicked a floating b 0.36 v low
xbe1p bei bens vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ predriver, fan-out of five
xbe1n bei bens vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbr1p ben ph1b vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, sets the ramp
xbr1n ben ph1b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turns the pull-down off before the pull-up comes on
xbr1c ben vss cap_cmim w=2.6u l=2.6u $ 10 ff, with the 4 um pull-up about 10 ns at tt
xbs1p bens ben vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the pull-up of b lets go only once the ramp nears the pull-down's threshold
xbs1n bens ben vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong, low trip point
xbep2 be bei vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20u pd=20u $ about 200 ohm, so the pump edges coupled back through seven 50 ff capacitors move the line by tens of mv
xben2 be ben vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u
xbo1p boi bons vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ predriver, fan-out of five
xbo1n boi bons vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbr2p bon ph2b vdd vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, sets the ramp
xbr2n bon ph2b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbr2c bon vss cap_cmim w=2.6u l=2.6u
xbs2p bons bon vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs2n bons bon vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbop2 bo boi vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20u pd=20u
xbon2 bo bon vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u

* line envelopes, held until a has fallen
xpepa pe_m1 phi1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpepb penvb ae pe_m1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpena penvb phi1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpenb penvb ae vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe2p penv penvb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpe2n penv penvb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnepa ne_m1 phi2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnepb nenvb ao ne_m1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xnena nenvb phi2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnenb nenvb ao vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xne2p nenv nenvb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xne2n nenv nenvb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pumping lines from vreg
xpvun vreg penv pv vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ carries the start-up current at vreg 0.44 v, ss_cold
xpvup pv penvb vreg vreg sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ carries the start-up current at vreg 0.74 v, ss_cold
xpvdn pv penvb vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ pulls the line below its midpoint before the other line starts to rise
xnvun vreg nenv nv vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xnvup nv nenvb vreg vreg sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xnvdn nv nenvb vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* bypass phases, clamped while byp is low
xabpa ab_m1 aei vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xabpb abyp bypb ab_m1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xabna abyp aei vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xabnb abyp bypb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbbpa bbyp bei vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbpb bbyp byp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbbna bbyp ben bb_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbbnb bb_m byp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold-off lift, only once the bypass is released
xlfpa lf_m1 ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xlfpb lift byp lf_m1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xlfna lift ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlfnb lift byp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
cw_ckb ckb vss 2f $ estimate, local wire load
cw_ck ck vss 2f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_sr sr vss 2f
cw_runb runb vss 2f
cw_bypb bypb vss 2f
cw_phi1 phi1 vss 2f
cw_ph1b ph1b vss 2f
cw_phi2 phi2 vss 2f
cw_ph2b ph2b vss 2f
cw_phi1d phi1d vss 2f
cw_phi2d phi2d vss 2f
cw_aei aei vss 2f
cw_aoi aoi vss 2f
cw_penvb penvb vss 2f
cw_penv penv vss 2f
cw_nenvb nenvb vss 2f
cw_nenv nenv vss 2f
cw_bei bei vss 2f
cw_boi boi vss 2f
cw_ben ben vss 2f
cw_bon bon vss 2f
cw_bens bens vss 2f
cw_bons bons vss 2f
cw_abyp abyp vss 2f
cw_bbyp bbyp vss 2f
cw_lift lift vss 2f
cw_linea ae vss 100f $ estimate, 800 um phase line along the pump row
cw_lineb be vss 100f
cw_linec ao vss 100f
cw_lined bo vss 100f
.ends mica_phasegen
