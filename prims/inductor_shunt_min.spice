* inductor_shunt_min: written by scripts/write_schematic.tcl from prims/inductor_shunt_min.params
.subckt inductor_shunt_min LA LB VSS
XL1 LA LB VSS inductor2 w=2u s=2u d=26.11u nr_r=1 turns=2 cs=3.86f tm1_shunt=1
.ends inductor_shunt_min
