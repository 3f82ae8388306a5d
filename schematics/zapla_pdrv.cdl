* zapla_pdrv: product-line driver with conditional evaluation. While CLK is high MD
* pre-discharges A; while CLK is low MPC and MPX (in series, each about twice the Blair pull-up,
* so the pair drives about as one) pull A up unless a crosspoint pulls it down. MPX opens when
* zapla_condeval raises CUT, ending the short-circuit current. Written independently of the layout.
.SUBCKT zapla_pdrv CLK CUT A VDD VSS
MPC m CLK VDD VDD sg13_lv_pmos W=0.85u L=0.13u
MPX A CUT m VDD sg13_lv_pmos W=0.85u L=0.13u
MD A CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
.ENDS
