* measured vectors of one converter and its board

* The deck sets unit to 1 (xdut on xboard) or 2 (xref on xboard_r) before each include.

.control
set wr_singlescale
set wr_vecnames
set probe_boards = ( xboard xboard_r )
set probe_converters = ( xdut xref )
set board = $probe_boards[$unit]
set converter = $probe_converters[$unit]
if $unit = 1
  let clk = v(clk)
  let vin = v(vin)
  let vss = v(vss)
  let vout = v(vout)
else
  let clk = v(clk_r)
  let vin = v(vin_r)
  let vss = v(vss_r)
  let vout = v(vout_r)
end
let hs0 = v({$converter}.xps.hs_g0)
let hs1 = v({$converter}.xps.hs_g1)
let hs2 = v({$converter}.xps.hs_g2)
let hs3 = v({$converter}.xps.hs_g3)
let hs4 = v({$converter}.xps.hs_g4)
let ls0 = v({$converter}.xps.ls_g0)
let ls1 = v({$converter}.xps.ls_g1)
let ls2 = v({$converter}.xps.ls_g2)
let ls3 = v({$converter}.xps.ls_g3)
let ls4 = v({$converter}.xps.ls_g4)
let iload = i(v.{$board}.viload)
let vcin = v({$board}.cin_c)
let ibat = i(v.{$board}.vibat)
let vdecap = vin - v({$converter}.xps.xdecap.mid)
let il = i(v.{$board}.vil)
let iavin = i(v.{$board}.viavin)
let vc = v({$converter}.vc)
.endc
