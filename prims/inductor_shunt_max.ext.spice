* inductor_shunt_max: written by scripts/write_schematic.tcl from prims/inductor_shunt_max.params, as its extracted netlist
.subckt inductor_shunt_max LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=2u d=350u nr_r=1 turns=6 cs=0 tm1_shunt=1
C1 LA VSS 218.5f
C2 LB VSS 218.5f
.ends inductor_shunt_max
