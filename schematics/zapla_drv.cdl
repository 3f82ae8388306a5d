* zapla_drv: the drivers of two product lines (A0 -> C0, A1 -> C1) as one tile of the PLA's
* driver column, with conditional evaluation. For each line: MD pre-discharges A while CLK is
* high; MPC (CLK) and MPX (CUT) in series pull A up while CLK is low, until CUT rises;
* CUT = NOR(CLKD, A) (MN1, MN2, MP1, MP2), CLKD being the column's delayed clock, so CUT rises
* only on a line a crosspoint holds low, once the delayed clock has fallen; N0/P0 turn A into
* AN and N1/P1 AN into C, the OR plane's gate line. The circuit of zapla_pdrv, zapla_condeval
* and zapla_ifc less the delayed-clock inverter (one per column). Written independently of the
* layout.
.SUBCKT zapla_drv A0 A1 CLK CLKD C0 C1 VDD VSS
MD0 A0 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC0 M0 CLK VDD VDD sg13_lv_pmos W=0.83u L=0.13u
MPX0 A0 CUT0 M0 VDD sg13_lv_pmos W=0.83u L=0.13u
MN10 CUT0 CLKD VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MN20 CUT0 A0 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP10 N10 CLKD VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MP20 CUT0 A0 N10 VDD sg13_lv_pmos W=0.50u L=0.13u
MN00 AN0 A0 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP00 AN0 A0 VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MNC0 C0 AN0 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPC10 C0 AN0 VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MD1 A1 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC1 M1 CLK VDD VDD sg13_lv_pmos W=0.83u L=0.13u
MPX1 A1 CUT1 M1 VDD sg13_lv_pmos W=0.83u L=0.13u
MN11 CUT1 CLKD VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MN21 CUT1 A1 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP11 N11 CLKD VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MP21 CUT1 A1 N11 VDD sg13_lv_pmos W=0.50u L=0.13u
MN01 AN1 A1 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP01 AN1 A1 VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MNC1 C1 AN1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MPC11 C1 AN1 VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
