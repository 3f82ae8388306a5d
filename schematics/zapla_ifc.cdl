* zapla_ifc: plane interface: c = a through two inverters, so the OR plane's gate line does not
* load the dynamic product node.
.SUBCKT zapla_ifc a c VDD VSS
MN0 an a VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 an a VDD VDD sg13_lv_pmos W=0.45u L=0.13u
MN1 c an VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 c an VDD VDD sg13_lv_pmos W=0.75u L=0.13u
.ENDS
