* zapla_tap: substrate (ptap) and NWell (ntap) ties only; no devices. Written by hand.
.SUBCKT zapla_tap VDD VSS
.ENDS
