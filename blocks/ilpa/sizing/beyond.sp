ILPA sizing: impedance beyond the drain's shunt capacitance, over frequency

@HEADER@
.include devices.spice

@NETWORK@

* one ampere into the drain, so that v(drain) is its impedance
Idrive 0 drain dc 0 ac 1

.control
op
ac lin @POINTS@ @START@ @STOP@
let omega = 2 * pi * frequency
let z = 1 / (1 / v(drain) - j(omega * @FEED_END_F@))
let z_real = real(z)
let z_imag = imag(z)
wrdata beyond.txt z_real z_imag
let points = length(frequency)
echo "points = $&points"
.endc

.end
