* rppd_hand at twice its width
.subckt rppd_hand PLUS MINUS B
XR1 PLUS MINUS B rppd w=1u l=2u b=2 ps=0.4u
.ends rppd_hand
