* bounce: the product stage
.include starts/bounce_product.spice
.include bounce_stage.spice
xdut vin avin vss lx vout ref clk range roundstep_buck
