ILPA sizing: switch and trim switch values at the bias point

@HEADER@
.include devices.spice

* bias reference and replica, as the stage has them
Vhigh high 0 dc {vddh}
Xreference high 0 bias 0 ilpa_bias_ref
Xreplica bias bias 0 0 replica

* threshold by constant current, 100 nA x W / L
Xthreshold threshold threshold 0 0 finger
Ithreshold 0 threshold dc @THRESHOLD_FINGER_A@

* switch at its bias, drain at VDDPA
Xswitch drain gate 0 0 switch
Vdrain drain 0 dc {vdd} ac 0
Vgate gate gatebias dc 0 ac 1
Egate gatebias 0 bias 0 1

* on-resistance, gate at the bias plus the mean of the half-cosine swing
Xon ondrain ongate 0 0 switch
Von ondrain 0 dc 0.05
Bon ongate 0 v = v(bias) + @ON_DRIVE_V@

* one trim finger with VDDH on its gate
Xtrim trimdrain trimgate 0 0 trimfinger
Vtrim trimdrain 0 dc 0.05
Vtrimgate trimgate 0 dc {vddh}

.control
op
let bias_v = v(bias)
let reference_ua = -i(Vhigh) * 1e6
let threshold_v = v(threshold)
let quiescent_ma = -i(Vdrain) * 1e3
let on_ohm = 0.05 / (-i(Von))
let trim_finger_ohm = 0.05 / (-i(Vtrim))
echo "bias_v = $&bias_v"
echo "reference_ua = $&reference_ua"
echo "threshold_v = $&threshold_v"
echo "quiescent_ma = $&quiescent_ma"
echo "on_ohm = $&on_ohm"
echo "trim_finger_ohm = $&trim_finger_ohm"

ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2 * pi * frequency
let gate_current = -i(Vgate)
let drain_current = -i(Vdrain)
let gate_ms = real(gate_current) * 1e3
let gate_pf = imag(gate_current) / omega * 1e12
let gm_ms = real(drain_current) * 1e3
let cgd_pf = -imag(drain_current) / omega * 1e12
echo "gate_ms = $&gate_ms"
echo "gate_pf = $&gate_pf"
echo "gm_ms = $&gm_ms"
echo "cgd_pf = $&cgd_pf"
.endc

.end
