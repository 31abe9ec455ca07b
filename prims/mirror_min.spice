* mirror_min: written by scripts/write_schematic.tcl from prims/mirror_min.params
.subckt mirror_min IN OUT S B
XM1 S B S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.114p pd=0.38u ps=1.06u
XM2 S B S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM3 IN IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM4 IN IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM5 OUT IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM6 OUT IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM7 OUT IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM8 OUT IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM9 IN IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM10 IN IN S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM11 S B S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM12 S B S B sg13_hv_pmos w=0.3u l=0.4u ad=0.114p as=0.057p pd=1.06u ps=0.38u
.ends mirror_min
