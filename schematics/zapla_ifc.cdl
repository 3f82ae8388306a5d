* zapla_ifc: plane interface: C = A through two inverters, so the OR plane's gate line does not
* load the dynamic product node. Written independently of the layout.
.SUBCKT zapla_ifc A C VDD VSS
MN0 an A VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP0 an A VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MN1 C an VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 C an VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
