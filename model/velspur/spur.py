"""Fractional spurs from a train of edge times."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

# fewer edges leave too few bins to tell a tone from the floor
MIN_EDGES = 256

# a tone's peak bin must stand this far above the local floor, where the largest of 10^5 noise bins lies
# about 11 dB over its own median
FLOOR_MARGIN_DB = 20.0

# the local floor is the median of up to SIDE_BINS bins on each side of the candidate's main lobe, and
# between the two sides it follows a straight line in log power against log offset, so that a skirt of any
# power law (white, flicker, 1/f^2) is met exactly and never taken for a tone
SIDE_BINS = 16

# a side with fewer bins is left out, because the median of one or two bins is too scattered, and no
# candidate lies so close to dc that it would lose its lower side
MIN_SIDE_BINS = 4

# edge files carry about 15 significant digits, so residue below an attosecond is rounding, not a tone
FLOOR_AMPLITUDE_S = 1e-18

# the window's sidelobes lie 92 dB down, so a peak more than this under the largest is taken as leakage
DYNAMIC_RANGE_DB = 80.0

# four-term Blackman-Harris, whose main lobe spans four bins each side
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


class SpurError(Exception):
    pass


@dataclass(frozen=True)
class Tone:
    offset_hz: float
    amplitude_s: float
    level_dbc: float


def level_dbc(amplitude_s, carrier_hz):
    """Spur level of a phase tone of time amplitude A at carrier f, 20 log10(pi f A)."""
    return 20 * math.log10(math.pi * carrier_hz * amplitude_s)


def time_error(edges):
    """Edge times less the least-squares line through them, and the fitted period."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < MIN_EDGES:
        raise SpurError(f"need at least {MIN_EDGES} edges, got {edges.size}")
    if not numpy.all(numpy.isfinite(edges)):
        raise SpurError("edge times must be finite")
    if numpy.any(numpy.diff(edges) <= 0):
        raise SpurError("edge times must rise")

    # fit about the first edge, so that a late train keeps its resolution
    index = numpy.arange(edges.size, dtype=float)
    relative = edges - edges[0]
    period, start = numpy.polyfit(index, relative, 1)
    return relative - (start + period * index), period


def window(count):
    phase = 2 * numpy.pi * numpy.arange(count) / count
    return sum(((-1) ** order) * weight * numpy.cos(order * phase) for order, weight in enumerate(WINDOW))


def local_floor(power, peak):
    """Median noise power a bin at bins around peak, from the bins beside its main lobe, as a function."""
    last = power.size - 1
    sides = []
    for low, high in ((peak - LOBE_BINS - SIDE_BINS, peak - LOBE_BINS - 1),
                      (peak + LOBE_BINS + 1, peak + LOBE_BINS + SIDE_BINS)):
        low, high = max(1, low), min(last, high)
        if high - low + 1 >= MIN_SIDE_BINS:
            bins = numpy.arange(low, high + 1)
            sides.append((math.log(numpy.median(bins)), math.log(max(numpy.median(power[bins]), 1e-300))))
    if len(sides) == 1:
        level = sides[0][1]
        return lambda bins: numpy.full(numpy.shape(bins), math.exp(level))
    (left_at, left), (right_at, right) = sides
    slope = (right - left) / (right_at - left_at)
    return lambda bins: numpy.exp(left + slope * (numpy.log(bins) - left_at))


def tones(edges, carrier_hz, margin_db=FLOOR_MARGIN_DB):
    """Every tone above the floor in the time error of edges, worst first.

    A tone's peak bin must stand margin_db over the local floor (local_floor), DYNAMIC_RANGE_DB under the
    largest bin at most, and never below a tone of FLOOR_AMPLITUDE_S. Its amplitude is taken from the power
    of its whole main lobe less the local floor's noise in it, so that it does not depend on where the tone
    falls between bins nor on the noise under it."""
    if not carrier_hz > 0:
        raise SpurError(f"carrier of {carrier_hz} Hz")
    error, period = time_error(edges)
    count = error.size
    weights = window(count)
    power = numpy.abs(numpy.fft.rfft(error * weights)) ** 2
    to_amplitude = 4.0 / (count * numpy.sum(weights ** 2))
    bin_hz = 1.0 / (count * period)

    # a tone of amplitude A puts A^2 / to_amplitude into its lobe, about a quarter of it in the peak bin
    floor = max(FLOOR_AMPLITUDE_S ** 2 / to_amplitude / 4,
                power[LOBE_BINS + 1:].max() * 10 ** (-DYNAMIC_RANGE_DB / 10))
    margin = 10 ** (margin_db / 10)

    found = []
    last = power.size - 1
    for peak in range(LOBE_BINS + MIN_SIDE_BINS + 1, last):
        if power[peak] <= floor:
            continue
        low, high = max(1, peak - LOBE_BINS), min(last, peak + LOBE_BINS)
        if numpy.argmax(power[low:high + 1]) + low != peak:
            continue
        noise = local_floor(power, peak)
        if power[peak] <= margin * noise(peak):
            continue

        # the median of a noise bin is ln 2 of its mean
        lobe = numpy.arange(low, high + 1)
        net = power[lobe].sum() - noise(lobe).sum() / math.log(2)
        if net <= 0:
            continue
        amplitude = math.sqrt(to_amplitude * net)
        found.append(Tone(peak * bin_hz, amplitude, level_dbc(amplitude, carrier_hz)))
    return sorted(found, key=lambda tone: -tone.amplitude_s)


