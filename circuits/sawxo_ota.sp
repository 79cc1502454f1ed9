* sawxo_ota: placeholder, not designed yet.
.subckt sawxo_ota XIN XOUT IBIAS VDD VSS
RPLACEHOLDER VDD VSS 1G
.ends sawxo_ota
