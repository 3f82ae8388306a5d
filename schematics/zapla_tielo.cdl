* zapla_tielo: LO = 0. The diode-connected PMOS holds the common gate p at VDD, so the NMOS
* pulls LO to VSS; LO drives no gate. Written independently of the layout.
.SUBCKT zapla_tielo LO VDD VSS
MN0 LO p VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP0 p p VDD VDD sg13_lv_pmos W=0.84u L=0.13u
.ENDS
