* zapla_buf_2: X = A; first stage the size of inv_1, second stage two fingers. Written independently of the layout.
.SUBCKT zapla_buf_2 A X VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 X n1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 X n1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
