* rppd_hand with a resistor the kit does not have
.subckt rppd_hand PLUS MINUS B
XR1 PLUS MINUS B rppd_none w=0.5u l=2u b=2 ps=0.4u
.ends rppd_hand
