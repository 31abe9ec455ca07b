* switch_min: written by scripts/write_schematic.tcl from prims/switch_min.params
.subckt switch_min D G S B
XM1 D G S B sg13_hv_pmos w=0.3u l=0.4u ad=0.114p as=0.114p pd=1.06u ps=1.06u
.ends switch_min
