ILPA lock step: the chosen code driven at one injection frequency, -6 dBm available

.include $HEADER
.include $NETLIST
.include $START

* supplies through their bond wires
Vvdd pa_supply 0 dc {vdd}
Lvdd pa_supply pa_wire 1n
Rvdd pa_wire vddpa 0.1
Vvddh h_supply 0 dc {vddh}
Lvddh h_supply h_wire 1n
Rvddh h_wire vddh 0.1

* controls at the chosen code, RF from 50 ohm
Ven_bias en_bias 0 dc {vddh}
Ven_inj en_inj 0 dc {vddh}
Vtrim0 trim0 0 dc $TRIM0
Vtrim1 trim1 0 dc $TRIM1
Vtrim2 trim2 0 dc $TRIM2
Vrf rf_emf 0 dc 0 sin(0 0.317 $FREQUENCY 0 0 0)
Rrf rf_emf rfin 50

Xdut vddpa vddh 0 rfin rfout en_bias en_inj trim0 trim1 trim2 ilpa
Rload rfout 0 50

.control
set numdgt=10
tran $STEP $STOP $KEEP $STEP
linearize v(rfout) v(xdut.gate)
wrdata lock_step.txt v(rfout) v(xdut.gate)
.endc

.end
