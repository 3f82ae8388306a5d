* zapla_condeval: the inverter and NOR of conditional evaluation (the NOR pull-up sized so CUT
* rises promptly once the delayed clock falls). The inverter turns
* the delay chain's CLKD_B into this line's clkd; CUT = NOR(clkd, A): low while the delayed clock
* is still high, then high only if A stayed low, which opens the pull-up in zapla_pdrv.
* Written independently of the layout.
.SUBCKT zapla_condeval A CLKD_B CUT VDD VSS
MNI clkd CLKD_B VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPI clkd CLKD_B VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN1 CUT clkd VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MN2 CUT A VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP1 n1 clkd VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP2 CUT A n1 VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
