* inductor_shunt_min: written by scripts/write_schematic.tcl from prims/inductor_shunt_min.params, as its extracted netlist
.subckt inductor_shunt_min LA LB VSS
XL1 LA LB VSS inductor2 w=2u s=2u d=26.11u nr_r=1 turns=2 cs=0 tm1_shunt=1
C1 LA VSS 3.86f
C2 LB VSS 3.86f
.ends inductor_shunt_min
