* pair_min: written by scripts/write_schematic.tcl from prims/pair_min.params
.subckt pair_min DA DB GA GB S B
XM1 S B S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.114p pd=0.38u ps=1.06u
XM2 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM3 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM4 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM5 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM6 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM7 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM8 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM9 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM10 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM11 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM12 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM13 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM14 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM15 DA GA S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM16 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM17 DB GB S B sg13_hv_pmos w=0.3u l=0.4u ad=0.057p as=0.057p pd=0.38u ps=0.38u
XM18 S B S B sg13_hv_pmos w=0.3u l=0.4u ad=0.114p as=0.057p pd=1.06u ps=0.38u
.ends pair_min
