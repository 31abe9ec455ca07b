* guard_ntap_min: written by scripts/write_schematic.tcl from prims/guard_ntap_min.params
.subckt guard_ntap_min VDD
.ends guard_ntap_min
