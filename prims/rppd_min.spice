* rppd_min: written by scripts/write_schematic.tcl from prims/rppd_min.params
.subckt rppd_min PLUS MINUS B
XR1 PLUS MINUS B rppd w=0.5u l=0.5u b=0 ps=0.4u
.ends rppd_min