def worst(found, limit_hz):
    """The largest tone at an offset up to limit_hz, or None."""
    inside = [tone for tone in found if tone.offset_hz <= limit_hz]
    return max(inside, key=lambda tone: tone.amplitude_s) if inside else None


def read_edges(path):
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no such file")
    edges = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise SpurError(f"{path}:{number}: not a time in seconds: {text[:40]!r}") from None
        if not math.isfinite(value):
            raise SpurError(f"{path}:{number}: not a finite time: {text[:40]!r}")
        edges.append(value)
    if len(edges) < MIN_EDGES:
        raise SpurError(f"{path}: {len(edges)} edges, at least {MIN_EDGES} needed")
    return numpy.array(edges)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m velspur.spur",
                                     description="Tones in the time error of an edge train, worst first.")
    parser.add_argument("edges", help="text file of edge times in seconds, one a line")
    parser.add_argument("--carrier-hz", type=float, required=True, help="carrier frequency for the dBc levels")
    parser.add_argument("--margin-db", type=float, default=FLOOR_MARGIN_DB, help="margin over the local floor")
    options = parser.parse_args(arguments)
    try:
        found = tones(read_edges(options.edges), options.carrier_hz, options.margin_db)
    except SpurError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1
    for tone in found:
        print(f"{tone.offset_hz:.6g} {tone.level_dbc:.2f}")
    if not found:
        print("spur: no tone above the floor", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())


# sweep of fractional words over 30.5 to 32.0, with the words near the ends of the modulator's range and
# near an integer that the specification's review asks for
SWEEP_WORDS = (30.5005, 30.55, 30.63, 30.72, 30.81, 30.9, 30.99, 31.001, 31.01, 31.13, 31.25, 31.37, 31.5,
               31.62, 31.75, 31.87, 31.99)

# the table has settled when no entry moved more than SETTLED_CODES over a block of SETTLE_BLOCK cycles,
# checked for at most MAX_SETTLE_BLOCKS blocks; the tones are then read over SPUR_CYCLES more
SETTLE_BLOCK = 4096
SETTLED_CODES = 2.0
MAX_SETTLE_BLOCKS = 12
SPUR_CYCLES = 16384
MIN_BAND_HZ = 2e6
SWEEP_SEED = 7


@dataclass(frozen=True)
class SweepPoint:
    word: float
    tone: Tone
    band_hz: float
    settle_cycles: int
    settled: bool


def settle(model):
    """Cycles run until the table settled, and whether it did."""
    before = numpy.array(model.table())
    for block in range(1, MAX_SETTLE_BLOCKS + 1):
        model.step(SETTLE_BLOCK)
        after = numpy.array(model.table())
        if block > 1 and numpy.max(numpy.abs(after - before)) <= SETTLED_CODES:
            return block * SETTLE_BLOCK, True
        before = after
    return MAX_SETTLE_BLOCKS * SETTLE_BLOCK, False


def sweep_word(parameters, word, fallback, seed=SWEEP_SEED, sources=None):
    from . import jitter, loop, noise

    model = loop.Loop(parameters, word, fallback=fallback, start_error_s=0.0,
                      sources=noise.SOURCES if sources is None else sources, seed=seed)
    cycles, settled = settle(model)
    record = model.step(SPUR_CYCLES)
    band = max(jitter.bandwidth(model, record), MIN_BAND_HZ)
    found = worst(tones(record.edges_s, model.target_hz), band)
    if found is None:
        found = Tone(0.0, 0.0, -math.inf)
    return SweepPoint(model.word, found, band, cycles, settled)


def sweep(parameters, fallback, words=SWEEP_WORDS, seed=SWEEP_SEED, sources=None):
    """The worst in-band tone at each word, in-band meaning up to the loop bandwidth and never below 2 MHz."""
    return [sweep_word(parameters, word, fallback, seed, sources) for word in words]
