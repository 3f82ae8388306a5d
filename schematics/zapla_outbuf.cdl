* zapla_outbuf: OR-plane output: MPB precharges b while CLK is high (clkb low), a weak keeper
* holds b high through evaluation unless a crosspoint pulls it down, and out = !b.
.SUBCKT zapla_outbuf b CLK out VDD VSS
MNC clkb CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPC clkb CLK VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MPB b clkb VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MPK b out VDD VDD sg13_lv_pmos W=0.15u L=0.50u
MN0 out b VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 out b VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
