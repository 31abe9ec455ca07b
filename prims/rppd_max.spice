* rppd_max: written by scripts/write_schematic.tcl from prims/rppd_max.params
.subckt rppd_max PLUS MINUS B
XR1 PLUS MINUS B rppd w=1u l=20u b=19 ps=0.4u
.ends rppd_max
