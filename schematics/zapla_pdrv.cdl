* zapla_pdrv: product-line driver with conditional evaluation. While CLK is high MD
* pre-discharges a; while CLK is low MPC and MPX (in series, each a little over twice
* the Blair pull-up, so the pair drives as one) pull a up unless a crosspoint pulls it down.
* MPX opens when zapla_condeval raises cut, ending the short-circuit current.
.SUBCKT zapla_pdrv a CLK cut VDD VSS
MPC m CLK VDD VDD sg13_lv_pmos W=0.70u L=0.13u
MPX a cut m VDD sg13_lv_pmos W=0.70u L=0.13u
MD a CLK VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS
