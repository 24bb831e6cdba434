"""Random jitter of the output from seeded noise runs."""

from dataclasses import dataclass

import numpy

from . import loop, noise, spur

WORD = 31.25
LOW_HZ = 10e3
HIGH_HZ = 20e6

# the loop settles and trains its table first, then the jitter is read over a record with bins of 3 kHz
SETTLE_CYCLES = 8192
RECORD_CYCLES = 32768
SEED = 1


def band_rms(error_s, rate_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Rms of a time error sampled at rate_hz, integrated from low_hz to high_hz.

    The mean and the trend are removed, a Hann window is applied and its power restored, and the one-sided
    spectrum is summed over the bins inside the band."""
    error = numpy.asarray(error_s, dtype=float)
    if error.ndim != 1 or error.size < spur.MIN_EDGES or not numpy.all(numpy.isfinite(error)):
        raise ValueError(f"need at least {spur.MIN_EDGES} finite samples")
    index = numpy.arange(error.size)
    error = error - numpy.polyval(numpy.polyfit(index, error, 1), index)
    weights = numpy.hanning(error.size)
    power = numpy.abs(numpy.fft.rfft(error * weights)) ** 2
    frequencies = numpy.fft.rfftfreq(error.size, 1 / rate_hz)
    inside = (frequencies >= low_hz) & (frequencies <= high_hz)
    if not inside.any():
        raise ValueError("no bin falls inside the band")
    return float(numpy.sqrt(2 * numpy.sum(power[inside]) / (error.size * numpy.sum(weights ** 2))))


def output_share(source, frequency_hz, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """In-band part of a jitter on every output edge, its spectrum folded to the edge rate."""
    if source.silent:
        return 0.0
    return float(numpy.sqrt(noise.folded_integral(source, frequency_hz, low_hz, high_hz)))


@dataclass
class Budget:
    total_s: float
    shares_s: dict
    quiet_s: float
    bandwidth_hz: float


def run(parameters, sources, word=WORD, seed=SEED, fallback=False):
    # the tracking gear that a cold start runs in
    model = loop.Loop(parameters, word, fallback=fallback, start_error_s=0.0, sources=sources, seed=seed,
                      reset_tracking=True)
    model.step(SETTLE_CYCLES)
    record = model.step(RECORD_CYCLES)
    ideal = record.edges_s[0] + numpy.arange(record.edges_s.size) / parameters.reference_hz
    rms = band_rms(record.edges_s - ideal, parameters.reference_hz)
    if "output" in sources:
        rms = float(numpy.hypot(rms, output_share(parameters.noise.output, model.target_hz)))
    return rms, model, record


def budget(parameters, word=WORD, seed=SEED):
    """rj with every source, each source's share, and the quiet loop's own limit cycle, which is no random jitter."""
    total, model, record = run(parameters, noise.SOURCES, word, seed)
    quiet = run(parameters, (), word, seed)[0]

    # a source alone still rides on the limit cycle of the quiet loop, which is taken out in quadrature
    shares = {}
    for source in noise.SOURCES:
        if loop.Analog(parameters, word, (source,), seed).draws_nothing(source):
            # the loop never reads the output's jitter, and a silent source draws zeros, so the loop runs as quiet
            alone = quiet
            if source == "output":
                alone = float(numpy.hypot(alone, output_share(parameters.noise.output, model.target_hz)))
        else:
            alone = run(parameters, (source,), word, seed)[0]
        shares[source] = float(numpy.sqrt(max(alone ** 2 - quiet ** 2, 0.0)))
    return Budget(total, shares, quiet, bandwidth(model, record))


def bandwidth(model, record):
    """Loop bandwidth of the tracking gear, linearised about the detector's input spread.

    A detector with Gaussian input of rms sigma has a gain of sqrt(2 / pi) / sigma, and each decision moves
    the time by beta K T / f for one cycle, so the loop gain a cycle is their product."""
    spread = float(numpy.std(record.error_s))
    if not spread > 0:
        return float("inf")
    step = model.logic.regs.beta_track * model.fine_gain_hz / (model.target_hz * model.parameters.reference_hz)
    gain = numpy.sqrt(2 / numpy.pi) / spread * step
    return float(gain * model.parameters.reference_hz / (2 * numpy.pi))
