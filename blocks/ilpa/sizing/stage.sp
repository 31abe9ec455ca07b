ILPA sizing: gate admittance of the power stage with L_t removed

@HEADER@
.include devices.spice

@NETWORK@

Xswitch drain gate 0 0 switch
Vgate gate gatebias dc 0 ac 1
Egate gatebias 0 bias_reference 0 1

.control
ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2 * pi * frequency
let gate_current = -i(Vgate)
let g1_ms = real(gate_current) * 1e3
let input_pf = imag(gate_current) / omega * 1e12
echo "g1_ms = $&g1_ms"
echo "input_pf = $&input_pf"

* the same over frequency, for its zero crossing
ac lin @POINTS@ @START@ @STOP@
let g1_real = real(-i(Vgate))
wrdata g1.txt g1_real
let points = length(frequency)
echo "points = $&points"
.endc

.end
