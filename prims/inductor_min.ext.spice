* inductor_min: written by scripts/write_schematic.tcl from prims/inductor_min.params, as its extracted netlist
.subckt inductor_min LA LB VSS
XL1 LA LB VSS inductor2 w=2u s=2u d=26.11u nr_r=1 turns=2 cs=0
C1 LA VSS 3.007f
C2 LB VSS 3.007f
.ends inductor_min
