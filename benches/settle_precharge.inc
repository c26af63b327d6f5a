* pump nodes on a straight ramp from vreg, scaled by the run's start factor
.ic v(xdut.xpump.n1)={start*(vreg_target + 1*step_target)}
+ v(xdut.xpump.n2)={start*(vreg_target + 2*step_target)}
+ v(xdut.xpump.n3)={start*(vreg_target + 3*step_target)}
+ v(xdut.xpump.n4)={start*(vreg_target + 4*step_target)}
+ v(xdut.xpump.n5)={start*(vreg_target + 5*step_target)}
+ v(xdut.xpump.n6)={start*(vreg_target + 6*step_target)}
+ v(xdut.xpump.n7)={start*(vreg_target + 7*step_target)}
+ v(xdut.xpump.n8)={start*(vreg_target + 8*step_target)}
+ v(xdut.xpump.n9)={start*(vreg_target + 9*step_target)}
+ v(xdut.xpump.n10)={start*(vreg_target + 10*step_target)}
+ v(xdut.xpump.n11)={start*(vreg_target + 11*step_target)}
+ v(xdut.xpump.n12)={start*(vreg_target + 12*step_target)}
+ v(xdut.xpump.n13)={start*(vreg_target + 13*step_target)}
+ v(xdut.vpump)={start*vpump_target}
+ v(vbias)={start*(vpump_target - 0.2)} v(pad)={start*(vpump_target - 0.2)}
+ v(xdut.xfilt.xbyp.hold)={start*vpump_target + 0.35} v(xdut.xfilt.xbyp.g)={start*vpump_target + 0.35}
+ v(xdut.xfilt.xbyp.x)={start*vpump_target + 0.35 - vdd} v(xdut.xfilt.xbyp.fly)={start*vpump_target}
+ v(xdut.vreg)={vreg_target}
