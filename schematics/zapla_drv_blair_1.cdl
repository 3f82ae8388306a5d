* zapla_drv_blair_1: zapla_drv_blair with its first line only (A0 -> C0), the last tile of a
* column of an odd number of product lines. Written independently of the layout.
.SUBCKT zapla_drv_blair_1 A0 CLK C0 VDD VSS
MD0 A0 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC0 A0 CLK VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MN00 AN0 A0 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP00 AN0 A0 VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MNC0 C0 AN0 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPC10 C0 AN0 VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
