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
4 us then finds the VC and output voltage that the corner and the mismatch
sample need, and the measured run restarts from them, so the slow tail of the
Type-3 network stays under the 0.5 mA settling limit in the window.
