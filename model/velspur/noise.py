"""Seeded noise sequences for the loop."""

import math

import numpy

# the sources in the order of their seeds, so that one source alone draws the same numbers as in a run of all
SOURCES = ("reference", "dtc", "detector", "divider", "output", "dco")


def generator(seed, source):
    return numpy.random.default_rng([seed, SOURCES.index(source)])


def sequence(rng, count, rms, corner_hz=0.0, rate_hz=100e6):
    """White noise of rms a sample, plus flicker whose spectrum equals the white level at corner_hz.

    The flicker is shaped in the frequency domain over the whole sequence, so it has no content below
    one bin."""
    if count <= 0 or rms <= 0:
        return numpy.zeros(max(count, 0))
    white = rng.normal(0.0, rms, count)
    if corner_hz <= 0:
        return white
    spectrum = numpy.fft.rfft(white)
    frequencies = numpy.fft.rfftfreq(count, 1 / rate_hz)
    shape = numpy.ones_like(frequencies)
    shape[1:] = numpy.sqrt(1 + corner_hz / frequencies[1:])
    shape[0] = 0.0 if count > 1 else 1.0
    return numpy.fft.irfft(spectrum * shape, count)


def dco_frequency_rms(dbc_hz, offset_hz, frequency_hz, reference_hz):
    """Rms frequency error a reference cycle for a white-FM DCO with L(offset) = dbc_hz.

    Its time error grows by c per second of variance, with c = L(offset) offset^2 / f^2, and a frequency
    error held for one reference period T moves the time by df T / f."""
    c = 10 ** (dbc_hz / 10) * offset_hz ** 2 / frequency_hz ** 2
    period = 1 / reference_hz
    return frequency_hz * math.sqrt(c * period) / period
