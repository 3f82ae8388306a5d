* zapla_outbuf: OR-plane output: MPB precharges B while CLK is high (clkb low), the weak keeper MPK
* (L 1.0) holds B high through evaluation unless a crosspoint pulls it down, and OUT = !B.
* Written independently of the layout.
.SUBCKT zapla_outbuf CLK OUT B VDD VSS
MNC clkb CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC clkb CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MPB B clkb VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MPK B OUT VDD VDD sg13_lv_pmos W=0.50u L=1.00u
MN0 OUT B VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 OUT B VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
