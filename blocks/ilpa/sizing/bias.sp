ILPA sizing: the bias reference and its replica

@HEADER@
.include devices.spice

Vhigh high 0 dc {vddh}
Venable enable_b 0 dc 0
Xreference high enable_b reference 0 ilpa_bias_ref
Vreplica reference bias dc 0
Xreplica bias bias 0 0 replica

.control
op
let bias_v = v(bias)
let replica_ua = i(Vreplica) * 1e6
let reference_ua = -i(Vhigh) * 1e6
echo "bias_v = $&bias_v"
echo "replica_ua = $&replica_ua"
echo "reference_ua = $&reference_ua"
let high_v = v(high)
alter Venable dc = $&high_v
op
let standby_na = -i(Vhigh) * 1e9
echo "standby_na = $&standby_na"
.endc

.end
