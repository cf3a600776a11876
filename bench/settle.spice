* settling run of board xboard and converter xdut, before the measured run

.control
* First run: the loop finds the state that this corner and sample need; the second
* run restarts from VC, the output and the inductor current at a CLK edge, so the
* slow tail of the Type-3 network stays small in the window.
tran 100p 4u 0 1n
meas tran vc_found find v(xdut.vc) at=4u
meas tran vout_found find v(xboard.co_c) at=4u
meas tran il_found find i(v.xboard.vil) at=4u
meas tran d2_found find v(xdut.xea.d2) at=4u
alterparam vc0 = $&vc_found
alterparam vout0 = $&vout_found
alterparam il0 = $&il_found
alterparam d2_0 = $&d2_found
reset
.endc
