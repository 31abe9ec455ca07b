* inductor_max: written by scripts/write_schematic.tcl from prims/inductor_max.params, as its extracted netlist
.subckt inductor_max LA LB VSS
XL1 LA LB VSS inductor2 w=8u s=2u d=350u nr_r=1 turns=6 cs=0
C1 LA VSS 124f
C2 LB VSS 124f
.ends inductor_max
