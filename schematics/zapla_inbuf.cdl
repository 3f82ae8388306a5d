* zapla_inbuf: complementing input buffer: xc = !x, xt = !xc, driving the AND plane's poly lines.
.SUBCKT zapla_inbuf x xt xc VDD VSS
MN0 xc x VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 xc x VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MN1 xt xc VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 xt xc VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
