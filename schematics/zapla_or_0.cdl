* zapla_or_0: OR-plane crosspoint, product not in the output: lines pass, no device.
.SUBCKT zapla_or_0 b c VSS
.ENDS
