* zapla_buf_1: X = A through two inverters; n1 is the inner node. Written independently of the layout.
.SUBCKT zapla_buf_1 A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.52u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=0.80u L=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos W=0.76u L=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos W=1.16u L=0.13u
.ENDS
