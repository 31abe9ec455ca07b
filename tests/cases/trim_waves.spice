* Made-up waveforms at RFOUT and at the gate for the trim search measurements

* growing at 2.31 GHz, RFOUT offset from zero
.subckt wave_grown RFOUT
Bgate gate 0 v = 0.05 * exp(time / 20n) * sin(2 * pi * 2.31e9 * time)
Bout RFOUT 0 v = 0.8 + 4 * v(gate)
.ends wave_grown

* dying away after the kick
.subckt wave_decayed RFOUT
Bgate gate 0 v = 0.1 * exp(-time / 20n) * sin(2 * pi * 2.31e9 * time)
Bout RFOUT 0 v = v(gate)
.ends wave_decayed

* nothing at all
.subckt wave_flat RFOUT
Bgate gate 0 v = 0
Bout RFOUT 0 v = 0
.ends wave_flat

* a growing gate that never reaches RFOUT
.subckt wave_cut RFOUT
Bgate gate 0 v = 0.05 * exp(time / 20n) * sin(2 * pi * 2.31e9 * time)
Bout RFOUT 0 v = 0.5
.ends wave_cut

* driven: 0.37 V of fundamental on a DC level, with a second harmonic
.subckt wave_driven RFOUT
Bgate gate 0 v = 0
Bout RFOUT 0 v = 1.2 + 0.37 * sin(2 * pi * 2.4e9 * time + 0.7) + 0.2 * sin(2 * pi * 4.8e9 * time)
.ends wave_driven

* a growing gate and RFOUT at 100 MHz, too slow for three crossings in the window
.subckt wave_slow RFOUT
Bgate gate 0 v = 0.05 * exp(time / 20n) * sin(2 * pi * 2.31e9 * time)
Bout RFOUT 0 v = 0.3 * sin(2 * pi * 100e6 * time)
.ends wave_slow
