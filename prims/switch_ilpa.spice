* switch_ilpa: written by scripts/write_schematic.tcl from prims/switch_ilpa.params
.subckt switch_ilpa D G S B
XM1 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=3.8p pd=0.38u ps=10.76u
XM2 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM3 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM4 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM5 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM6 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM7 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM8 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM9 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM10 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM11 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM12 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM13 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM14 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM15 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM16 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM17 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM18 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM19 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM20 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM21 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM22 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM23 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM24 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM25 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM26 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM27 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM28 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM29 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM30 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM31 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM32 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM33 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM34 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM35 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM36 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM37 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM38 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM39 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM40 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM41 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM42 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM43 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM44 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM45 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM46 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM47 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM48 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM49 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM50 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM51 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM52 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM53 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM54 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM55 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM56 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM57 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM58 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM59 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM60 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM61 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM62 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM63 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM64 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM65 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM66 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM67 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM68 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM69 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM70 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM71 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM72 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM73 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM74 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM75 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM76 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM77 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM78 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM79 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM80 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM81 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM82 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM83 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM84 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM85 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM86 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM87 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM88 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM89 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=1.9p pd=0.38u ps=0.38u
XM90 D G S B sg13_hv_nmos w=10u l=0.45u ad=1.9p as=3.8p pd=0.38u ps=10.76u
.ends switch_ilpa
