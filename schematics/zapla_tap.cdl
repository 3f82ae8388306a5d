* zapla_tap: substrate (ptap) and NWell (ntap) ties only; no devices. Written independently of the layout.
.SUBCKT zapla_tap VDD VSS
.ENDS
