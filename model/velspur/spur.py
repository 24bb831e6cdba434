"""Fractional spurs from a train of edge times."""

import argparse
import copy
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from numpy.lib.stride_tricks import sliding_window_view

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


def candidates(power, floor, margin):
    """The bins that tones() tests in full, rising: every bin above floor that is the first maximum of its main
    lobe, less those whose power lies at most margin over the lower median of their two full sides.

    The local floor at a bin lies between its two side medians, so a bin left out would fail the margin. The
    sides are compared 1% low, so that no rounding in the vectorised medians can leave out a bin that passes,
    and bins without two full sides are all kept."""
    last = power.size - 1
    first, end = LOBE_BINS + MIN_SIDE_BINS + 1, last
    reach = LOBE_BINS + SIDE_BINS
    low, high = max(first, 1 + reach), min(end - 1, last - reach)
    if high < low:
        return list(range(first, end))

    peaks = numpy.arange(low, high + 1)
    lobes = sliding_window_view(power, 2 * LOBE_BINS + 1)[peaks - LOBE_BINS]
    level = power[peaks]
    crest = ((level > floor) & (level > lobes[:, :LOBE_BINS].max(axis=1))
             & (level >= lobes[:, LOBE_BINS + 1:].max(axis=1)))
    medians = numpy.median(sliding_window_view(power, SIDE_BINS), axis=1)
    sides = numpy.minimum(medians[peaks - reach], medians[peaks + LOBE_BINS + 1])
    kept = peaks[crest & (level > margin * sides * 0.99)]
    return list(range(first, low)) + kept.tolist() + list(range(high + 1, end))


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
    for peak in candidates(power, floor, margin):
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
SWEEP_SEED = 7

# training from enable, with every noise source on, the same length at every word
TRAIN_CYCLES = 1 << 15

# after lock the training steps in blocks that end on multiples of CHECKPOINT_CYCLES, so that a run forked at
# checkpoints repeats the sweep's own run cycle for cycle
CHECKPOINT_CYCLES = 1024

# the loop bandwidth is read from the last noisy cycles, the tone from a noiseless continuation
BANDWIDTH_CYCLES = 4096
RESETTLE_CYCLES = 1024
SPUR_CYCLES = 16384
QUIET_BLOCK_CYCLES = 1024
MIN_BAND_HZ = 2e6

# a word that is out of lock at the end of training, or drops lock in the continuation, has no spur to read;
# it stands at the carrier's level so that the row fails
UNLOCKED_DBC = 0.0

# the calibration time is read at these cycles from enable and at the end of training
CALIBRATION_CHECKPOINTS = (1024, 2048, 3072, 4096, 6144, 8192, 12288, 16384, 24576)

# the ideal preset table, noiseless, for the floor
FLOOR_SETTLE_CYCLES = 4096


@dataclass(frozen=True)
class SweepPoint:
    """One word's training run: the worst in-band tone of its noiseless continuation, the bandwidth, lock
    from enable (start_cycle, None without lock within the lock time's run), the first lock, loss-of-lock events
    and the share of cycles in lock after it, and the table's gain error at the end."""
    word: float
    fallback: bool
    tone: Tone
    band_hz: float
    locked: bool
    start_cycle: object
    lock_cycle: object
    losses: int
    held: float
    observed_cycles: int
    gain_error: float


