ILPA sizing: the preamplifier alone, driving the gate tank's loss at 2.4 GHz

@HEADER@
.include devices.spice
.include preamp.spice

Vh vddh 0 dc {vddh}
Vpreamp vddh vddh_preamp dc 0
Ven en 0 dc {vddh}

* -6 dBm available from 50 ohm
Vrf rf_source 0 dc 0 sin(0 @RF_V@ @FREQUENCY@ 0 0 0)
Rrf rf_source rfin 50

Xpreamp rfin gate vddh_preamp en 0 preamp

* the gate tank at resonance: its loss
Vload gate load dc 0
Rload load 0 @LOAD_OHM@

.control
op
let quiescent_ma = i(Vpreamp) * 1e3
echo "quiescent_ma = $&quiescent_ma"
tran @STEP@ @STOP@ 0 @STEP@
let supply = i(Vpreamp)
let injected = i(Vload)
linearize injected v(gate) supply @PEAK_VECTORS@
wrdata wave.txt injected v(gate) supply @PEAK_VECTORS@
alter Ven dc = 0
op
let standby_na = i(Vpreamp) * 1e9
echo "standby_na = $&standby_na"
.endc

.end
