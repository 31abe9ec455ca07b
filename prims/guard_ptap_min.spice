* guard_ptap_min: written by scripts/write_schematic.tcl from prims/guard_ptap_min.params
.subckt guard_ptap_min B
.ends guard_ptap_min
