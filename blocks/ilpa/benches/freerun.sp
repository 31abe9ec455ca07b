ILPA freerun: no injection, the code that the trim search chooses, frequency from zero crossings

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
.include $ROOT/benches/lib/trim_search.ctl

* the free run at the chosen code, 240 periods
setplot const
.include $ROOT/blocks/ilpa/benches/sizing.ctl
let freerun_periods = 240
let freerun_stop = freerun_periods * trim_period
let freerun_step = trim_period / 64
alter ven_inj dc = 0
alter @vrf[sin] = [ 0 0 $&trim_carrier_hz 0 0 0 ]
alter @ikick[pulse] = [ 0 $&trim_kick_a $&trim_kick_delay 10p 10p $&trim_kick_width ]
tran $&freerun_step $&freerun_stop 0 $&freerun_step
.include $ROOT/benches/lib/trim_free.ctl
setplot const
if trim_run_free eq 1
  let freq_mhz = trim_run_hz / 1e6
  let eq3_error_pct = 100 * abs(trim_run_hz - eq3_tt_hz) / eq3_tt_hz
  echo "freq_mhz = $&freq_mhz"
  echo "eq3_error_pct = $&eq3_error_pct"
else
  echo "freerun: the stage does not run free at code $&trim_code (growth $&trim_run_growth)"
end
.endc

.end
