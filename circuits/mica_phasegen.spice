.subckt mica_phasegen vdd vss vreg clk run byp pv nv ae be ao bo abyp bbyp lift

* clock gated by run, schmitt input
xgckpa ckg clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgckpb ckg run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgckna ckg clk gck_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgcknb gck_m run vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsp1 sp ckg vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ schmitt stack
xsp2 ck ckg sp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xspf sp ck vss vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ feedback, about 0.2 v of hysteresis
xsn1 sn ckg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ schmitt stack
xsn2 ck ckg sn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsnf sn ck vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ feedback, about 0.2 v of hysteresis
xckbp ckb ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xckbn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrunbp runb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunbn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* non-overlapping latch, each side waits for the other's envelope
xph1pa ph1_m ckb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph1pb phi1 nenv ph1_m vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph1na phi1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph1nb phi1 nenv vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph2pa ph2_m1 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph2pb ph2_m2 penv ph2_m1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph2pc phi2 runb ph2_m2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xph2na phi2 ck vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph2nb phi2 penv vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xph2nc phi2 runb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1 vdd vss phi1 phi1d mica_delay
xd2 vdd vss phi2 phi2d mica_delay

* envelopes: pumping line and clamp release
xpepa pe_m phi1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpepb penvb phi1d pe_m vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpena penvb phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenb penvb phi1d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpe2p penv penvb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpe2n penv penvb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnepa ne_m phi2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnepb nenvb phi2d ne_m vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnena nenvb phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenb nenvb phi2d vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xne2p nenv nenvb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xne2n nenv nenvb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switch-on windows, active low
xbs1pa bes phi1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs1pb bes phi1d vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs1na bes phi1 bs1_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbs1nb bs1_m phi1d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbs2pa bos phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs2pb bos phi2d vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs2na bos phi2 bs2_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbs2nb bs2_m phi2d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* a and b buffers, seven coupling capacitors each
xae1p aei penv vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ predriver, fan-out of five
xae1n aei penv vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xae2p ae aei vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20u pd=20u $ about 200 ohm, so the pump edges coupled back through seven 50 ff capacitors move the line by tens of mv, not a junction drop
xae2n ae aei vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u
xao1p aoi nenv vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ predriver, fan-out of five
xao1n aoi nenv vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xao2p ao aoi vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20u pd=20u $ about 200 ohm, so the pump edges coupled back through seven 50 ff capacitors move the line by tens of mv, not a junction drop
xao2n ao aoi vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u
xbe1p bei bes vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ predriver, fan-out of five
xbe1n bei bes vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbe2p be bei vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20u pd=20u $ about 200 ohm, so the pump edges coupled back through seven 50 ff capacitors move the line by tens of mv, not a junction drop
xbe2n be bei vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u
xbo1p boi bos vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ predriver, fan-out of five
xbo1n boi bos vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xbo2p bo boi vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20u pd=20u $ about 200 ohm, so the pump edges coupled back through seven 50 ff capacitors move the line by tens of mv, not a junction drop
xbo2n bo boi vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10u pd=10u

* pumping-line drivers from vreg
xpvap pvon penvb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the nmos pull-up gate
xpvan pvon penvb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpvbp pvoff pvon vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the pmos pull-up and pull-down gates
xpvbn pvoff pvon vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpvun vreg pvon pv vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the start-up current at vreg 0.44 v, ss_cold
xpvup pv pvoff vreg vreg sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the start-up current at vreg 0.74 v, ss_cold
xpvdn pv pvoff vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ full vdd drive, empties the line within 20 ns
xnvap nvon nenvb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the nmos pull-up gate
xnvan nvon nenvb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnvbp nvoff nvon vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the pmos pull-up and pull-down gates
xnvbn nvoff nvon vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnvun vreg nvon nv vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the start-up current at vreg 0.44 v, ss_cold
xnvup nv nvoff vreg vreg sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ carries the start-up current at vreg 0.74 v, ss_cold
xnvdn nv nvoff vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ full vdd drive, empties the line within 20 ns

* bypass phases, held in the clamped state while byp is low
xab1pa abs penv vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xab1pb abs byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xab1na abs penv ab1_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xab1nb ab1_m byp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xab2p abyp abs vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xab2n abyp abs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbb0p bsel bes vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb0n bsel bes vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbb1pa bbs bsel vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb1pb bbs byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb1na bbs bsel bb1_m vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbb1nb bb1_m byp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbb2p bbi bbs vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb2n bbi bbs vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbb3p bbyp bbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbb3n bbyp bbi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold-off lift clock
xlf1p lfi ckb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlf1n lfi ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlf2p lifti lfi vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlf2n lifti lfi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlf3p lift lifti vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlf3n lift lifti vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
cw_ckg ckg vss 2f $ estimate, local wire load
cw_ck ck vss 2f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_ckb ckb vss 2f
cw_runb runb vss 2f
cw_phi1 phi1 vss 2f
cw_phi2 phi2 vss 2f
cw_phi1d phi1d vss 2f
cw_phi2d phi2d vss 2f
cw_penvb penvb vss 2f
cw_penv penv vss 2f
cw_nenvb nenvb vss 2f
cw_nenv nenv vss 2f
cw_bes bes vss 2f
cw_bos bos vss 2f
cw_aei aei vss 2f
cw_aoi aoi vss 2f
cw_bei bei vss 2f
cw_boi boi vss 2f
cw_abs abs vss 2f
cw_bsel bsel vss 2f
cw_bbs bbs vss 2f
cw_bbi bbi vss 2f
cw_lfi lfi vss 2f
cw_lifti lifti vss 2f
cw_pvon pvon vss 2f
cw_pvoff pvoff vss 2f
cw_nvon nvon vss 2f
cw_nvoff nvoff vss 2f
cw_lines ae vss 100f $ estimate, 800 um phase line along the pump row
cw_lineb be vss 100f
cw_linec ao vss 100f
cw_lined bo vss 100f
.ends mica_phasegen
