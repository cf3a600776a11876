* steady start of board xboard and converter xdut

* The operating point is solved with these nodes held, so that every capacitor, bias and
* junction starts consistent. The board sets the inductor's valley current. The amplifier's
* first-stage output is held with VC, so that it does not start saturated.

.ic v(xboard.co_c)={vout0} v(ref)=0.6
+ v(xdut.vc)={vc0} v(xdut.xea.d2)={d2_0} v(xdut.ramp)=0.31 v(xdut.xramp.val)=0.31
+ v(xdut.xps.hs_g0)={vdd} v(xdut.xps.hs_g1)={vdd} v(xdut.xps.hs_g2)={vdd} v(xdut.xps.hs_g3)={vdd} v(xdut.xps.hs_g4)={vdd}
+ v(xdut.xps.xtc.qb)={vdd} v(xdut.xps.xtc.reqb)={vdd} v(xdut.xps.xtc.hs_onb)={vdd} v(xdut.xps.xtc.ls_on)={vdd}
+ v(xdut.xps.xtc.hs4_off)={vdd} v(xdut.xps.xtc.hs_okb)=0 v(xdut.xps.xtc.ls_okb)={vdd}
