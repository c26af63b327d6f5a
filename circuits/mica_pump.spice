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

.ends mica_pump
