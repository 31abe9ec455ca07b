* Free run of one code, from the current transient plot: sets trim_run_free, trim_run_hz
set trim_run_plot = $curplot
linearize v(rfout) v(xdut.gate)
let trim_end = time[length(time) - 1]
let trim_periods = floor((trim_end + trim_step / 2) / trim_period)

* envelope: half the peak-to-peak of each period at the gate
* Samples outside a window are moved 1 MV away, out of reach of vecmax and vecmin.
let trim_early_v = 0
let trim_late_v = 0
let trim_period_index = trim_early_first
while trim_period_index lt trim_periods
  let trim_in = (time ge (trim_period_index * trim_period + trim_step / 2)) and (time lt ((trim_period_index + 1) * trim_period + trim_step / 2))
  let trim_swing = (vecmax(trim_in * v(xdut.gate) - (1 - trim_in) * 1e6) - vecmin(trim_in * v(xdut.gate) + (1 - trim_in) * 1e6)) / 2
  if trim_period_index le trim_early_last
    let trim_early_v = trim_early_v + trim_swing / (trim_early_last - trim_early_first + 1)
  end
  if trim_period_index ge (trim_periods - trim_late_periods)
    let trim_late_v = trim_late_v + trim_swing / trim_late_periods
  end
  let trim_period_index = trim_period_index + 1
  if (trim_period_index gt trim_early_last) and (trim_period_index lt (trim_periods - trim_late_periods))
    let trim_period_index = trim_periods - trim_late_periods
  end
end

* verdict
let trim_run_free = -1
let trim_run_hz = -1
let trim_run_growth = -1
if trim_periods lt (trim_early_last + 1 + trim_late_periods)
  echo "Error: trim search: a free run of $&trim_periods periods is too short to judge"
else
  if trim_early_v gt 0
    let trim_run_growth = trim_late_v / trim_early_v
    let trim_run_free = (trim_run_growth ge trim_growth_min) or (trim_late_v ge trim_swing_min_v)
  else
    echo "Error: trim search: the kick left no swing at the gate"
  end
end

* frequency from the rising crossings of the mean at RFOUT over the late window
if trim_run_free eq 1
  let trim_count = length(time)
  let trim_in = time ge (trim_end - trim_late_periods * trim_period + trim_step / 2)
  let trim_level = mean(trim_in * v(rfout)) / mean(trim_in)
  let trim_swing = vecmax(trim_in * v(rfout) - (1 - trim_in) * 1e6) - vecmin(trim_in * v(rfout) + (1 - trim_in) * 1e6)
  let trim_before = v(rfout)[0, trim_count - 2]
  let trim_after = v(rfout)[1, trim_count - 1]
  let trim_t_before = time[0, trim_count - 2]
  let trim_t_after = time[1, trim_count - 1]
  let trim_up = trim_in[0, trim_count - 2] and (trim_before lt trim_level) and (trim_after ge trim_level)
  let trim_crossing = trim_t_before + (trim_t_after - trim_t_before) * (trim_level - trim_before) / (trim_up * (trim_after - trim_before) + 1 - trim_up)
  let trim_crossings = floor(mean(trim_up) * length(trim_up) + 0.5)
  if trim_swing lt trim_flat_v
    echo "Error: trim search: RFOUT is flat in a free run, no frequency"
    let trim_run_free = -1
  else
    if trim_crossings ge 3
      let trim_first = vecmin(trim_up * trim_crossing + (1 - trim_up) * 1)
      let trim_last = vecmax(trim_up * trim_crossing)
      let trim_run_hz = (trim_crossings - 1) / (trim_last - trim_first)
    else
      echo "Error: trim search: $&trim_crossings crossings at RFOUT in a free run, no frequency"
      let trim_run_free = -1
    end
  end
end

* results into the const plot, then back to the run
set trim_lin_plot = $curplot
setplot const
let trim_run_free = {$trim_lin_plot}.trim_run_free
let trim_run_hz = {$trim_lin_plot}.trim_run_hz
let trim_run_growth = {$trim_lin_plot}.trim_run_growth
let trim_run_late_v = {$trim_lin_plot}.trim_late_v
destroy $trim_lin_plot
setplot $trim_run_plot
