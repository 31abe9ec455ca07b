"""Fundamental and second harmonic at RFOUT by numpy's FFT, for the fft bench's own test."""
import sys

import numpy

POINTS = 64
PERIODS = 32
LOAD_OHM = 50.0

data = numpy.loadtxt(sys.argv[1])
out = data[-POINTS * PERIODS:, 1]
spectrum = numpy.fft.rfft(out) * 2.0 / len(out)
fundamental = abs(spectrum[PERIODS])
second = abs(spectrum[2 * PERIODS])
print(f"pout_dbm = {10.0 * numpy.log10(fundamental ** 2 / (2.0 * LOAD_OHM) / 1e-3):.10g}")
print(f"h2_dbc = {20.0 * numpy.log10(second / fundamental):.10g}")
