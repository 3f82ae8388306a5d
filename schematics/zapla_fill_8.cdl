* zapla_fill_8: rails, tie strips and wells only; no devices. Written by hand.
.SUBCKT zapla_fill_8 VDD VSS
.ENDS
