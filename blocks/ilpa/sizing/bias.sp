ILPA sizing: bias replica at the quiescent density

@HEADER@
.include devices.spice

Xreplica bias bias 0 0 replica
Ireference 0 bias dc @REFERENCE_A@

.control
op
let bias_v = v(bias)
echo "bias_v = $&bias_v"
.endc

.end
