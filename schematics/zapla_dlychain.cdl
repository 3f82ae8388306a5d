* zapla_dlychain: clock delay chain of 2 stages: CLK through 5 inverters (2 x 2 + 1) to CLKD_B.
* Written independently of the layout; zapla.char.array_bench.dlychain_cdl writes the same circuit for other counts.
.SUBCKT zapla_dlychain CLK CLKD_B VDD VSS
MN0 d1 CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP0 d1 CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN1 d2 d1 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP1 d2 d1 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN2 d3 d2 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP2 d3 d2 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN3 d4 d3 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP3 d4 d3 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN4 CLKD_B d4 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP4 CLKD_B d4 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
.ENDS
