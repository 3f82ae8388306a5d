* zapla_setf: delay-and-guard-gate SET filter, Y = A; a pulse on A narrower than the delay never
* reaches Y. Two long-channel inverters (L 0.30) give Ad; the guard gate (an inverting C-element)
* drives gb only while A and Ad agree; the output inverter gives Y and a weak long-channel keeper
* (Y -> gb) holds gb while they disagree. In each series pair Ad sits next to the rail and A next
* to gb. Written from the circuit, independently of the layout.
.SUBCKT zapla_setf A Y VDD VSS
* delay element: A -> d1 -> Ad
MN1 d1 A VSS VSS sg13_lv_nmos W=0.37u L=0.30u
MP1 d1 A VDD VDD sg13_lv_pmos W=0.50u L=0.30u
MN2 Ad d1 VSS VSS sg13_lv_nmos W=0.37u L=0.30u
MP2 Ad d1 VDD VDD sg13_lv_pmos W=0.50u L=0.30u
* guard gate: gb pulled low only when A = Ad = 1, high only when A = Ad = 0
MN3 n1 Ad VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MN4 gb A n1 VSS sg13_lv_nmos W=0.50u L=0.13u
MP3 p1 Ad VDD VDD sg13_lv_pmos W=1.20u L=0.13u
MP4 gb A p1 VDD sg13_lv_pmos W=1.20u L=0.13u
* output inverter gb -> Y
MN5 Y gb VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 Y gb VDD VDD sg13_lv_pmos W=0.75u L=0.13u
* weak keeper Y -> gb
MN6 gb Y VSS VSS sg13_lv_nmos W=0.37u L=0.50u
MP6 gb Y VDD VDD sg13_lv_pmos W=0.37u L=0.50u
.ENDS
