* zapla_drv_1: zapla_drv with its first line only (A0 -> C0), the last tile of a column of an
* odd number of product lines. The same circuit and sizes as zapla_drv's line 0. Written
* independently of the layout.
.SUBCKT zapla_drv_1 A0 CLK CLKD C0 VDD VSS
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
.ENDS
