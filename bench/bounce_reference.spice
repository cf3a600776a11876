* bounce: the single-tap reference stage
.include reference.spice
.include starts/bounce_reference.spice
.include bounce_stage.spice
xdut vin avin vss lx vout ref clk range roundstep_buck_reference
