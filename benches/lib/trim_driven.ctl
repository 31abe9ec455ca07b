* Driven run of one code, from the current transient plot: sets trim_run_v
set trim_run_plot = $curplot
linearize v(rfout)
let trim_end = time[length(time) - 1]
let trim_in = time ge (trim_end - trim_late_periods * trim_period + trim_step / 2)

* fundamental at RFOUT over the whole periods of the late window, less its mean
let trim_level = mean(trim_in * v(rfout)) / mean(trim_in)
let trim_phase = 2 * pi * trim_carrier_hz * time
let trim_real = 2 * mean(trim_in * (v(rfout) - trim_level) * cos(trim_phase)) / mean(trim_in)
let trim_imaginary = 2 * mean(trim_in * (v(rfout) - trim_level) * sin(trim_phase)) / mean(trim_in)
let trim_run_v = sqrt(trim_real * trim_real + trim_imaginary * trim_imaginary)

let trim_swing = vecmax(trim_in * v(rfout) - (1 - trim_in) * 1e6) - vecmin(trim_in * v(rfout) + (1 - trim_in) * 1e6)
if trim_swing lt trim_flat_v
  echo "Error: trim search: RFOUT is flat in a driven run, no fundamental"
  let trim_run_v = -1
end

* result into the const plot, then back to the run
set trim_lin_plot = $curplot
setplot const
let trim_run_v = {$trim_lin_plot}.trim_run_v
destroy $trim_lin_plot
setplot $trim_run_plot
