* zapla_tmrdff: TMR flip-flop. D passes the delay-and-guard-gate filter (zapla_setf), so a
* transient on D shorter than the filter width never reaches the three flops together; three
* zapla_dff copies store it; the majority voter masks an upset in any one copy. Written independently of the layout.
.SUBCKT zapla_tmrdff CLK D Q VDD VSS
XF D df VDD VSS zapla_setf
X0 CLK df q0 VDD VSS zapla_dff
X1 CLK df q1 VDD VSS zapla_dff
X2 CLK df q2 VDD VSS zapla_dff
XV q0 q1 q2 Q VDD VSS zapla_maj3
.ENDS
