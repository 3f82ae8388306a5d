* zapla_fill_2: rails, tie strips and wells only; no devices. Written independently of the layout.
.SUBCKT zapla_fill_2 VDD VSS
.ENDS
