ILPA lock: the trim search, for the lock steps that follow at the chosen code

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

* controls, RF from 50 ohm and the kick
Ven_bias en_bias 0 dc {vddh}
Ven_inj en_inj 0 dc 0
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim2 trim2 0 dc 0
Vrf rf_emf 0 dc 0 sin(0 0 2.4g 0 0 0)
Rrf rf_emf rfin 50
Ikick 0 xdut.gate dc 0

Xdut vddpa vddh 0 rfin rfout en_bias en_inj trim0 trim1 trim2 ilpa
Rload rfout 0 50

.control
set numdgt=10
.include $ROOT/benches/lib/trim_search.ctl

* the chosen code's own frequency, where it runs free
setplot const
if trim_free eq 1
  let lock_free_hz = trim_free_hz[trim_code]
  echo "free_hz = $&lock_free_hz"
end
.endc

.end