def ideal_gain(delays_s, start_code, period_s):
    """Codes from start_code to where a DTC curve given at every code first reaches one period later.

    A carry may step the delay back under mismatch, so the curve is searched upwards for its first crossing
    rather than inverted."""
    delays = numpy.asarray(delays_s, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise SpurError("the DTC's curve must be finite, one delay a code")
    codes = numpy.arange(delays.size)
    if not 0 <= start_code < delays.size - 1:
        raise SpurError(f"code {start_code} lies outside the DTC's curve")
    target = numpy.interp(start_code, codes, delays) + period_s
    above = numpy.nonzero((codes > start_code) & (delays >= target))[0]
    if not above.size:
        raise SpurError(f"the DTC spans less than one period from code {start_code:.1f}")
    high = int(above[0])
    low = high - 1
    if low < start_code:
        low_delay, low = numpy.interp(start_code, codes, delays), start_code
    else:
        low_delay = delays[low]
    return float(low + (high - low) * (target - low_delay) / (delays[high] - low_delay) - start_code)


def gain_error(model):
    """Table gain over the ideal gain at the target, less one."""
    table = model.table()
    return (table[16] - table[0]) / ideal_gain(model.delay.delays_s, table[0], 1 / model.target_hz) - 1


def lock_held(lock, first):
    """Loss-of-lock events after the first lock at index first, and the share of cycles in lock from it."""
    lock = numpy.asarray(lock, dtype=bool)
    if first is None or first >= lock.size:
        return 0, 0.0
    after = lock[first:]
    return int(numpy.count_nonzero(after[:-1] & ~after[1:])), float(after.mean())


def train(parameters, word, fallback, seed=SWEEP_SEED, cycles=TRAIN_CYCLES, checkpoint=None):
    """Cold start with every noise source on, run to lock as the lock time runs it, then trained to cycles from
    enable. checkpoint(model) is called at every multiple of CHECKPOINT_CYCLES after lock. Gives the loop and
    the lock time's cycle (None without lock within loop.LOCK_LIMIT_CYCLES)."""
    from . import loop, noise

    model = loop.Loop(parameters, word, fallback=fallback, sources=noise.SOURCES, seed=seed, cold=True)
    start = model.run_to_lock()
    while model.cycle < cycles:
        model.step(min(CHECKPOINT_CYCLES - model.cycle % CHECKPOINT_CYCLES, cycles - model.cycle))
        if checkpoint is not None and model.cycle % CHECKPOINT_CYCLES == 0:
            checkpoint(model)
    return model, start


def quiet_tone(model, band_hz):
    """Worst tone up to band_hz of a noiseless continuation of a fork of model, or None when it is out of lock."""
    if not model.logic.lock:
        return None
    # the fork leaves the training's records behind, which it never reads
    fork = copy.deepcopy(model, {id(model.records): []})
    fork.analog.sources = ()
    fork.step(RESETTLE_CYCLES)

    # stepped in blocks, so that a continuation stops at the first block that drops lock
    edges = []
    while len(edges) * QUIET_BLOCK_CYCLES < SPUR_CYCLES:
        record = fork.step(min(QUIET_BLOCK_CYCLES, SPUR_CYCLES - len(edges) * QUIET_BLOCK_CYCLES))
        if not record.lock.all():
            return None
        edges.append(record.edges_s)
    found = worst(tones(numpy.concatenate(edges), fork.target_hz), band_hz)
    return found or Tone(0.0, 0.0, -math.inf)


def band(model):
    """In-band limit: the loop bandwidth over the last noisy cycles in lock, never below MIN_BAND_HZ."""
    from . import jitter, loop

    joined = model.joined()
    first = max(joined.lock.size - BANDWIDTH_CYCLES, model.lock_cycle or 0)
    record = loop.Record(*(getattr(joined, name)[first:] for name in loop.Record.__dataclass_fields__))
    return max(jitter.bandwidth(model, record), MIN_BAND_HZ)


def sweep_word(parameters, word, fallback, seed=SWEEP_SEED, cycles=TRAIN_CYCLES, forks=None):
    """The word's sweep point. A list given as forks takes (cycle, copy of the loop) at each calibration checkpoint
    before cycles and (cycles, None) at the last, for calibration() to read without a rerun."""
    take = None
    if forks is not None:
        checkpoints = calibration_checkpoints(cycles)

        def take(model):
            if model.cycle in checkpoints:
                forks.append((model.cycle, None if model.cycle == cycles
                              else copy.deepcopy(model, {id(model.records): []})))

    model, start = train(parameters, word, fallback, seed, cycles, take)
    limit = band(model)
    found = quiet_tone(model, limit)
    locked = found is not None
    if not locked:
        found = Tone(0.0, 0.0, UNLOCKED_DBC)
    losses, held = lock_held(model.joined().lock, model.lock_cycle)
    observed = 0 if model.lock_cycle is None else model.cycle - model.lock_cycle
    return SweepPoint(model.word, fallback, found, limit, locked, start, model.lock_cycle, losses, held, observed,
                      gain_error(model))


def sweep(parameters, fallback, words=SWEEP_WORDS, seed=SWEEP_SEED, cycles=TRAIN_CYCLES):
    """The worst in-band tone at each word, each from its own training run from enable."""
    return [sweep_word(parameters, word, fallback, seed, cycles) for word in words]


def calibration_cycles(levels, final_dbc, within_db=1.0):
    """First checkpoint from which every level is within within_db of final_dbc; levels are (cycle, dBc or None
    out of lock) in rising cycles and end at the final one. None when the final one is out of lock."""
    if not levels:
        raise SpurError("no checkpoint")
    if final_dbc is None:
        return None
    first = None
    for cycle, level in levels:
        if not settled(level, final_dbc, within_db):
            first = None
        elif first is None:
            first = cycle
    if first is None:
        raise SpurError("the last checkpoint is not the final level")
    return first


def settled(level, final_dbc, within_db=1.0):
    return level is not None and (level == final_dbc or abs(level - final_dbc) <= within_db)


def calibration_checkpoints(cycles):
    return {cycle for cycle in CALIBRATION_CHECKPOINTS if cycle < cycles} | {cycles}


def calibration(parameters, point, seed=SWEEP_SEED, cycles=TRAIN_CYCLES, forks=None):
    """Cycles from enable until the worst tone of point's word is within 1 dB of its final level, read from forks
    of the same training run at the checkpoints; the run's length when the final level has no lock. Gives that
    and the levels read, (cycle, dBc or None out of lock). forks are those that sweep_word kept of point's own
    run, whose final level is point's; without them the training is run again and every checkpoint is read."""
    def level(found):
        return None if found is None else found.level_dbc

    levels = []
    if forks is None:
        checkpoints = calibration_checkpoints(cycles)

        def read(model):
            if model.cycle in checkpoints:
                levels.append((model.cycle, level(quiet_tone(model, point.band_hz))))

        train(parameters, point.word, point.fallback, seed, cycles, read)
    else:
        # Forks are read from the last back to the first level that has not settled, because the count starts
        # afresh after it and the earlier levels cannot move it.
        final = point.tone.level_dbc if point.locked else None
        for cycle, fork in reversed(forks):
            read = final if fork is None else level(quiet_tone(fork, point.band_hz))
            levels.insert(0, (cycle, read))
            if not settled(read, final):
                break
    if not levels or levels[-1][0] != cycles:
        raise SpurError(f"the rerun at N = {point.word:.6f} never reached its final checkpoint")
    final = levels[-1][1]
    if (final is None) == point.locked or point.locked and final != point.tone.level_dbc:
        raise SpurError(f"the rerun at N = {point.word:.6f} reads {final} dBc where the sweep read "
                        f"{point.tone.level_dbc:.2f}")
    found = calibration_cycles(levels, final)
    return (cycles if found is None else found), levels


def floor(parameters, word, fallback, band_hz):
    """Worst in-band tone from the ideal preset table with no noise, in the tracking gear that a cold start runs
    in, a floor under the trained figure."""
    from . import loop

    model = loop.Loop(parameters, word, fallback=fallback, start_error_s=0.0, reset_tracking=True)
    model.step(FLOOR_SETTLE_CYCLES)
    record = model.step(SPUR_CYCLES)
    found = worst(tones(record.edges_s, model.target_hz), band_hz)
    return found or Tone(0.0, 0.0, -math.inf)
