* cmim_max: written by scripts/write_schematic.tcl from prims/cmim_max.params
.subckt cmim_max T B
XC1 T B cap_cmim w=30u l=30u
XC2 T B cap_cmim w=30u l=30u
XC3 T B cap_cmim w=30u l=30u
XC4 T B cap_cmim w=30u l=30u
XC5 T B cap_cmim w=30u l=30u
XC6 T B cap_cmim w=30u l=30u
XC7 T B cap_cmim w=30u l=30u
XC8 T B cap_cmim w=30u l=30u
XC9 T B cap_cmim w=30u l=30u
XC10 T B cap_cmim w=30u l=30u
XC11 T B cap_cmim w=30u l=30u
XC12 T B cap_cmim w=30u l=30u
XC13 T B cap_cmim w=30u l=30u
XC14 T B cap_cmim w=30u l=30u
XC15 T B cap_cmim w=30u l=30u
XC16 T B cap_cmim w=30u l=30u
XC17 T B cap_cmim w=30u l=30u
XC18 T B cap_cmim w=30u l=30u
XC19 T B cap_cmim w=30u l=30u
XC20 T B cap_cmim w=30u l=30u
XC21 T B cap_cmim w=30u l=30u
XC22 T B cap_cmim w=30u l=30u
XC23 T B cap_cmim w=30u l=30u
XC24 T B cap_cmim w=30u l=30u
XC25 T B cap_cmim w=30u l=30u
XC26 T B cap_cmim w=30u l=30u
XC27 T B cap_cmim w=30u l=30u
XC28 T B cap_cmim w=30u l=30u
XC29 T B cap_cmim w=30u l=30u
XC30 T B cap_cmim w=30u l=30u
XC31 T B cap_cmim w=30u l=30u
XC32 T B cap_cmim w=30u l=30u
XC33 T B cap_cmim w=30u l=30u
XC34 T B cap_cmim w=30u l=30u
XC35 T B cap_cmim w=30u l=30u
XC36 T B cap_cmim w=30u l=30u
XC37 T B cap_cmim w=30u l=30u
XC38 T B cap_cmim w=30u l=30u
XC39 T B cap_cmim w=30u l=30u
XC40 T B cap_cmim w=30u l=30u
XC41 T B cap_cmim w=30u l=30u
XC42 T B cap_cmim w=30u l=30u
XC43 T B cap_cmim w=30u l=30u
XC44 T B cap_cmim w=30u l=30u
XC45 T B cap_cmim w=30u l=30u
XC46 T B cap_cmim w=30u l=30u
XC47 T B cap_cmim w=30u l=30u
XC48 T B cap_cmim w=30u l=30u
XC49 T B cap_cmim w=30u l=30u
XC50 T B cap_cmim w=30u l=30u
XC51 T B cap_cmim w=30u l=30u
XC52 T B cap_cmim w=30u l=30u
XC53 T B cap_cmim w=30u l=30u
XC54 T B cap_cmim w=30u l=30u
XC55 T B cap_cmim w=30u l=30u
XC56 T B cap_cmim w=30u l=30u
XC57 T B cap_cmim w=30u l=30u
XC58 T B cap_cmim w=30u l=30u
XC59 T B cap_cmim w=30u l=30u
XC60 T B cap_cmim w=30u l=30u
XC61 T B cap_cmim w=30u l=30u
XC62 T B cap_cmim w=30u l=30u
XC63 T B cap_cmim w=30u l=30u
XC64 T B cap_cmim w=30u l=30u
.ends cmim_max
