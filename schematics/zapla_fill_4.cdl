* zapla_fill_4: rails, tie strips and wells only; no devices. Written independently of the layout.
.SUBCKT zapla_fill_4 VDD VSS
.ENDS
