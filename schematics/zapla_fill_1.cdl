* zapla_fill_1: rails, tie strips and wells only; no devices. Written by hand.
.SUBCKT zapla_fill_1 VDD VSS
.ENDS
