* rppd_hand with its 6 um of segments in two, one bend fewer
.subckt rppd_hand PLUS MINUS B
XR1 PLUS MINUS B rppd w=0.5u l=3u b=1 ps=0.4u
.ends rppd_hand
