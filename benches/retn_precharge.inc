* macro left settled at code 63 before the power-down
.ic v(xdut.xcore.xpump.n1)={vreg_held + 1*step_held}
+ v(xdut.xcore.xpump.n2)={vreg_held + 2*step_held}
+ v(xdut.xcore.xpump.n3)={vreg_held + 3*step_held}
+ v(xdut.xcore.xpump.n4)={vreg_held + 4*step_held}
+ v(xdut.xcore.xpump.n5)={vreg_held + 5*step_held}
+ v(xdut.xcore.xpump.n6)={vreg_held + 6*step_held}
+ v(xdut.xcore.xpump.n7)={vreg_held + 7*step_held}
+ v(xdut.xcore.xpump.n8)={vreg_held + 8*step_held}
+ v(xdut.xcore.xpump.n9)={vreg_held + 9*step_held}
+ v(xdut.xcore.xpump.n10)={vreg_held + 10*step_held}
+ v(xdut.xcore.xpump.n11)={vreg_held + 11*step_held}
+ v(xdut.xcore.xpump.n12)={vreg_held + 12*step_held}
+ v(xdut.xcore.xpump.n13)={vreg_held + 13*step_held}
+ v(xdut.xcore.vpump)={vpump_held}
+ v(vbias)={vpump_held - 0.2} v(pad)={vpump_held - 0.2}
+ v(xdut.xcore.xfilt.xbyp.hold)={vpump_held + 0.35} v(xdut.xcore.xfilt.xbyp.g)={vpump_held + 0.35}
+ v(xdut.xcore.xfilt.xbyp.x)={vpump_held + 0.35 - vdd} v(xdut.xcore.xfilt.xbyp.fly)={vpump_held}
