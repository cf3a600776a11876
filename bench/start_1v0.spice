* steady start of board xboard and converter xdut, 1.0 V range

* The operating point is solved with these nodes held, so that every capacitor, bias and
* junction starts consistent. The board sets the inductor's valley current.

.ic v(xboard.co_c)=1.0 v(ref)=0.6
+ v(xdut.vc)={vc0} v(xdut.fb)=0.6 v(xdut.ramp)=0.31 v(xdut.xramp.val)=0.31
+ v(xdut.xps.hs_g0)={vdd} v(xdut.xps.hs_g1)={vdd} v(xdut.xps.hs_g2)={vdd} v(xdut.xps.hs_g3)={vdd} v(xdut.xps.hs_g4)={vdd}
+ v(xdut.xps.xtc.qb)={vdd} v(xdut.xps.xtc.reqb)={vdd} v(xdut.xps.xtc.hs_onb)={vdd} v(xdut.xps.xtc.ls_on)={vdd}
+ v(xdut.xps.xtc.hs4_off)={vdd} v(xdut.xps.xtc.hs_okb)=0 v(xdut.xps.xtc.ls_okb)={vdd}
+ v(xdut.xcomp.l1)=0.9 v(xdut.xcomp.l2)=0.8 v(xdut.xcomp.l3)=0.7 v(xdut.xcomp.fb_low)=0.6
+ v(xdut.xcomp.l4)=0.5 v(xdut.xcomp.l5)=0.4 v(xdut.xcomp.l6)=0.3 v(xdut.xcomp.l7)=0.2
+ v(xdut.xcomp.l8)=0.1 v(xdut.xcomp.bot_low)=0 v(xdut.xcomp.lr3)=1.0 v(xdut.xcomp.lc1)=0.6
+ v(xdut.xcomp.lr2_1)=0.6 v(xdut.xcomp.lr2_2)=0.6 v(xdut.xcomp.lr2_3)=0.6 v(xdut.xcomp.lr2_4)=0.6
+ v(xdut.xcomp.h1)=1.0 v(xdut.xcomp.h2)=1.0 v(xdut.xcomp.h3)=1.0 v(xdut.xcomp.fb_high)=1.0
+ v(xdut.xcomp.h4)=1.0 v(xdut.xcomp.bot_high)=1.0 v(xdut.xcomp.hr3)=1.0 v(xdut.xcomp.hc1)=1.0
+ v(xdut.xcomp.hr2_1)=1.0 v(xdut.xcomp.hr2_2)=1.0 v(xdut.xcomp.hr2_3)=1.0 v(xdut.xcomp.hr2_4)=1.0
+ v(xdut.xcomp.sel_high)=0 v(xdut.xcomp.range_n)={vdd}
