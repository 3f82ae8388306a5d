* zapla_fill_8: rails, tie strips and wells only; no devices. Written independently of the layout.
.SUBCKT zapla_fill_8 VDD VSS
.ENDS
