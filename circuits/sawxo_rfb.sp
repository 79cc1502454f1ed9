* sawxo_rfb: placeholder, not designed yet.
.subckt sawxo_rfb XIN XOUT VDD VSS
RPLACEHOLDER VDD VSS 1G
.ends sawxo_rfb
