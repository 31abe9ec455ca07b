* Trim search: .include $ROOT/benches/lib/trim_search.ctl inside .control, because ngspice's source would replace the circuit
* Needs Vvddh, Vtrim0-2, Ven_bias, Ven_inj, Vrf (EMF behind 50 ohm to rfin), Ikick 0 xdut.gate, and reads v(rfout), v(xdut.gate)
* Leaves the trims at the chosen code, EN_BIAS and EN_INJ high, Vrf at -6 dBm available and Ikick off
.include trim_settings.ctl
let trim_high_v = @vvddh[dc]
let trim_free_hz = vector(8) * 0
let trim_runs_free = vector(8) * 0 - 1
let trim_driven_v = vector(8) * 0 - 1

* free calibration: EN_INJ low, no RF, a kick into the gate
alter ven_bias dc = trim_high_v
alter ven_inj dc = 0
alter @vrf[sin] = [ 0 0 $&trim_carrier_hz 0 0 0 ]
alter @ikick[pulse] = [ 0 $&trim_kick_a $&trim_kick_delay 10p 10p $&trim_kick_width ]
let trim_index = 0
while trim_index lt 8
  let trim_set_code = trim_index
.include trim_set.ctl
  tran $&trim_step $&trim_free_stop 0 $&trim_step
.include trim_free.ctl
  destroy $trim_run_plot
  setplot const
  let trim_runs_free[trim_index] = trim_run_free
  let trim_free_hz[trim_index] = trim_run_hz
  echo "trim search: code $&trim_index free, growth $&trim_run_growth, late swing $&trim_run_late_v V, runs free $&trim_run_free, $&trim_run_hz Hz"
  let trim_index = trim_index + 1
end

* driven calibration where no code runs free
alter @ikick[pulse] = [ 0 0 $&trim_kick_delay 10p 10p $&trim_kick_width ]
alter ven_inj dc = trim_high_v
alter @vrf[sin] = [ 0 $&trim_rf_v $&trim_carrier_hz 0 0 0 ]
if vecmax(trim_runs_free) eq 0
  let trim_index = 0
  while trim_index lt 8
    let trim_set_code = trim_index
.include trim_set.ctl
    tran $&trim_step $&trim_driven_stop 0 $&trim_step
.include trim_driven.ctl
    destroy $trim_run_plot
    setplot const
    let trim_driven_v[trim_index] = trim_run_v
    echo "trim search: code $&trim_index driven, fundamental $&trim_run_v V"
    let trim_index = trim_index + 1
  end
end

.include trim_choose.ctl

* chosen code for the bench that follows
if trim_code ge 0
  let trim_set_code = trim_code
.include trim_set.ctl
end
