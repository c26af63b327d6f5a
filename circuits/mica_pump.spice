.subckt mica_pump vreg pv nv ae be ao bo vpump vss

* switches, odd ones on nv high, even ones on pv high
xsw1 vreg n1 ao bo vss mica_bootsw
xsw2 n1 n2 ae be vss mica_bootsw
xsw3 n2 n3 ao bo vss mica_bootsw
xsw4 n3 n4 ae be vss mica_bootsw
xsw5 n4 n5 ao bo vss mica_bootsw
xsw6 n5 n6 ae be vss mica_bootsw
xsw7 n6 n7 ao bo vss mica_bootsw
xsw8 n7 n8 ae be vss mica_bootsw
xsw9 n8 n9 ao bo vss mica_bootsw
xsw10 n9 n10 ae be vss mica_bootsw
xsw11 n10 n11 ao bo vss mica_bootsw
xsw12 n11 n12 ae be vss mica_bootsw
xsw13 n12 n13 ao bo vss mica_bootsw
xsw14 n13 vpump ae be vss mica_bootsw

* stage capacitors, two 5 pf devices a node
xc1a n1 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc1b n1 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc2a n2 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc2b n2 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc3a n3 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc3b n3 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc4a n4 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc4b n4 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc5a n5 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc5b n5 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc6a n6 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc6b n6 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc7a n7 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc7b n7 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc8a n8 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc8b n8 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc9a n9 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc9b n9 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc10a n10 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc10b n10 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc11a n11 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc11b n11 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc12a n12 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc12b n12 nv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc13a n13 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage
xc13b n13 pv cap_cmim w=57.74u l=57.74u $ 5 pf, half of the stage

* estimated parasitics
cbot1 pv vss 50f $ estimate, bottom plates of stage 1, metal5 at 7 af/um2
cbot2 nv vss 50f $ estimate, bottom plates of stage 2, metal5 at 7 af/um2
cbot3 pv vss 50f $ estimate, bottom plates of stage 3, metal5 at 7 af/um2
cbot4 nv vss 50f $ estimate, bottom plates of stage 4, metal5 at 7 af/um2
cbot5 pv vss 50f $ estimate, bottom plates of stage 5, metal5 at 7 af/um2
cbot6 nv vss 50f $ estimate, bottom plates of stage 6, metal5 at 7 af/um2
cbot7 pv vss 50f $ estimate, bottom plates of stage 7, metal5 at 7 af/um2
cbot8 nv vss 50f $ estimate, bottom plates of stage 8, metal5 at 7 af/um2
cbot9 pv vss 50f $ estimate, bottom plates of stage 9, metal5 at 7 af/um2
cbot10 nv vss 50f $ estimate, bottom plates of stage 10, metal5 at 7 af/um2
cbot11 pv vss 50f $ estimate, bottom plates of stage 11, metal5 at 7 af/um2
cbot12 nv vss 50f $ estimate, bottom plates of stage 12, metal5 at 7 af/um2
cbot13 pv vss 50f $ estimate, bottom plates of stage 13, metal5 at 7 af/um2
cwire1 n1 vss 30f $ estimate, wire load of node 1
cwire2 n2 vss 30f $ estimate, wire load of node 2
cwire3 n3 vss 30f $ estimate, wire load of node 3
cwire4 n4 vss 30f $ estimate, wire load of node 4
cwire5 n5 vss 30f $ estimate, wire load of node 5
cwire6 n6 vss 30f $ estimate, wire load of node 6
cwire7 n7 vss 30f $ estimate, wire load of node 7
cwire8 n8 vss 30f $ estimate, wire load of node 8
cwire9 n9 vss 30f $ estimate, wire load of node 9
cwire10 n10 vss 30f $ estimate, wire load of node 10
cwire11 n11 vss 30f $ estimate, wire load of node 11
cwire12 n12 vss 30f $ estimate, wire load of node 12
cwire13 n13 vss 30f $ estimate, wire load of node 13
cwireout vpump vss 30f $ estimate, wire load of the output

.ends mica_pump
