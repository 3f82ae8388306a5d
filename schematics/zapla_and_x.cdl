* zapla_and_x: AND-plane crosspoint, input not in the product ('-'): lines pass, no device.
.SUBCKT zapla_and_x a xt xc VSS
.ENDS
