"""The loop stepped edge by edge at the reference rate."""

import math
import pickle
from collections import OrderedDict, deque
from dataclasses import asdict, dataclass, replace

import numpy

from . import logic, noise, steady
from .params import FINE_MIDDLE, FINE_TOP, COARSE_TOP, MEDIUM_TOP, Delay, Oscillator

# the first divider edge that meets a code from a full pipeline, and so the first decision the logic uses
START_EDGE = logic.Sequencer.PRIME_CYCLES

# gears of a preset start as the loop bench sets them: the fast gear moves the phase by 1.2 ps a cycle, the
# tracking gear moves the frequency by 50 kHz
FAST_STEP_S = 1.2e-12
TRACK_STEP_HZ = 50e3
FAST_CYCLES = 40
INTEGRAL_SHARE_FAST = 1 / 16
INTEGRAL_SHARE_TRACK = 1 / 32

# fine codes kept clear of each end when the bands are preset
FINE_MARGIN = 128

# the divider counts from the third DCO crossing after restart reaches it, as its retiming flops do
RETIME_PERIODS = 3

# the DCO's phase at a cold start's first release, by seed: spread over the period, never on a crossing
START_PHASES = tuple((0.5 + index * 0.618034) % 1.0 for index in range(16))

# a cold start waits this long for lock, the specification's limit and a margin
LOCK_LIMIT_CYCLES = 1500


class LoopError(Exception):
    pass


@dataclass
class Gears:
    fast_cycles: int
    beta_fast: int
    beta_track: int
    alpha_fast: int
    alpha_track: int


