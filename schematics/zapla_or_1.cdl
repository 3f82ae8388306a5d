* zapla_or_1: OR-plane crosspoint, product in the output: the product line c pulls the
* precharged output line b low.
.SUBCKT zapla_or_1 b c VSS
MN0 b c VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS
