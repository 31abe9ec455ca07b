Gate admittance of switch_ilpa at 2.4 GHz

* switch_ilpa netlist, copied in beside the deck
.include switch.spice
.lib cornerMOShv.lib mos_tt
.temp 27

.param vgate = 0.9

* drain, source and bulk AC grounded
Xswitch 0 gate 0 0 switch_ilpa
Vgate gate 0 dc {vgate} ac 1

.control
ac lin 1 2.4e9 2.4e9

* current into the gate per volt of drive
let admittance = -i(Vgate)
let g_ms = real(admittance) * 1e3
let c_pf = imag(admittance) / (2 * pi * frequency) * 1e12
echo "g_ms = $&g_ms"
echo "c_pf = $&c_pf"
.endc

.end
