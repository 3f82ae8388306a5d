* zapla_and_1: AND-plane crosspoint, literal x (input true). The NOR-type AND plane pulls the
* product line a low when the literal is false, so the NMOS sits on the complement line xc.
.SUBCKT zapla_and_1 a xt xc VSS
MN0 a xc VSS VSS sg13_lv_nmos W=0.60u L=0.13u
.ENDS
