* saved vectors of converter xdut on board xboard

* search and window
.save v(clk) v(vin) v(vss) v(lx) v(vout) v(xboard.co_c) v(xboard.cin_c)
+ i(v.xboard.vil) i(v.xboard.viload) i(v.xboard.vibat) i(v.xboard.viavin)
+ v(xdut.vc) v(xdut.fb) v(xdut.ramp) v(xdut.xea.d2) v(xdut.xps.xdecap.mid)

* power gates
.save v(xdut.xps.hs_g0) v(xdut.xps.hs_g1) v(xdut.xps.hs_g2) v(xdut.xps.hs_g3) v(xdut.xps.hs_g4)
+ v(xdut.xps.ls_g0) v(xdut.xps.ls_g1) v(xdut.xps.ls_g2) v(xdut.xps.ls_g3) v(xdut.xps.ls_g4)
