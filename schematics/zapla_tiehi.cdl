* zapla_tiehi: HI = 1. The diode-connected NMOS holds the common gate n at VSS, so the PMOS
* pulls HI to VDD; HI drives no gate. Written independently of the layout.
.SUBCKT zapla_tiehi HI VDD VSS
MN0 n n VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 HI n VDD VDD sg13_lv_pmos W=0.84u L=0.13u
.ENDS
