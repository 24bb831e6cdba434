"""The loop stepped edge by edge at the reference rate."""

import math
from collections import deque
from dataclasses import dataclass

import numpy

from . import logic, noise
from .params import FINE_MIDDLE, FINE_TOP, COARSE_TOP, MEDIUM_TOP, Delay, Oscillator

# the first divider edge that meets a code from a full pipeline, and so the first decision the logic uses
START_EDGE = logic.SETTLE_STAGES

# gears as the loop bench sets them: the fast gear moves the phase by 1.2 ps a cycle, the tracking gear
# moves the frequency by 50 kHz
FAST_STEP_S = 1.2e-12
TRACK_STEP_HZ = 50e3
FAST_CYCLES = 40
INTEGRAL_SHARE_FAST = 1 / 16
INTEGRAL_SHARE_TRACK = 1 / 32

# entry 0 sits this many codes above code 0, so that the LMS can move it down
TABLE_BASE = 32

# fine codes kept clear of each end when the bands are preset
FINE_MARGIN = 128


class LoopError(Exception):
    pass


def gears(fine_gain_hz, frequency_hz, reference_hz):
    if not fine_gain_hz > 0:
        raise LoopError(f"fine gain of {fine_gain_hz} Hz a code")
    fast_hz = FAST_STEP_S * frequency_hz * reference_hz
    beta_fast = math.ceil(fast_hz / fine_gain_hz)
    beta_track = max(1, round(TRACK_STEP_HZ / fine_gain_hz))
    if beta_fast > 63:
        raise LoopError(f"a fine gain of {fine_gain_hz:.0f} Hz a code needs steps beyond the filter's range")
    return logic.Gears(FAST_CYCLES, beta_fast, beta_track,
                       min(255, max(1, round(256 * beta_fast * INTEGRAL_SHARE_FAST))),
                       min(255, max(1, round(256 * beta_track * INTEGRAL_SHARE_TRACK))))


def preset_bands(oscillator, target_hz, temperature_shift_c=0.0):
    """(coarse, medium, fine) nearest the target with the fine code nearest its middle."""
    best = None
    for coarse in range(COARSE_TOP + 1):
        for medium in range(MEDIUM_TOP + 1):
            centre = oscillator.frequency(coarse, medium, FINE_MIDDLE, temperature_shift_c)
            fine = FINE_MIDDLE + round((target_hz - centre) / oscillator.fine_gain(coarse, medium))
            score = (abs(fine - FINE_MIDDLE), abs(medium - MEDIUM_TOP / 2))
            if best is None or score < best[0]:
                best = (score, (coarse, medium, fine))
    coarse, medium, fine = best[1]
    if not FINE_MARGIN <= fine <= FINE_TOP - FINE_MARGIN:
        raise LoopError(f"no band holds {target_hz / 1e9:.4f} GHz with the fine code clear of its ends")

    # the fine bank bends at its carries, so the code is set from the table itself
    table = oscillator.fine_table(coarse, medium) + oscillator.slope_hz_per_c * temperature_shift_c
    fine = int(numpy.argmin(numpy.abs(table - target_hz)))
    return coarse, medium, fine


class Phase:
    """DCO phase in periods, integrated in closed form between frequency changes."""

    def __init__(self, time, phase, frequency):
        self.time = time
        self.phase = phase
        self.frequency = frequency
        self.pending = deque()

    def change(self, time, frequency):
        self.pending.append((time, frequency))

    def time_at(self, target):
        while self.pending and self.pending[0][0] <= self.time + (target - self.phase) / self.frequency:
            time, frequency = self.pending.popleft()
            self.phase += (time - self.time) * self.frequency
            self.time, self.frequency = time, frequency
        self.time += (target - self.phase) / self.frequency
        self.phase = target
        return self.time


@dataclass
class Record:
    """Per compared cycle, from the start edge on."""
    error_s: numpy.ndarray
    late: numpy.ndarray
    fine: numpy.ndarray
    code: numpy.ndarray
    ratio: numpy.ndarray
    edges_s: numpy.ndarray
    output_s: numpy.ndarray


