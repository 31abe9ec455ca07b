* guard_ntap_max: written by scripts/write_schematic.tcl from prims/guard_ntap_max.params
.subckt guard_ntap_max VDD
.ends guard_ntap_max
