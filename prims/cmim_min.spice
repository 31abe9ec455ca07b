* cmim_min: written by scripts/write_schematic.tcl from prims/cmim_min.params
.subckt cmim_min T B
XC1 T B cap_cmim w=2u l=2u
.ends cmim_min
