* not a netlist: a cell with no subcircuit
XC1 T B cap_cmim w=
