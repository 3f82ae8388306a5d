* zapla_nor2_1: Y = !(A|B). NMOS in parallel, PMOS in series (A next to VDD). The series PMOS
* take the template's largest W (1.82 um); the NMOS are inv_1's. Written from the circuit, independently of the layout.
.SUBCKT zapla_nor2_1 A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 Y B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP0 p1 A VDD VDD sg13_lv_pmos W=1.82u L=0.13u
MP1 Y B p1 VDD sg13_lv_pmos W=1.82u L=0.13u
.ENDS
