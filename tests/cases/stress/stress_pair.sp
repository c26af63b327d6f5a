stress probe check on two devices with a known answer
xdut n1 n2 n3 0 stress_pair
vdrain n1 0 pwl(0 0.2 1u 0.2 2u 0.9 3u 0.9)
vgate n2 0 pwl(0 0 1u 1.45 2u 0.3 3u 0.3)
vsource n3 0 1.0
.subckt stress_pair drain gate source vss
xmn drain gate vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp drain gate source source sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.control
tran 10n 3u
.endc
.end
