* zapla_pdrv_blair: Blair-style pre-discharge driver, the comparison option: the pull-up MPC stays
* on for the whole evaluation phase, fighting any crosspoint that holds a low.
.SUBCKT zapla_pdrv_blair a CLK VDD VSS
MPC a CLK VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MD a CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS
