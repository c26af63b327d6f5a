* a switch cell and a pump of two stages, with one thick-oxide device
.subckt mica_bootsw in out a b vss
xsw out g in w sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwin w out in w sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlim x x w w sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xca x a cap_cmim w=5.77u l=5.77u
xcb g b cap_cmim w=5.77u l=5.77u
.ends mica_bootsw

.subckt mica_pump vreg pv nv ae be ao bo vpump vss
xsw1 vreg n1 ao bo vss mica_bootsw
xsw2 n1 vpump ae be vss mica_bootsw
xc1 n1 pv cap_cmim w=57.74u l=57.74u
cwire n1 vss 30f
.ends mica_pump
