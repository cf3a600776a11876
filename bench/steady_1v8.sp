* steady_1v8: converter at 1.8 V and 100 mA

.param target=1.8 range_level={vdd} load_first=0.1 load_second=0.1 step_at=1
.param vc0={0.3 + (target + load_first*0.72)/5}
.include environment.spice

* network of the 1.8 V set at its steady voltages, the idle set at VSENSE
.ic v(xdut.xcomp.h1)=1.5 v(xdut.xcomp.h2)=1.2 v(xdut.xcomp.h3)=0.9 v(xdut.xcomp.fb_high)=0.6
+ v(xdut.xcomp.h4)=0.3 v(xdut.xcomp.bot_high)=0 v(xdut.xcomp.hr3)=1.8 v(xdut.xcomp.hc1)=0.6
+ v(xdut.xcomp.hr2_1)=0.6 v(xdut.xcomp.hr2_2)=0.6 v(xdut.xcomp.hr2_3)=0.6 v(xdut.xcomp.hr2_4)=0.6
+ v(xdut.xcomp.l1)=1.8 v(xdut.xcomp.l2)=1.8 v(xdut.xcomp.l3)=1.8 v(xdut.xcomp.fb_low)=1.8
+ v(xdut.xcomp.l4)=1.8 v(xdut.xcomp.l5)=1.8 v(xdut.xcomp.l6)=1.8 v(xdut.xcomp.l7)=1.8
+ v(xdut.xcomp.l8)=1.8 v(xdut.xcomp.bot_low)=1.8 v(xdut.xcomp.lr3)=1.8 v(xdut.xcomp.lc1)=1.8
+ v(xdut.xcomp.lr2_1)=1.8 v(xdut.xcomp.lr2_2)=1.8 v(xdut.xcomp.lr2_3)=1.8 v(xdut.xcomp.lr2_4)=1.8
+ v(xdut.xcomp.sel_high)={vdd} v(xdut.xcomp.range_n)=0

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
tran 100p 10u 0 1n uic
let clk = v(clk)
let vin = v(vin)
let vss = v(vss)
let hs0 = v(xdut.xps.hs_g0)
let hs1 = v(xdut.xps.hs_g1)
let hs2 = v(xdut.xps.hs_g2)
let hs3 = v(xdut.xps.hs_g3)
let hs4 = v(xdut.xps.hs_g4)
let ls0 = v(xdut.xps.ls_g0)
let ls1 = v(xdut.xps.ls_g1)
let ls2 = v(xdut.xps.ls_g2)
let ls3 = v(xdut.xps.ls_g3)
let ls4 = v(xdut.xps.ls_g4)
let vout = v(vout)
let iload = i(viload)
let vcin = v(cin_c)
let ibat = i(vibat)
let vdecap = v(vin) - v(xdut.xps.xdecap.mid)
let il = i(l1)
let iavin = i(viavin)
let vc = v(xdut.vc)
wrdata steady.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 vout iload vcin ibat vdecap il iavin vc
.endc
.end
