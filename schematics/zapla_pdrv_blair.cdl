* zapla_pdrv_blair: Blair-style pre-discharge driver, the comparison option: the pull-up MPC stays
* on for the whole evaluation phase, fighting any crosspoint that holds A low. Written independently of the layout.
.SUBCKT zapla_pdrv_blair CLK A VDD VSS
MPC A CLK VDD VDD sg13_lv_pmos W=0.40u L=0.13u
MD A CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
.ENDS
