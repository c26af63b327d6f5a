gate-current list case: two top instances, a top-level device and an include
.include gate_sources.inc
.include ../build/never_read.inc
xpump vreg pv nv ae be ao bo vpump 0 mica_pump
xsolo out in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
* xignored inside control is not an instance
.endc
.end
