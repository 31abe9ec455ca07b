ILPA sizing: the whole stage in a transient run

@HEADER@
.include devices.spice
.include preamp.spice

@NETWORK@

Xswitch drain gate 0 0 switch

* gate tank
Xtank gate bias 0 inductor2 @TANK@
Xbias_capacitor bias 0 cap_cmim w=@BIAS_SIDE@ l=@BIAS_SIDE@
@FIXED@
@TRIM@

* the preamplifier from VDDH, RFIN at -6 dBm available from 50 ohm when
* driven, EN_INJ and RFIN low and a kick into the gate when free
Vpreamp vddh vddh_preamp dc 0
Ven en 0 dc @EN_V@
Vrf rf_source 0 dc 0 sin(0 @RF_V@ @FREQUENCY@ 0 0 0)
Rrf rf_source rfin 50
Xpreamp rfin inject vddh_preamp en 0 preamp
Vinject inject gate dc 0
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
let preamp = i(Vpreamp)
let injected = i(Vinject)
linearize v(out) v(drain) v(gate) feed pa high preamp injected @PEAK_VECTORS@
wrdata wave.txt v(out) v(drain) v(gate) feed pa high preamp injected @PEAK_VECTORS@
.endc

.end
