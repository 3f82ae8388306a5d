* zapla_inbuf: complementing input buffer of the PLA: XC = !A (first stage), XT = !XC = A.
* They drive the AND plane's complement and true poly lines. Written independently of the layout.
.SUBCKT zapla_inbuf A XC XT VDD VSS
MN0 XC A VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 XC A VDD VDD sg13_lv_pmos W=0.75u L=0.13u
MN1 XT XC VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 XT XC VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
