* measured vectors of converter xdut on board xboard

.control
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let vin = v(vin)
let vss = v(vss)
let vout = v(vout)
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
let iload = i(v.xboard.viload)
let vcin = v(xboard.cin_c)
let ibat = i(v.xboard.vibat)
let vdecap = vin - v(xdut.xps.xdecap.mid)
let il = i(v.xboard.vil)
let iavin = i(v.xboard.viavin)
let vc = v(xdut.vc)
.endc
