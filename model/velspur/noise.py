"""Seeded noise sequences for the loop, shaped by each source's spectrum folded to the sampling rate."""

import math
from collections import OrderedDict

import numpy

# the sources in the order of their seeds, so that one source alone draws the same numbers as in a run of all
SOURCES = ("reference", "dtc", "detector", "divider", "output", "dco")

# Sequences are drawn in chunks of 2 HOP cycles, each seeded by seed, source and chunk index, and cross-faded
# over HOP cycles with sine and cosine weights, so that a cycle's noise does not depend on how the run is
# stepped. The cross-fade spreads the spectrum by f_rate / (4 HOP), 381 Hz at 100 MHz.
HOP = 1 << 16
CHUNK = 2 * HOP

# aliases folded one by one; those beyond are spread evenly over the folded band
NEAR_ALIASES = 32

# folded density is read at these points and interpolated onto a chunk's bins
FOLD_POINTS = 512

KEPT_SEGMENTS = 64
KEPT_STREAMS = 64


class NoiseError(ValueError):
    pass


def fold(source, rate_hz, frequencies_hz):
    """Density of a source sampled at rate_hz, at frequencies in (0, rate_hz / 2]:
    sum over k of S(k rate + f) + S((k + 1) rate - f)."""
    frequencies = numpy.asarray(frequencies_hz, dtype=float)
    if numpy.any(frequencies <= 0) or numpy.any(frequencies > rate_hz / 2 * (1 + 1e-12)):
        raise NoiseError(f"folded frequencies must lie in (0, {rate_hz / 2:g}] Hz")
    folded = numpy.zeros_like(frequencies)
    for k in range(NEAR_ALIASES):
        folded += source.density(k * rate_hz + frequencies) + source.density((k + 1) * rate_hz - frequencies)
    far = source.integral(NEAR_ALIASES * rate_hz, math.inf)
    return folded + far / (rate_hz / 2)


def folded_integral(source, rate_hz, low_hz, high_hz, points=4096):
    """Variance of a sampled source between two frequencies of its folded band, log-trapezoidal."""
    high_hz = min(high_hz, rate_hz / 2)
    frequencies = numpy.geomspace(low_hz, high_hz, points)
    density = fold(source, rate_hz, frequencies)
    return float(numpy.trapezoid(density * frequencies, numpy.log(frequencies)))


def _bins(rate_hz):
    return numpy.arange(CHUNK // 2 + 1) * rate_hz / CHUNK


def bin_density(density_at, rate_hz):
    """A folded density function read on a chunk's bins; the bin at zero carries nothing."""
    bins = _bins(rate_hz)
    # the folded density is smooth in log frequency, so it is read at few points and interpolated
    points = numpy.geomspace(bins[1], bins[-1], FOLD_POINTS)
    values = density_at(points)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
        raise NoiseError("a folded density is negative or not finite")
    shape = numpy.zeros_like(bins)
    positive = values > 0
    if positive.all():
        shape[1:] = numpy.exp(numpy.interp(numpy.log(bins[1:]), numpy.log(points), numpy.log(values)))
    else:
        shape[1:] = numpy.interp(numpy.log(bins[1:]), numpy.log(points), values)
    return shape


class Stream:
    """One source's sequence, sample n a function of seed, source and n alone.

    density gives the one-sided density in units^2/Hz on a chunk's bins (bin_density)."""

    def __init__(self, seed, source, density, rate_hz):
        self.seed = seed
        self.index = SOURCES.index(source)
        self.rate_hz = rate_hz
        density = numpy.asarray(density, dtype=float)
        if density.shape != (CHUNK // 2 + 1,):
            raise NoiseError("a stream's density must be given on a chunk's bins")
        # unit white noise of a chunk has |X|^2 = CHUNK a bin, so each bin is weighted by (S rate / 2)^0.5
        self.gain = numpy.sqrt(density * rate_hz / 2)
        self.key = (seed, self.index, rate_hz, hash(self.gain.tobytes()))

    def chunk(self, number):
        """Chunk number, from -1 up, which covers cycles number HOP to (number + 2) HOP."""
        white = numpy.random.default_rng([self.seed, self.index, number + 1]).standard_normal(CHUNK)
        return numpy.fft.irfft(numpy.fft.rfft(white) * self.gain, CHUNK)

    def segment(self, number):
        """Cycles number HOP to (number + 1) HOP: the end of chunk number - 1 faded into the start of chunk number."""
        key = (*self.key, number)
        found = _segments.get(key)
        if found is None:
            fade = numpy.arange(HOP) * (0.5 * math.pi / HOP)
            found = (self.chunk(number - 1)[HOP:] * numpy.cos(fade) + self.chunk(number)[:HOP] * numpy.sin(fade))
            _segments[key] = found
            while len(_segments) > KEPT_SEGMENTS:
                _segments.popitem(last=False)
        else:
            _segments.move_to_end(key)
        return found

    def take(self, start, count):
        """Samples start to start + count."""
        if count <= 0:
            return numpy.zeros(0)
        first, last = start // HOP, (start + count - 1) // HOP
        offset = start - first * HOP
        if first == last:
            return self.segment(first)[offset:offset + count].copy()
        joined = numpy.concatenate([self.segment(number) for number in range(first, last + 1)])
        return joined[offset:offset + count]


# segments drawn lately, shared by every stream, outside the loop objects so that a copied loop stays small
_segments = OrderedDict()


def source_stream(seed, name, source, rate_hz):
    """Stream of a block's delay noise in seconds, or None for a silent source."""
    if source.silent:
        return None
    key = (seed, name, tuple(source.frequencies_hz), tuple(source.density_s2_hz), rate_hz)
    return _stream(key, lambda: Stream(seed, name, bin_density(lambda frequencies: fold(source, rate_hz, frequencies),
                                                               rate_hz), rate_hz))


# streams hold no state of a run, so loops share them
_streams = OrderedDict()


def _stream(key, build):
    found = _streams.get(key)
    if found is None:
        found = _streams[key] = build()
        while len(_streams) > KEPT_STREAMS:
            _streams.popitem(last=False)
    else:
        _streams.move_to_end(key)
    return found


def dco_frequency_rms(dbc_hz, offset_hz, frequency_hz, reference_hz):
    """Rms frequency error a reference cycle for a white-FM DCO with L(offset) = dbc_hz.

    Its time error grows by c per second of variance, with c = L(offset) offset^2 / f^2, and a frequency
    error held for one reference period T moves the time by df T / f."""
    c = 10 ** (dbc_hz / 10) * offset_hz ** 2 / frequency_hz ** 2
    period = 1 / reference_hz
    return frequency_hz * math.sqrt(c * period) / period


def dco_stream(seed, rms_hz, corner_hz, rate_hz):
    """Stream of the DCO's frequency error averaged over each reference cycle, in Hz.

    The average over a cycle weights the white FM by sinc^2, whose aliases sum to one, so the sampled white
    level is rms^2 / (rate / 2) and the 1/f^3 corner read on the continuous phase noise holds as sampled."""
    if rms_hz <= 0:
        return None
    # one unit stream serves every word, whose rms differs
    white = 1 / (rate_hz / 2)
    stream = _stream((seed, "dco", corner_hz, rate_hz),
                     lambda: Stream(seed, "dco", bin_density(lambda frequencies: white * (1 + corner_hz / frequencies),
                                                             rate_hz), rate_hz))
    return Scaled(stream, rms_hz)


class Scaled:
    def __init__(self, stream, factor):
        self.stream = stream
        self.factor = factor

    def take(self, start, count):
        return self.factor * self.stream.take(start, count)