class Loop:
    """The loop from presets, with the divider's first compared edge start_error_s after the DTC's.

    sources names the noise sources switched on (noise.SOURCES). edges_s holds the instants at which the DCO's
    phase passes whole multiples of N from the start edge on, a train at the reference rate whose time error
    is the DCO's. output_s adds the output buffer's jitter to it."""

    def __init__(self, parameters, word, fallback=False, start_error_s=30e-12, sources=(), seed=1,
                 preset_table=None, bands=None, gear=None, hold_lms=False, temperature_c=None,
                 rule=logic.LEAD_RULE, gain_range=logic.WIDE_GAIN_RANGE):
        unknown = set(sources) - set(noise.SOURCES)
        if unknown:
            raise LoopError(f"unknown noise sources {sorted(unknown)}")
        self.parameters = parameters
        self.sources = tuple(sources)
        self.seed = seed
        self.oscillator = Oscillator(parameters.dco)
        self.delay = Delay(parameters.dtc)
        self.period = 1 / parameters.reference_hz
        self.temperature_c = parameters.temperature_c if temperature_c is None else temperature_c

        settings = logic.Settings.for_word(word, fallback=fallback, hold_lms=hold_lms, rule=rule,
                                           gain_range=gain_range)
        self.word = settings.word_integer + settings.word_fraction / logic.FRACTION_ONE
        self.target_hz = self.word * parameters.reference_hz
        shift = self.temperature_c - parameters.temperature_c
        self.bands = bands or preset_bands(self.oscillator, self.target_hz, shift)
        coarse, medium, settings.preset_fine = self.bands
        self.fine_hz = self.oscillator.fine_table(coarse, medium)
        self.fine_gain_hz = self.oscillator.fine_gain(coarse, medium)
        settings.gears = gear or gears(self.fine_gain_hz, self.target_hz, parameters.reference_hz)
        dco_period = 1 / self.oscillator.frequency(coarse, medium, settings.preset_fine, shift)
        settings.preset_table = list(preset_table or self.delay.table(dco_period, TABLE_BASE))
        self.settings = settings
        self.logic = logic.Logic(settings)
        self.divider_delay = {ratio: parameters.divider_delay_s[ratio] for ratio in (30, 31, 32)}

        # reset, then the logic runs alone until the start edge
        for _ in range(3):
            self.logic.rise()
            self.logic.fall(0)
        self.logic.release_reset()
        self.start_error_s = start_error_s
        self.phase = None
        self.records = []
        self.noise_draws = 0

        # cycle 0 is the edge at which restart falls and the divider starts
        self.cycle = -1
        while self.cycle < START_EDGE:
            self.logic.rise()
            if self.cycle < 0 and not self.logic.restart:
                self.cycle = 0
            self.ratio_loaded = self.logic.ratio_value
            self.logic.fall(0)
            if self.cycle >= 0:
                self.cycle += 1

    def _noise(self, count):
        """One block of every sequence; each block draws afresh from generators seeded by source and block."""
        p = self.parameters.noise
        rate = self.parameters.reference_hz
        block = self.noise_draws
        self.noise_draws += 1
        drawn = {}
        for name in ("reference", "dtc", "detector", "divider", "output"):
            source = getattr(p, name)
            rms = source.rms_s if name in self.sources else 0.0
            drawn[name] = noise.sequence(numpy.random.default_rng([self.seed, noise.SOURCES.index(name), block]),
                                         count, rms, source.corner_hz, rate)
        rms = 0.0
        if "dco" in self.sources:
            rms = noise.dco_frequency_rms(p.dco_dbc_hz, p.dco_offset_hz, self.target_hz, rate)
        drawn["dco"] = noise.sequence(numpy.random.default_rng([self.seed, noise.SOURCES.index("dco"), block]),
                                      count, rms, p.dco_corner_hz, rate)
        return drawn

    def step(self, cycles, temperature_c=None):
        """Run cycles more reference cycles; temperature_c may give one temperature a cycle."""
        if temperature_c is not None and len(temperature_c) != cycles:
            raise LoopError("one temperature a cycle is needed")
        drawn = self._noise(cycles)
        p = self.parameters
        logic_state = self.logic
        delay = self.delay.delays_s
        lag = p.dco.fine_lag_s
        slope = self.oscillator.slope_hz_per_c
        offset = p.detector_offset_s
        word = self.word
        error, late_list, fine_list, code_list, ratio_list, edges = [], [], [], [], [], []

        for index in range(cycles):
            cycle = self.cycle
            logic_state.rise()
            reference = cycle * self.period + drawn["reference"][index]
            temperature = self.temperature_c if temperature_c is None else temperature_c[index]
            frequency = (self.fine_hz[logic_state.fine] + slope * (temperature - p.temperature_c)
                         + drawn["dco"][index])
            code = logic_state.dtc_code
            dtc_edge = reference + delay[code] + drawn["dtc"][index]

            if self.phase is None:
                divider_edge = dtc_edge + self.start_error_s
                self.phase = Phase(divider_edge - self.divider_delay[self.ratio_loaded], 0.0, frequency)
                self.count = 0.0
                self.virtual = 0.0
                edge = self.phase.time
            else:
                self.phase.change(cycle * self.period + lag, frequency)
                self.count += self.ratio_loaded
                self.virtual += word
                if self.virtual < self.count:
                    edge = self.phase.time_at(self.virtual)
                    divider_edge = self.phase.time_at(self.count)
                else:
                    divider_edge = self.phase.time_at(self.count)
                    edge = self.phase.time_at(self.virtual)
                divider_edge += self.divider_delay[self.ratio_loaded] + drawn["divider"][index]

            difference = divider_edge - dtc_edge
            late = difference + drawn["detector"][index] > offset
            self.ratio_loaded = logic_state.ratio_value
            logic_state.fall(late)
            self.cycle += 1

            error.append(difference)
            late_list.append(late)
            fine_list.append(logic_state.fine)
            code_list.append(code)
            ratio_list.append(self.ratio_loaded)
            edges.append(edge)

        edges = numpy.array(edges)
        record = Record(numpy.array(error), numpy.array(late_list), numpy.array(fine_list), numpy.array(code_list),
                        numpy.array(ratio_list), edges, edges + drawn["output"])
        self.records.append(record)
        return record

    def table(self):
        return self.logic.dpd.table_codes()

    def ideal_table(self):
        """The entries that would cancel the DTC's curve exactly, in codes with fractions."""
        period = 1 / self.target_hz
        targets = self.delay.delays_s[self.settings.preset_table[0]] + period * numpy.arange(17) / 16
        return numpy.interp(targets, self.delay.delays_s, numpy.arange(len(self.delay.delays_s)))

    def joined(self):
        """Every record so far as one."""
        return Record(*(numpy.concatenate([getattr(record, name) for record in self.records])
                        for name in Record.__dataclass_fields__))


def trajectory(parameters, word, start_error_s, cycles, **options):
    """t(ckdiv) - t(ckdtc) at each compared cycle from the start edge, noiseless, for the loop bench."""
    return Loop(parameters, word, start_error_s=start_error_s, **options).step(cycles).error_s
