* Trim search settings, kept in the const plot so that every run's plot sees them
setplot const

* carrier and time step
let trim_carrier_hz = 2.4e9
* The search steps at 32 points a period, half the benches' 64, because it
* makes 16 runs at 125 C and at tt and only compares codes; every measured
* state after it runs at 64.
let trim_points = 32
let trim_period = 1 / trim_carrier_hz
let trim_step = trim_period / trim_points

* free runs
let trim_free_periods = 40
let trim_free_stop = trim_free_periods * trim_period
let trim_early_first = 4
let trim_early_last = 11
let trim_late_periods = 16
let trim_growth_min = 1.1
let trim_swing_min_v = 0.2
let trim_kick_a = 1e-3
let trim_kick_delay = 0.1e-9
let trim_kick_width = 0.2e-9

* driven runs, -6 dBm available from 50 ohm
let trim_driven_periods = 32
let trim_driven_stop = trim_driven_periods * trim_period
let trim_rf_v = 0.317

* Below this swing RFOUT counts as flat. The solver leaves far less on a still
* node, and a working stage far more.
let trim_flat_v = 1e-6
