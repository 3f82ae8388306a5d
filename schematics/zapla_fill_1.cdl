* zapla_fill_1: rails, tie strips and wells only; no devices. Written independently of the layout.
.SUBCKT zapla_fill_1 VDD VSS
.ENDS
