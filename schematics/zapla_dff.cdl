* zapla_dff: positive-edge static D flip-flop from clocked inverters. clkb = !CLK. The master
* (m1 = !D, m2 = !m1) is transparent while CLK is low and holds through its feedback clocked
* inverter while CLK is high; the slave (s1 = !m2, Q = !s1) is transparent while CLK is high and
* holds while CLK is low, so Q takes D at CLK's rising edge. Every storage node is driven
* statically in both clock phases (no floating node for a strike to discharge). Written independently of the layout.
.SUBCKT zapla_dff CLK D Q VDD VSS
* clock inverter
MNC clkb CLK VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MPC clkb CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* master input, on while CLK is low
MN1 n1 D VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MN2 m1 clkb n1 VSS sg13_lv_nmos W=0.40u L=0.13u
MP1 p1 D VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MP2 m1 CLK p1 VDD sg13_lv_pmos W=0.60u L=0.13u
* master feedback, on while CLK is high
MN3 m1 CLK n2 VSS sg13_lv_nmos W=0.40u L=0.13u
MN4 n2 m2 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP3 m1 clkb p2 VDD sg13_lv_pmos W=0.60u L=0.13u
MP4 p2 m2 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* m2 = !m1
MN5 m2 m1 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP5 m2 m1 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* slave input, on while CLK is high
MN6 n3 m2 VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MN7 s1 CLK n3 VSS sg13_lv_nmos W=0.40u L=0.13u
MP6 p3 m2 VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MP7 s1 clkb p3 VDD sg13_lv_pmos W=0.60u L=0.13u
* slave feedback, on while CLK is low
MN8 s1 clkb n4 VSS sg13_lv_nmos W=0.40u L=0.13u
MN9 n4 Q VSS VSS sg13_lv_nmos W=0.40u L=0.13u
MP8 s1 CLK p4 VDD sg13_lv_pmos W=0.60u L=0.13u
MP9 p4 Q VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* output Q = !s1, inv_1 drive
MN10 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP10 Q s1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
