* zapla_and_0: AND-plane crosspoint, literal !x (input complement): NMOS on the true line xt.
.SUBCKT zapla_and_0 a xt xc VSS
MN0 a xt VSS VSS sg13_lv_nmos W=0.60u L=0.13u
.ENDS
