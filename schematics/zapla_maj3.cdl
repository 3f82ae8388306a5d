* zapla_maj3: 3-input majority voter, Y = AB + BC + CA. A mirror gate (self-dual, so the PMOS
* network has the NMOS network's shape) gives yb = !maj(A,B,C); an inverter restores Y.
* Written independently of the layout.
.SUBCKT zapla_maj3 A B C Y VDD VSS
* yb pulled low by A.B or by C.(A+B)
MN1 yb A n1 VSS sg13_lv_nmos W=0.50u L=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MN3 yb C n2 VSS sg13_lv_nmos W=0.50u L=0.13u
MN4 n2 A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MN5 n2 B VSS VSS sg13_lv_nmos W=0.50u L=0.13u
* yb pulled high by !A.!B or by !C.(!A+!B)
MP1 yb A p1 VDD sg13_lv_pmos W=0.75u L=0.13u
MP2 p1 B VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MP3 yb C p2 VDD sg13_lv_pmos W=0.75u L=0.13u
MP4 p2 A VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MP5 p2 B VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* Y = !yb
MN6 Y yb VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP6 Y yb VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
