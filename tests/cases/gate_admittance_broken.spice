* switch_max with a device the kit does not have
.subckt switch_max D G S B
XM1 D G S B sg13_hv_nmos_missing w=10u l=1u
.ends switch_max
