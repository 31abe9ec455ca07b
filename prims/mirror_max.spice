* mirror_max: written by scripts/write_schematic.tcl from prims/mirror_max.params
.subckt mirror_max IN OUT S B
XM1 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=3.8p pd=0.38u ps=10.76u
XM2 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM3 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM4 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM5 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM6 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM7 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM8 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM9 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM10 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM11 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM12 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM13 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM14 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM15 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM16 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM17 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM18 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM19 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM20 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM21 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM22 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM23 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM24 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM25 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM26 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM27 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM28 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM29 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM30 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM31 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM32 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM33 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM34 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM35 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM36 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM37 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM38 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM39 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM40 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM41 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM42 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM43 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM44 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM45 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM46 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM47 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM48 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM49 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM50 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM51 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM52 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM53 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM54 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM55 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM56 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM57 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM58 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM59 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM60 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM61 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM62 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM63 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM64 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM65 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM66 IN IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM67 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM68 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM69 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM70 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM71 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM72 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM73 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM74 OUT IN S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM75 S B S B sg13_hv_nmos w=10u l=2u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM76 S B S B sg13_hv_nmos w=10u l=2u ad=3.8p as=1.9p pd=10.76u ps=0.38u
.ends mirror_max
