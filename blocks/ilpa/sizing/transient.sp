ILPA sizing: the whole stage in a transient run

@HEADER@
.include devices.spice

@NETWORK@

Xswitch drain gate 0 0 switch

* gate tank
Xtank gate bias 0 inductor2 @TANK@
Xbias_capacitor bias 0 cap_cmim w=@BIAS_SIDE@ l=@BIAS_SIDE@
Xcoupling gate 0 cap_cmim w=@COUPLING_SIDE@ l=@COUPLING_SIDE@
@FIXED@
@TRIM@

* stand-in for the preamplifier: its injected current, and a kick
Iinject 0 gate dc 0 sin(0 @INJECTION_A@ @FREQUENCY@ 0 0 0)
Ikick 0 gate dc 0 pulse(0 @KICK_A@ @KICK_DELAY@ 10p 10p @KICK_WIDTH@)

.control
op
let quiescent_ma = -i(Vpa) * 1e3
let quiescent_vddh_ma = -i(Vh) * 1e3
echo "quiescent_ma = $&quiescent_ma"
echo "quiescent_vddh_ma = $&quiescent_vddh_ma"
tran @STEP@ @STOP@ 0 @STEP@
let feed = i(Vfeed)
let pa = -i(Vpa)
let high = -i(Vh)
linearize v(out) v(drain) v(gate) feed pa high
wrdata wave.txt v(out) v(drain) v(gate) feed pa high
.endc

.end
