ILPA sizing: drain capacitance of the stage's switch, extracted and as written

@HEADER@
.include extracted.spice
.include devices.spice

* every gate off and AC grounded
Xextracted extracted_drain 0 0 0 switch_ilpa
Vextracted extracted_drain 0 dc {drain_v} ac 1
Xschematic schematic_drain 0 0 0 switch
Vschematic schematic_drain 0 dc {drain_v} ac 1
Xtrim trim_drain 0 0 0 trimfinger
Vtrim trim_drain 0 dc {drain_v} ac 1

.param drain_v = {vdd}

.control
ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2 * pi * frequency
let extracted_pf = imag(-i(Vextracted)) / omega * 1e12
let schematic_pf = imag(-i(Vschematic)) / omega * 1e12
echo "extracted_pf = $&extracted_pf"
echo "schematic_pf = $&schematic_pf"

alterparam drain_v = @TRIM_OFF_V@
reset
ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2 * pi * frequency
let trim_pf = imag(-i(Vtrim)) / omega * 1e12
echo "trim_finger_off_pf = $&trim_pf"
.endc

.end