def gears(fine_gain_hz, frequency_hz, reference_hz):
    if not fine_gain_hz > 0:
        raise LoopError(f"fine gain of {fine_gain_hz} Hz a code")
    fast_hz = FAST_STEP_S * frequency_hz * reference_hz
    beta_fast = math.ceil(fast_hz / fine_gain_hz)
    beta_track = max(1, round(TRACK_STEP_HZ / fine_gain_hz))
    if beta_fast > 63:
        raise LoopError(f"a fine gain of {fine_gain_hz:.0f} Hz a code needs steps beyond the filter's range")
    return Gears(FAST_CYCLES, beta_fast, beta_track,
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


# Oscillators built lately, by their DCO figures. An oscillator holds no state of a run, so loops on equal
# figures share one, and with it the fine tables it has built.
_oscillators = OrderedDict()
KEPT_OSCILLATORS = 8


def oscillator(dco):
    key = pickle.dumps(asdict(dco))
    found = _oscillators.get(key)
    if found is None:
        found = _oscillators[key] = Oscillator(dco)
        while len(_oscillators) > KEPT_OSCILLATORS:
            _oscillators.popitem(last=False)
    else:
        _oscillators.move_to_end(key)
    return found


class Phase:
    """DCO phase in periods, integrated in closed form between frequency changes."""

    def __init__(self, time, phase, frequency):
        self.time = time
        self.phase = phase
        self.frequency = frequency
        self.pending = deque()
        # the last instant found, kept until the state or the changes move, as the divider asks for one
        # target several times a cycle
        self.found = None

    def change(self, time, frequency):
        self.pending.append((time, frequency))
        self.found = None

    def time_of(self, target):
        """Instant at which the phase reaches target, at or after the present state; the state is kept."""
        found = self.found
        if found is not None and found[0] == target:
            return found[1]
        time, phase, frequency = self.time, self.phase, self.frequency
        for change_time, change_frequency in self.pending:
            reached = phase + (change_time - time) * frequency
            if reached >= target:
                break
            time, phase, frequency = change_time, reached, change_frequency
        when = time + (target - phase) / frequency
        self.found = (target, when)
        return when

    def phase_at(self, time):
        """Phase at a time at or after the present state; the state is kept."""
        moment, phase, frequency = self.time, self.phase, self.frequency
        for change_time, change_frequency in self.pending:
            if change_time >= time:
                break
            phase += (change_time - moment) * frequency
            moment, frequency = change_time, change_frequency
        return phase + (time - moment) * frequency

    def move(self, time, phase):
        """Take the state to a point found by time_of, applying the changes up to it."""
        pending = self.pending
        while pending and pending[0][0] <= time:
            self.frequency = pending.popleft()[1]
        self.time, self.phase = time, phase
        self.found = None


@dataclass
class Record:
    """Per cycle from the first compared edge: divider less DTC edge (nan when the divider gave none near it),
    decision, fine code, DTC code, ratio, the DCO's phase at whole multiples of N, and that with the output's
    jitter."""
    error_s: numpy.ndarray
    late: numpy.ndarray
    fine: numpy.ndarray
    code: numpy.ndarray
    ratio: numpy.ndarray
    edges_s: numpy.ndarray
    output_s: numpy.ndarray
    lock: numpy.ndarray


class Analog:
    """DCO, divider, DTC and detector around the logic, on the model's parameters.

    The caller steps it at the logic's edges: advance() runs the divider up to a time and gives the ckdiv
    edges on the way, each with its high time, and decide() gives the detector's decision at a sample time.
    ckdiv stays high for divider_high_periods DCO periods after each edge, and the detector reads an edge as
    early only while ckdiv is still high.
    At each of its edges the divider loads the ratio given to advance(). ckdiv_edges counts the edges by the
    DCO crossing that starts them, as the loop's logic sees them; the edge itself comes the divider's delay
    later. The logic's restart reaches the divider through a flop on ckdtc: release() and hold() take the instant
    that restart_arrival() gives for a ckdtc edge.

    measured_fine may give (coarse, medium, {fine code: Hz}): the DCO's frequency measured at some fine codes of
    that band, which replaces the parameters' at those codes, with the difference interpolated between them and
    held beyond them."""

    def __init__(self, parameters, word, sources=(), seed=1, measured_fine=None):
        self.parameters = parameters
        self.word = word
        self.target_hz = word * parameters.reference_hz
        self.sources = tuple(sources)
        self.seed = seed
        self.oscillator = oscillator(parameters.dco)
        self.delay = Delay(parameters.dtc)
        self.fine_tables = {}
        self.measured_fine = measured_fine
        self.divider_delay = {ratio: parameters.divider_delay_s[ratio] for ratio in (30, 31, 32)}
        self.high_periods = parameters.divider_high_periods
        self.noise_draws = 0

        self.dco = None
        self.divider_running = False
        self.held = True
        self.stop_target = math.inf
        self.start_phase = START_PHASES[(seed - 1) % len(START_PHASES)]
        self.release_s = parameters.divider_release_s
        self.divider_target = 0.0
        self.virtual_target = None
        self.loaded_ratio = 31
        self.ckdiv_edges = 0
        self.last_ckdiv = deque([-math.inf, -math.inf], maxlen=2)
        self.virtual_time = math.nan

    def fine_table(self, coarse, medium):
        key = (coarse, medium)
        if key not in self.fine_tables:
            table = self.oscillator.fine_table(coarse, medium)
            if self.measured_fine is not None and key == tuple(self.measured_fine[:2]):
                codes = sorted(self.measured_fine[2])
                offsets = [self.measured_fine[2][code] - table[code] for code in codes]
                table = table + numpy.interp(numpy.arange(len(table)), codes, offsets)
            self.fine_tables[key] = table
        return self.fine_tables[key]

    def noise(self, count):
        """The next count cycles of every sequence. Cycle n's noise depends on the seed, the source and n alone,
        and a source not in self.sources, read at each call, draws zeros."""
        start = self.noise_draws
        self.noise_draws += count
        drawn = {}
        for name in noise.SOURCES:
            stream = self.stream(name) if name in self.sources else None
            drawn[name] = numpy.zeros(count) if stream is None else stream.take(start, count)
        return drawn

    def stream(self, name):
        """The sequence of a source switched on, or None where it is silent."""
        p = self.parameters.noise
        rate = self.parameters.reference_hz
        if name == "dco":
            rms = noise.dco_frequency_rms(p.dco_dbc_hz, p.dco_offset_hz, self.target_hz, rate)
            return noise.dco_stream(self.seed, rms, p.dco_corner_hz, rate)
        return noise.source_stream(self.seed, name, getattr(p, name), rate)

    def draws_nothing(self, name):
        """True where the loop runs exactly as with no source at all: the output's jitter, or a silent source."""
        return name == "output" or self.stream(name) is None

    def frequency(self, coarse, medium, fine, temperature, dco_noise=0.0):
        table = self.fine_tables.get((coarse, medium))
        if table is not None:
            hertz = table.item(fine)
        elif fine == logic.Logic.FINE_START and (self.measured_fine is None
                                                 or (coarse, medium) != tuple(self.measured_fine[:2])):
            # band search holds the fine code at its start, so a band that it only tries is not tabled
            hertz = self.oscillator.frequency(coarse, medium, fine)
        else:
            hertz = self.fine_table(coarse, medium).item(fine)
        return hertz + self.oscillator.slope_hz_per_c * (temperature - self.parameters.temperature_c) + dco_noise

    def dtc_edge(self, time, code, reference_noise=0.0, dtc_noise=0.0):
        return time + reference_noise + self.delay.delays_s.item(code) + dtc_noise

    def sample_time(self, dtc_edge, detector_noise=0.0):
        """Instant at which the detector reads the divider's output."""
        return dtc_edge + self.parameters.detector_offset_s - detector_noise

    def place(self, crossing, frequency, ratio):
        """Start the DCO and divider running, with a divider crossing at the given time."""
        self.dco = Phase(crossing, 0.0, frequency)
        self.divider_running = True
        self.held = False
        self.stop_target = math.inf
        self.divider_target = 0.0
        self.virtual_target = 0.0
        self.loaded_ratio = ratio

    def release(self, time, frequency, ratio):
        """The divider's restart fell at time; it counts from the third DCO crossing after that.

        The DCO runs on through every hold, so the crossing comes at whatever phase it has then. The first release
        of a cold start finds it at a phase set by the seed."""
        if self.dco is None:
            self.dco = Phase(time, self.start_phase, frequency)
        self.divider_running = True
        self.held = False
        self.stop_target = math.inf
        self.loaded_ratio = ratio
        self.divider_target = math.ceil(self.dco.phase_at(time)) + RETIME_PERIODS + self.loaded_ratio
        self.virtual_target = self.divider_target

    def hold(self, time):
        """The divider's restart rose at time; it gives no edge from the third DCO crossing after that."""
        self.held = True
        self.stop_target = math.ceil(self.dco.phase_at(time)) + RETIME_PERIODS
        self.virtual_target = None

    def restart_arrival(self, dtc_edge):
        """Instant at which the restart that the ckdtc edge at dtc_edge registers reaches the divider."""
        if self.release_s is None:
            raise LoopError("a start from enable needs the divider's release time (divider_release_s)")
        return dtc_edge + self.release_s

    def retune(self, time, frequency):
        if self.dco is not None:
            self.dco.change(time, frequency)

    def advance(self, time, ratio, divider_noise=0.0):
        """Divider and ideal edges up to time; gives the ckdiv edges on the way as (time, high time)."""
        dco = self.dco
        edges = []
        if dco is None:
            return edges
        inf = math.inf
        pending = dco.pending
        while True:
            target = self.divider_target if self.divider_running and self.divider_target < self.stop_target else inf
            virtual = self.virtual_target
            if virtual is None:
                virtual = inf
            first = virtual if virtual < target else target
            if first == inf:
                return edges

            # Phase.time_of() and Phase.move() written out, as they run several times a cycle
            found = dco.found
            if found is not None and found[0] == first:
                when = found[1]
            else:
                moment, phase, frequency = dco.time, dco.phase, dco.frequency
                for change_time, change_frequency in pending:
                    reached = phase + (change_time - moment) * frequency
                    if reached >= first:
                        break
                    moment, phase, frequency = change_time, reached, change_frequency
                when = moment + (first - phase) / frequency
                dco.found = (first, when)
            if when > time:
                return edges
            while pending and pending[0][0] <= when:
                dco.frequency = pending.popleft()[1]
            dco.time, dco.phase = when, first
            dco.found = None

            if virtual <= target:
                self.virtual_time = when
                self.virtual_target = virtual + self.word
            if target <= virtual:
                edge = when + self.divider_delay[self.loaded_ratio] + divider_noise
                self.ckdiv_edges += 1
                self.last_ckdiv.append(edge)
                self.loaded_ratio = ratio
                self.divider_target = target + ratio
                edges.append((edge, self.high_periods / dco.frequency))

    def decide(self, sample, frequency):
        """The detector's decision, late unless the divider's output is high at the sample."""
        high = self.high_periods / frequency
        for edge in self.last_ckdiv:
            if edge <= sample < edge + high:
                return False
        return True


class Loop:
    """The loop around the logic mirror, from presets (the loop bench's start) or from enable (cold).

    A preset start places the divider's first compared edge start_error_s after the DTC's. A cold start runs
    band search on the DCO's tuning law, acquisition and the lock detector from the reset table and the
    registers' reset gears. reset_tracking gives a preset start the tracking gear that a cold start runs in, the
    registers' reset steps, in place of the loop bench's. sources names the noise sources switched on
    (noise.SOURCES)."""

    def __init__(self, parameters, word, fallback=False, start_error_s=30e-12, sources=(), seed=1,
                 preset_table=None, bands=None, gear=None, hold_lms=False, temperature_c=None,
                 cold=False, measured_fine=None, reset_tracking=False):
        unknown = set(sources) - set(noise.SOURCES)
        if unknown:
            raise LoopError(f"unknown noise sources {sorted(unknown)}")
        self.parameters = parameters
        self.sources = tuple(sources)
        self.seed = seed
        self.cold = cold
        self.period = 1 / parameters.reference_hz
        self.temperature_c = parameters.temperature_c if temperature_c is None else temperature_c

        integer, fraction = logic.word_fields(word)
        if not (integer == 30 and fraction >= 0x8000 or integer == 31 or integer == 32 and fraction == 0):
            raise LoopError(f"N = {word} lies outside 30.5 to 32.0")
        self.word = integer + fraction / logic.FRACTION_ONE
        self.analog = Analog(parameters, self.word, sources, seed, measured_fine)
        self.oscillator = self.analog.oscillator
        self.delay = self.analog.delay
        self.target_hz = self.analog.target_hz
        shift = self.temperature_c - parameters.temperature_c

        if cold:
            self.bands = None
            self.gears = gear
            self.logic = logic.Logic()
        else:
            self.bands = bands or preset_bands(self.oscillator, self.target_hz, shift)
            coarse, medium, fine = self.bands
            self.gears = gear or gears(self.oscillator.fine_gain(coarse, medium), self.target_hz,
                                       parameters.reference_hz)
            if reset_tracking:
                self.gears = replace(self.gears, beta_track=logic.Regs.BETA_TRACK_RESET,
                                     alpha_track=logic.Regs.ALPHA_TRACK_RESET)
            dco_period = 1 / self.oscillator.frequency(coarse, medium, fine, shift)
            table = list(preset_table or self.delay.table(dco_period, logic.Logic.TABLE_BASE))
            self.logic = logic.Logic(0, coarse, medium, fine, table)

        # At the reset word a preset start holds preset_start from reset and writes its registers from the
        # edge at which restart falls, as the loop bench does. Another word is written in idle before
        # preset_start rises, because a word applied after restart falls shifts the lock phase; the first
        # compared code then still comes from the reset table. A cold start writes enable last.
        writes = []
        reset_word = (integer, fraction) == (logic.Regs.WORD_INTEGER_RESET, logic.Regs.WORD_FRACTION_RESET)
        if not reset_word:
            writes += [(logic.FRACTION, fraction), (logic.INTEGER, integer)]
        writes.append((logic.CONTROL, int(cold) | (int(fallback) << 1) | (int(hold_lms) << 2)))
        if self.gears:
            writes += [(logic.FAST_STEPS, logic.steps_field(self.gears.beta_fast, self.gears.alpha_fast)),
                       (logic.TRACK_STEPS, logic.steps_field(self.gears.beta_track, self.gears.alpha_track)),
                       (logic.FAST_LENGTH, self.gears.fast_cycles)]
        if len(writes) > START_EDGE + 1:
            raise LoopError("too many register writes before the first decision")
        self.logic.preset_start = int(not cold and reset_word)
        for _ in range(3):
            self.logic.rise()
            self.logic.fall(0)
        self.logic.release_reset()
        for _ in range(2):
            self.logic.rise()
            self.logic.fall(0)
        if not cold and not reset_word:
            for address, data in writes[:2]:
                self.logic.rise(0, 1, address, data)
                self.logic.fall(0)
            writes = writes[2:]
            self.logic.preset_start = 1
        if cold:
            control = writes.pop(writes.index(next(item for item in writes if item[0] == logic.CONTROL)))
            for address, data in writes:
                self.logic.rise(0, 1, address, data)
                self.logic.fall(0)
            writes = [control]
        self.pending_writes = deque(writes)

        self.start_error_s = start_error_s
        self.records = []
        self.lock_cycle = None
        self.lock_bands = None
        self.lock_gain = None
        # (cycle, coarse, medium) at the end of each band search
        self.searches = []

        # cycle 0 is the edge that writes enable (cold) or at which restart falls (preset)
        self.cycle = 0
        if not cold:
            while self.cycle < START_EDGE:
                self._rise(0)
                self.logic.fall(0)
                self.cycle += 1
            if self.logic.restart:
                raise LoopError("restart did not fall at the preset start")

    def _rise(self, ckdiv_edges):
        if self.pending_writes:
            self.logic.rise(ckdiv_edges, 1, *self.pending_writes.popleft())
        else:
            self.logic.rise(ckdiv_edges)

    @property
    def preset_table(self):
        return self.logic.preset_table

    @property
    def fine_gain_hz(self):
        return self.oscillator.fine_gain(self.logic.coarse, self.logic.medium)

    @property
    def ckdiv_edges(self):
        return self.analog.ckdiv_edges

    def fine_table(self, coarse, medium):
        return self.analog.fine_table(coarse, medium)

    def step(self, cycles, temperature_c=None):
        """Run cycles more reference cycles; temperature_c may give one temperature a cycle."""
        if temperature_c is not None and len(temperature_c) != cycles:
            raise LoopError("one temperature a cycle is needed")
        analog = self.analog
        drawn = analog.noise(cycles)
        logic_state = self.logic
        sequencer = logic_state.sequencer
        lag = self.parameters.dco.fine_lag_s
        period = self.period
        half_period = 0.5 * period

        # the noise as python floats, which step faster than numpy's scalars and give the same sums
        reference, dtc, detector, divider, dco = (drawn[name].tolist()
                                                  for name in ("reference", "dtc", "detector", "divider", "dco"))
        errors, lates, fines, codes, ratios, edges, locks = [], [], [], [], [], [], []
        advance = analog.advance

        # per-cycle calls inlined, with every sum in the order that frequency(), dtc_edge(), sample_time(), retune()
        # and decide() take it
        rise = logic_state.rise
        fall = logic_state.fall
        pending_writes = self.pending_writes
        preset_start = logic_state.preset_start
        bandsearch = logic_state.bandsearch
        loop_filter = logic_state.filter
        lockdetect = logic_state.lockdetect
        fine_tables = analog.fine_tables
        delays = analog.delay.delays_s.tolist()
        detector_offset = self.parameters.detector_offset_s
        high_periods = analog.high_periods
        slope = analog.oscillator.slope_hz_per_c
        nominal_c = self.parameters.temperature_c
        drift = None if temperature_c is not None else slope * (self.temperature_c - nominal_c)
        ratio_codes = logic.RATIO_CODES
        cold = self.cold
        band, band_table = None, None
        cycle = self.cycle
        context = (period, half_period, lag, delays, detector_offset, drift, reference, dtc, detector, divider, dco,
                   (errors, lates, fines, codes, ratios, edges, locks))

        index = 0
        while index < cycles:
            if temperature_c is None and steady.ready(self):
                index = steady.run(self, index, cycles, context)
                cycle = self.cycle
                continue
            time = cycle * period
            ratio = ratio_codes[logic_state.ratio]
            divider_noise = divider[index]
            cycle_edges = advance(time, ratio, divider_noise)

            if pending_writes:
                logic_state.rise(analog.ckdiv_edges, 1, *pending_writes.popleft())
            else:
                rise(analog.ckdiv_edges)
            restarted = sequencer.restart
            if preset_start:
                coarse, medium = logic_state.preset_coarse, logic_state.preset_medium
            else:
                coarse, medium = bandsearch.coarse, bandsearch.medium
                if bandsearch.done:
                    self.searches.append((cycle, coarse, medium))
            fine = logic_state.preset_code(sequencer.state) if restarted else loop_filter.fine_code
            if temperature_c is None:
                if (coarse, medium) != band:
                    band = (coarse, medium)
                    band_table = fine_tables.get(band)
                    band_table = None if band_table is None else band_table.tolist()
                if band_table is not None:
                    frequency = band_table[fine] + drift + dco[index]
                else:
                    frequency = analog.frequency(coarse, medium, fine, self.temperature_c, dco[index])
                    if band in fine_tables:
                        band_table = fine_tables[band].tolist()
            else:
                frequency = analog.frequency(coarse, medium, fine, temperature_c[index], dco[index])
            code = logic_state.dtc_code
            dtc_edge = time + reference[index] + delays[code] + dtc[index]

            phase = analog.dco
            if phase is None and not cold:
                # the preset start's first compared divider edge
                analog.place(dtc_edge + self.start_error_s - analog.divider_delay[ratio], frequency, ratio)
            else:
                if phase is not None:
                    phase.pending.append((time + lag, frequency))
                    phase.found = None
                logic_state.ckdtc()
                if logic_state.divider_restart:
                    if not analog.held:
                        analog.hold(analog.restart_arrival(dtc_edge))
                elif analog.held:
                    analog.release(analog.restart_arrival(dtc_edge), frequency, ratio)

            # the detector reads the divider's output at the delayed reference edge
            sample = dtc_edge + detector_offset - detector[index]
            cycle_edges += advance(sample, ratio, divider_noise)
            high = high_periods / frequency
            late = True
            for edge in analog.last_ckdiv:
                if edge <= sample < edge + high:
                    late = False
                    break

            cycle_edges += advance(time + half_period, ratio, divider_noise)
            fall(late, analog.ckdiv_edges)
            lock = 1 if lockdetect.lock and sequencer.state != logic.HALTED else 0
            if lock and self.lock_cycle is None:
                self.lock_cycle = cycle
                self.lock_bands = (coarse, medium)
                self.lock_gain = logic_state.dpd.table_gain()
            cycle += 1
            self.cycle = cycle
            index += 1

            # the falling edge moves neither the bands nor the fine code, so the record keeps the rising edge's;
            # the divider edge nearest the dtc edge is the first of equals
            near, distance = math.nan, math.inf
            for edge, _ in cycle_edges:
                if abs(edge - dtc_edge) < distance:
                    near, distance = edge, abs(edge - dtc_edge)
            errors.append(near - dtc_edge)
            lates.append(late)
            fines.append(fine)
            codes.append(code)
            ratios.append(analog.loaded_ratio)
            edges.append(analog.virtual_time)
            locks.append(lock)

        edges_s = numpy.array(edges)
        record = Record(error_s=numpy.array(errors), late=numpy.array(lates), fine=numpy.array(fines),
                        code=numpy.array(codes), ratio=numpy.array(ratios), edges_s=edges_s,
                        output_s=edges_s + drawn["output"], lock=numpy.array(locks))
        self.records.append(record)
        return record

    def run_to_lock(self, limit=LOCK_LIMIT_CYCLES, block=100):
        """Cycles from enable to lock, or None when lock is not declared within limit cycles or the loop halts."""
        while self.lock_cycle is None and self.cycle < limit and not self.logic.halt:
            self.step(min(block, limit - self.cycle))
        return self.lock_cycle

    def table(self):
        return self.logic.dpd.table_codes()

    def ideal_table(self):
        """The entries that would cancel the DTC's curve exactly, in codes with fractions."""
        period = 1 / self.target_hz
        targets = self.delay.delays_s[self.preset_table[0]] + period * numpy.arange(17) / 16
        return numpy.interp(targets, self.delay.delays_s, numpy.arange(len(self.delay.delays_s)))

    def joined(self):
        """Every record so far as one."""
        return Record(*(numpy.concatenate([getattr(record, name) for record in self.records])
                        for name in Record.__dataclass_fields__))


def trajectory(parameters, word, start_error_s, cycles, **options):
    """t(ckdiv) - t(ckdtc) at each compared cycle from the start edge, noiseless, for the loop bench."""
    return Loop(parameters, word, start_error_s=start_error_s, **options).step(cycles).error_s


def first_search(parameters, word=31.25, fallback=False, seed=1, sources=noise.SOURCES, limit=LOCK_LIMIT_CYCLES,
                 **options):
    """A cold start run until its first band search ends; the loop, or a LoopError where none ends by limit."""
    model = Loop(parameters, word, fallback=fallback, sources=sources, seed=seed, cold=True, **options)
    while not model.searches and model.cycle < limit and not model.logic.halt:
        model.step(min(100, limit - model.cycle))
    if not model.searches:
        raise LoopError(f"no band search ended within {limit} cycles at N = {word}")
    return model


def rule_medium(model, coarse):
    """The medium band that band search's rule gives at a coarse band: the highest still slow at the trial's fine
    code, or 0 where none is."""
    slow = [medium for medium in range(MEDIUM_TOP + 1)
            if model.analog.frequency(coarse, medium, logic.Logic.FINE_START, model.temperature_c) < model.target_hz]
    return max(slow, default=0)


def lock_time(parameters, word=31.25, fallback=False, seed=1, sources=noise.SOURCES, limit=LOCK_LIMIT_CYCLES,
              **options):
    """Time from enable to lock in seconds, or None when there is none within limit cycles, and the loop."""
    model = Loop(parameters, word, fallback=fallback, sources=sources, seed=seed, cold=True, **options)
    cycle = model.run_to_lock(limit)
    return (None if cycle is None else cycle * model.period), model
