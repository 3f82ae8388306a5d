* zapla_inv_2: Y = !A, two fingers per device. Written from the circuit, independently of the layout.
.SUBCKT zapla_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
