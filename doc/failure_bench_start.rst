Benches that could not start
============================

Failure
-------

The converter benches first used ``uic`` with initial conditions on the
supplies, the output, the network and the latches. Every other node, including
the BSIM4 body and junction nodes, started at 0 V, and in the first
picoseconds the on-chip rails were driven to 20 to 30 V and the run crawled at
time steps of 1e-19 s. Solving the operating point instead, with LX held at the
voltage that sets the inductor's valley current, failed too: releasing LX,
the output node and the supply nodes at time zero forced inductor currents to
jump and stopped the run with "timestep too small".

Fix
---

The benches solve an operating point with only storage nodes held: the output
capacitor, VC, the ramp and the latch states. The board puts a voltage source
in series with the inductor that sets its valley current at the operating
point while the low side conducts, and steps to zero in 10 ps. A first run of
4 us then settles the loop, and the measured run restarts from its state at a
CLK edge: VC, the amplifier's first stage, the output capacitor and the
inductor current. Restarting from VC and the output alone left tails of 1 to
4 mA through the output capacitor at tt.

Still open
----------

The first run starts from VC = 0.3 V + (VOUT + 0.072 V)/5, which holds at tt
only. At ss_cold and ff_hot, where the ramp amplitude is 0.78 and 1.22 times
AVIN/5, and for most mismatch samples, the loop is still settling after the
first run, and the window fails the 0.5 mA limit (steady_1v8: -34 mA at
ss_cold and 117 mA at ff_hot; steady_1v0: 4.5 mA at tt). Setting VC from the
ramp slope read in a short run, and restarting from the network's capacitor
nodes as well, left 1.1 to 1.6 mA at tt, and was not kept.
