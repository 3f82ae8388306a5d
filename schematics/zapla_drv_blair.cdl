* zapla_drv_blair: the Blair-style drivers of two product lines (A0 -> C0, A1 -> C1) as one tile
* of the PLA's driver column, the comparison option: MD pre-discharges A while CLK is high; the
* single pull-up MPC stays on for the whole evaluation, fighting any crosspoint that holds A
* low; N0/P0 and N1/P1 buffer A onto C, the OR plane's gate line. The circuit of
* zapla_pdrv_blair and zapla_ifc. Written independently of the layout.
.SUBCKT zapla_drv_blair A0 A1 CLK C0 C1 VDD VSS
MD0 A0 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC0 A0 CLK VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MN00 AN0 A0 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP00 AN0 A0 VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MNC0 C0 AN0 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPC10 C0 AN0 VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MD1 A1 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC1 A1 CLK VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MN01 AN1 A1 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP01 AN1 A1 VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MNC1 C1 AN1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPC11 C1 AN1 VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
