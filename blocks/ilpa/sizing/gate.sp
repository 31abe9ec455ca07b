ILPA sizing: admittance at the gate of the block, one AC point

@HEADER@
.include block.spice

@BODY@

* supplies through their bond wires, logic levels and the load
Vpa pa_supply 0 dc {vdd}
Lpa_wire pa_supply pa_wire @WIRE_H@
Rpa_wire pa_wire VDDPA @WIRE_OHM@
Vh h_supply 0 dc {vddh}
Lh_wire h_supply h_wire @WIRE_H@
Rh_wire h_wire VDDH @WIRE_OHM@
Vvss VSS 0 dc 0
Ven_bias EN_BIAS 0 dc {vddh}
Ven_inj EN_INJ 0 dc @EN_INJ@
Vtrim0 TRIM0 0 dc @TRIM0@
Vtrim1 TRIM1 0 dc @TRIM1@
Vtrim2 TRIM2 0 dc @TRIM2@
Rrf RFIN 0 50
Rload RFOUT 0 @LOAD_OHM@

* one ampere into the gate, so that v(gate) is its impedance
Iprobe 0 gate dc 0 ac 1

.control
op
ac lin 1 @FREQUENCY@ @FREQUENCY@
let y = 1 / v(gate)
let g_ms = real(y) * 1e3
let b_ms = imag(y) * 1e3
echo "g_ms = $&g_ms"
echo "b_ms = $&b_ms"
@BRANCHES@
.endc

.end
