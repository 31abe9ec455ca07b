* guard_ptap_max: written by scripts/write_schematic.tcl from prims/guard_ptap_max.params
.subckt guard_ptap_max B
.ends guard_ptap_max
