* zapla_condeval: the minimum-size inverter and NOR of conditional evaluation. The inverter turns
* the delay chain's clkd_b into this line's clkd; cut = NOR(clkd, a): low while the delayed clock
* is still high, then high only if a stayed low, which opens the pull-up in zapla_pdrv.
.SUBCKT zapla_condeval a clkd_b cut VDD VSS
MNI clkd clkd_b VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPI clkd clkd_b VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MN1 cut clkd VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 cut a VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP1 n1 clkd VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MP2 cut a n1 VDD sg13_lv_pmos W=0.60u L=0.13u
.ENDS
