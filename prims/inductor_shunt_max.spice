* inductor_shunt_max: written by scripts/write_schematic.tcl from prims/inductor_shunt_max.params
.subckt inductor_shunt_max LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=2u d=350u nr_r=1 turns=6 cs=218.5f tm1_shunt=1
.ends inductor_shunt_max
