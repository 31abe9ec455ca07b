ILPA sizing: G1 and the drain's impedance with a drain-to-gate capacitor

@HEADER@
.include devices.spice

@NETWORK@

Xswitch drain gate 0 0 switch
Vgate gate gatebias dc 0 ac 1
Egate gatebias 0 bias_reference 0 1
Idrain 0 drain dc 0 ac 0

.control
ac lin 1 @FREQUENCY@ @FREQUENCY@
let g1_ms = real(-i(Vgate)) * 1e3
echo "g1_ms = $&g1_ms"

* the drain's impedance and the gate's current with the gate at AC ground
alter @Vgate[acmag] = 0
alter @Idrain[acmag] = 1
ac lin 1 @FREQUENCY@ @FREQUENCY@
let zd_real = real(v(drain))
let zd_imag = imag(v(drain))
let y12 = -i(Vgate) / v(drain)
let y12_real_ms = real(y12) * 1e3
let y12_imag_ms = imag(y12) * 1e3
echo "zd_real = $&zd_real"
echo "zd_imag = $&zd_imag"
echo "y12_real_ms = $&y12_real_ms"
echo "y12_imag_ms = $&y12_imag_ms"
.endc

.end
