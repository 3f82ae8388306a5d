* zapla_nand2_1: Y = !(A&B). PMOS in parallel, NMOS in series (B next to Y, A next to VSS). The
* series NMOS take the template's largest W (0.98 um); the PMOS are inv_1's. Written from the
* circuit, independently of the layout.
.SUBCKT zapla_nand2_1 A B Y VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos W=0.98u L=0.13u
MN1 Y B n1 VSS sg13_lv_nmos W=0.98u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MP1 Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
