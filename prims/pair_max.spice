* pair_max: written by scripts/write_schematic.tcl from prims/pair_max.params
.subckt pair_max DA DB GA GB S B
XM1 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=3.8p pd=0.38u ps=10.76u
XM2 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM3 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM4 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM5 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM6 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM7 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM8 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM9 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM10 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM11 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM12 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM13 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM14 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM15 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM16 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM17 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM18 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM19 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM20 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM21 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM22 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM23 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM24 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM25 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM26 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM27 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM28 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM29 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM30 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM31 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM32 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM33 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM34 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM35 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM36 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM37 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM38 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM39 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM40 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM41 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM42 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM43 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM44 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM45 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM46 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM47 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM48 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM49 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM50 DA GA S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM51 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM52 DB GB S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM53 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM54 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM55 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM56 S B S B sg13_hv_nmos w=10u l=2u ad=3.8p as=1.9p pd=10.76u ps=0.38u
.ends pair_max
