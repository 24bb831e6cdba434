"""Model bench: the block measurements that the loop model needs at one corner, then the model's figures."""

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))
import dco  # noqa: E402
import div  # noqa: E402
import dtc  # noqa: E402
import fine  # noqa: E402
import ngspice  # noqa: E402
import noise  # noqa: E402
from velspur import figures as model_figures  # noqa: E402
from velspur import loop as model_loop  # noqa: E402
from velspur import params  # noqa: E402
from velspur import spur as model_spur  # noqa: E402

REFERENCE_HZ = 100e6
TARGET_HZ = 31.25 * REFERENCE_HZ

# the slope with temperature comes from a second run this far from the corner, inside -40 to 125 C
TEMPERATURE_STEP_C = 50.0
TEMPERATURE_RANGE_C = (-40.0, 125.0)

# dtc codes: every 64th, and each bit stepped up from code 0 and down from 1023 for its weight
DTC_PLACES = (0, 1023)

# One divider cycle of each ratio. The first is the first cycle after release, without the div bench's run-in
# cycle, because its delay read within 0.03 ps of a later cycle of the same ratio at tt and at a mismatch
# sample. The tail leaves room for the last output edge, 0.55 ns after its input edge at tt.
DIVIDER_RATIOS = (31, 30, 32)
DIVIDER_RELEASE = 1e-9
DIVIDER_TAIL = 1.5e-9
# divider stages whose slews the noise estimate reads from this run
DIVIDER_STAGES = ("v(xdiv.os)", "v(xdiv.outn)")

# divider release through the restart flop on ckdtc
# ckdtc runs at 31.25 DCO periods (10 ns at div.FREQUENCY) and the releases come three edges apart, which places
# the four of them a quarter period apart in DCO phase. A period of 31.5 DCO periods would give two phases only.
# The first edge holds, because the flop's state at the operating point is unknown.
RELEASE_RATIO = 31
RELEASE_COUNT = 4
RELEASE_CLOCK_PERIODS = 31.25
RELEASE_CLOCK_START = 1e-9
RELEASE_CLOCK_RISE = 100e-12
RELEASE_SOURCE_OHM = 100
# restart's level falls this share of a clock period after a hold edge, well before the release edge
RELEASE_LEVEL_DELAY = 0.6
# Restart's level rises for the hold this long after a release edge, and the run ends as long after the last.
# The first output edge came 11.9 ns after its release edge at tt and 12.7 ns at ss.
RELEASE_WAIT = 14.5e-9
RELEASE_SLACK = 0.1
RELEASE_SAVES = ("v(ckdtc)",)

# detector offset search: slots of one replayed divider pulse, each clocked at its own time difference
DETECTOR_BEFORE = 0.3e-9
DETECTOR_AFTER = 1.2e-9
DETECTOR_SLOT = 2.5e-9
DETECTOR_SOURCE_OHM = 100
DETECTOR_CLOCK_RISE = 30e-12
DETECTOR_CLOCK_HIGH = 1.2e-9
DETECTOR_BUFFER_GUESS = 100e-12
DETECTOR_READ = 1e-9
DETECTOR_UNDECIDED = (0.2, 0.8)
# The first run is a single slot that measures the clock buffer's delay, so that the second places its slots
# where it means to and can start narrow. Its clock comes after the divider edge, so that the data path
# switches with the latch in reset as the noise estimate wants it. A flip within 10 ps of zero then closes to
# 0.1 ps in three or four more runs, and one outside moves the window. The lane starts at ss turn on a quarter of a
# picosecond of offset.
DETECTOR_POINTS = (1, 12, 12, 12, 12, 12, 12)
DETECTOR_SPAN = 20e-12
DETECTOR_QUIET = -0.5e-9
DETECTOR_STAGES = ("v(xbbpd.dbn)", "v(xbbpd.rd)")
DETECTOR_RESOLUTION = 0.1e-12
DETECTOR_INTERLEAVE = 0.5e-12

SOURCES = {"reference": "refbuf", "dtc": "dtc", "detector": "detector", "divider": "divider", "output": "outbuf"}

# coarse codes read besides the lock band; at tt the others lie within 0.7 MHz of the law between these
SAMPLE_COARSE = (0, 5, 10, 15)

# the carries' pairs are read from 2 to 4.5 ns, which moved no carry at tt by more than 0.3 kHz against reads to
# 5.5 ns. a sample's single points keep their 5 ns, because a read to 4.5 ns moved its carries by up to 1.2 kHz
CARRY_RUN_S = 4.5e-9

# A mismatch sample re-measures the two inputs that its mismatch moves, the DTC's transfer and the detector's
# offset, and takes every other input from its corner's nominal run of this bench in the same sign-off, which
# signoff runs in the sibling folder named by the corner (Architecture, Model bench). It waits for that run's
# parameter set, which the nominal run writes whole under its final name, and stops at once if that run failed.
NOMINAL_PARAMETERS = Path("model") / "parameters.json"
NOMINAL_FAILED = Path("model") / "failed.txt"
NOMINAL_DIVIDER = Path("model") / "divider"
NOMINAL_POLL_S = 5

# the figures of the spur sweeps, which are all that the rows with mismatch samples read
SPUR_KEYS = ("spur_dpd_dbc", "spur_dpd_word", "spur_dpd_unlocked", "spur_fallback_dbc", "spur_fallback_word",
             "spur_fallback_unlocked")

# the cold start, calibration and lock-held figures at a corner
CORNER_KEYS = ("calibration_time_us", "calibration_time_dpd_us", "calibration_time_fallback_us", "lock_time_us",
               "lock_time_word", "lock_time_fallback", "lock_time_seed", "lock_slow_starts", "lock_starts",
               "lane_slow_starts", "lock_losses", "lock_losses_word", "lock_held_min_pct", "lock_held_word",
               "lock_held_cycles", "gain_error_pct", "gain_error_word", "gain_error_fallback", "band_misses",
               "band_distance")

# diagnostics, printed where a tone stands above the finder's floor: the ideal table's noiseless figures, and
# the worst tone over the words whose continuation held lock
FLOOR_KEYS = ("spur_dpd_floor_dbc", "spur_fallback_floor_dbc")
LOCKED_KEYS = ("spur_dpd_locked_dbc", "spur_dpd_locked_word", "spur_fallback_locked_dbc",
               "spur_fallback_locked_word")


# conversions

def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ngspice.BenchError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ngspice.BenchError(f"{what} is {number}")
    return number


def second_temperature(temp, step=TEMPERATURE_STEP_C, limits=TEMPERATURE_RANGE_C):
    """A temperature step away from temp, above it unless that leaves the range."""
    temp = finite(temp, "the corner temperature")
    return temp + step if temp + step <= limits[1] else temp - step


def temperature_slope(here_hz, there_hz, here_c, there_c):
    """DCO drift in Hz a degree from one code read at two temperatures."""
    here_hz, there_hz = finite(here_hz, "the DCO frequency"), finite(there_hz, "the DCO frequency")
    if here_hz <= 0 or there_hz <= 0:
        raise ngspice.BenchError("a DCO frequency is not positive")
    span = finite(there_c, "the temperature") - finite(here_c, "the temperature")
    if span == 0:
        raise ngspice.BenchError("the two temperatures are the same")
    return (there_hz - here_hz) / span


def dco_rows(points, frequencies):
    """(coarse, medium, fine, Hz) rows from points and their frequencies."""
    if len(points) != len(frequencies) or len(points) < 2:
        raise ngspice.BenchError(f"{len(points)} DCO points against {len(frequencies)} frequencies")
    rows = []
    for (coarse, medium, fine), frequency in zip(points, frequencies):
        frequency = finite(frequency, f"the frequency at {coarse}, {medium}, {fine}")
        if frequency <= 0:
            raise ngspice.BenchError(f"the frequency at {coarse}, {medium}, {fine} is not positive")
        rows.append([int(coarse), int(medium), int(fine), frequency])
    return rows


def carry_rows(steps):
    """(low code, high code, Hz) rows for every binary carry of the fine bank."""
    rows = []
    for low, high in dco.carries():
        if (low, high) not in steps:
            raise ngspice.BenchError(f"no fine step for the carry {low} to {high}")
        rows.append([low, high, finite(steps[(low, high)], f"the fine step {low} to {high}")])
    return rows


def dtc_codes(places=DTC_PLACES):
    """Every 64th code and the top code, and both codes of each bit step at each place."""
    codes = set(dtc.coarse_codes())
    codes.update(code for _, lower, upper in dtc.bit_steps(places) for code in (lower, upper))
    return sorted(codes)


def bit_weights(codes, delays, places=DTC_PLACES):
    """Each bit's weight in seconds, the mean of its steps at the places."""
    measured = {}
    for code, delay in zip(codes, delays):
        measured[int(code)] = finite(delay, f"the delay at code {code}")
    if len(measured) != len(codes) or len(codes) != len(delays):
        raise ngspice.BenchError("DTC codes and delays must be equal lists without repeats")
    weights = [0.0] * dtc.BITS
    for bit, lower, upper in dtc.bit_steps(places):
        if lower not in measured or upper not in measured:
            raise ngspice.BenchError(f"no delay for the step of bit {bit} from {lower} to {upper}")
        weights[bit] += (measured[upper] - measured[lower]) / len(places)
    if not all(weight > 0 for weight in weights):
        raise ngspice.BenchError(f"a DTC bit does not add delay: {[f'{w * 1e12:.3f}' for w in weights]} ps")
    return weights


def divider_delays(found):
    """Mean divider delay after each ratio, from the lists that div.delays gives."""
    delays = {}
    for ratio in params.RATIOS:
        values = found.get(ratio)
        if not values:
            raise ngspice.BenchError(f"no divider cycle of {ratio} was measured")
        delays[ratio] = sum(finite(value, f"a divider delay after {ratio}") for value in values) / len(values)
    return delays


def noise_parameters(figures, spectra, offset_hz=noise.OFFSET_HZ):
    """The model's noise inputs: each block's delay-noise spectrum as the noise bench gives it (frequencies in Hz,
    densities in s^2/Hz), and the DCO's phase noise and 1/f^3 corner from its figures."""
    sources = {}
    for source, name in SOURCES.items():
        if name not in spectra:
            raise ngspice.BenchError(f"the noise bench gave no spectrum of the {name}")
        try:
            frequencies, density = spectra[name]
            sources[source] = params.Source(frequencies, density)
        except (TypeError, ValueError, params.ParameterError) as error:
            raise ngspice.BenchError(f"the {name}'s noise spectrum: {error}") from None
        if sources[source].silent:
            raise ngspice.BenchError(f"the {name}'s noise spectrum is empty")
    level = finite(figures.get("dco_l1mhz_dbc"), "dco_l1mhz_dbc")
    if level >= 0:
        raise ngspice.BenchError(f"the DCO's phase noise of {level} dBc/Hz is not below the carrier")
    corner = finite(figures.get("dco_flicker_hz"), "dco_flicker_hz")
    return params.Noise(dco_dbc_hz=level, dco_offset_hz=offset_hz, dco_corner_hz=max(corner, 0.0), **sources)


def printed(values, sample=False):
    """The bench's figures from the model's, in their printed units; the spur figures alone at a mismatch
    sample."""
    if sample:
        result = {key: values.get(key) for key in SPUR_KEYS}
    else:
        result = {"rj_ps": values.get("rj_ps")}
        result.update({key: value for key, value in values.items() if key.startswith("rj_") and key != "rj_ps"})
        for key in ("limit_cycle_ps", "bandwidth_mhz", *SPUR_KEYS, *CORNER_KEYS):
            result[key] = values.get(key)
        result.update({key: values[key] for key in (*FLOOR_KEYS, *LOCKED_KEYS) if key in values})
    for key, value in result.items():
        finite(value, f"the model's {key}")
    return result


# measurements

def dco_part(corner, folder, slope=True, coarse_codes=None, start_codes=None):
    """DCO points, carries, the band they were read in and the slope with temperature (0 when slope is false).

    Every coarse code is read at both medium ends unless coarse_codes are given; the bands of the others are then
    interpolated in 1/f^2, which is linear in the coarse code, to choose the lock band, and that band is read too.
    The decks run on KLU, which moved no frequency by more than 5 Hz at tt and tt_sample_1.

    With start_codes, each band end starts from the level it takes in a sweep of those coarse codes, and the lock
    point from its own, as in that sweep. A point read 3 to 5 ns after start moves by up to 60 kHz with the level
    its tank starts from."""
    folder = Path(folder)
    codes = range(dco.COARSE_TOP + 1) if coarse_codes is None else sorted(set(coarse_codes))
    if codes[0] != 0 or codes[-1] != dco.COARSE_TOP:
        raise ngspice.BenchError(f"the coarse codes read must include 0 and {dco.COARSE_TOP}")
    points = [(coarse, medium, dco.FINE_MID) for coarse in codes for medium in (0, dco.MEDIUM_TOP)]
    here = folder / "sweep" / f"tuning_{corner.temp:g}"
    ends = dco.probe(corner, here, klu=True)
    starts = None
    if start_codes is not None:
        starts = dco.start_levels(ends, [(coarse, medium, dco.FINE_MID) for coarse in start_codes
                                         for medium in (0, dco.MEDIUM_TOP)])

    def read(name, wanted, levels=None):
        found = dco.tuning(corner, folder / name, wanted, ends=ends, klu=True,
                           starts=None if levels is None else [levels[point] for point in wanted])
        sweep.update(zip(wanted, found[corner.temp]))

    sweep = {}
    read("sweep", points, starts)
    coarse, medium = dco.choose(dco.bands(filled_bands(sweep)), TARGET_HZ)
    lock = (coarse, medium, dco.FINE_MID)
    others = [(coarse, end, dco.FINE_MID) for end in (0, dco.MEDIUM_TOP) if coarse not in codes]
    if starts is None or coarse not in start_codes:
        read("lock", [lock] + others)
    else:
        read("lock", [lock])
        if others:
            read("band", others, starts)

    drift = 0.0
    if slope:
        other = second_temperature(corner.temp)
        there = dco.tuning(corner, folder / "lock", [lock], temps=[other], klu=True)[other][0]
        drift = temperature_slope(sweep[lock], there, corner.temp, other)

    steps = carry_steps(corner, folder / "carry", coarse, medium, ends)
    return params.Dco(points=dco_rows(list(sweep), list(sweep.values())), carries=carry_rows(steps),
                      carry_band=[coarse, medium], slope_hz_per_c=drift)


def filled_bands(sweep):
    """The sweep with every coarse code at both medium ends, those not read taken linearly in 1/f^2 between the
    codes read."""
    filled = dict(sweep)
    for medium in (0, dco.MEDIUM_TOP):
        read = sorted(coarse for coarse, code, fine in sweep if code == medium and fine == dco.FINE_MID)
        levels = [sweep[(coarse, medium, dco.FINE_MID)] ** -2 for coarse in read]
        for coarse in range(dco.COARSE_TOP + 1):
            if coarse not in read:
                level = float(numpy.interp(coarse, read, levels))
                filled[(coarse, medium, dco.FINE_MID)] = level ** -0.5
    return filled


def mismatch(corner):
    """Whether the corner's header turns device mismatch on."""
    return bool(re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\b", corner.header.read_text(), re.M | re.I))


def sample_run(corner):
    """Whether this run is a mismatch sample, for which signoff sets a seed and loads the mismatch models."""
    seeded = bool(str(corner.seed or "").strip())
    if seeded != mismatch(corner):
        raise ngspice.BenchError(f"the seed ({corner.seed!r}) and the header's mismatch switch disagree "
                                 "on whether this run is a mismatch sample")
    return seeded


def carry_steps(corner, folder, coarse, medium, ends=None):
    """Fine step at every carry. Without mismatch each pair runs as two DCOs in one deck, so that the integration
    error is common. With mismatch two DCOs differ by far more than a step, so each code is read on one
    instance in runs of its own, which reads a step about 2 kHz off the paired figure at tt.

    One DCO stepping through the carry codes in one run read steps 2 to 22 kHz off the paired figures at tt,
    because each code change leaves the fine bank settling for nanoseconds, so it is not used."""
    if not mismatch(corner):
        return dco.fine_steps(corner, folder, coarse, medium, ends=ends, klu=True, run=CARRY_RUN_S)
    codes = dco.carry_codes(dco.carries())
    found = dco.tuning(corner, folder, [(coarse, medium, code) for code in codes], ends=ends, klu=True)[corner.temp]
    found = dict(zip(codes, found))
    return {(low, high): found[high] - found[low] for low, high in dco.carries()}


def dtc_part(corner, folder, windowed=True):
    codes = dtc_codes()
    # One worker and one piece, because signoff runs the corner's mismatch samples side by side and every
    # piece warms up again. Edge windows take less than half the CPU time and moved the delays by 0.02 ps rms
    # at tt, which any change of step history gives at these tolerances.
    delays = dtc.transfer(corner, folder, codes, workers=1, windowed=windowed, piece_codes=len(codes))
    if len(delays) != len(codes):
        raise ngspice.BenchError(f"{len(delays)} DTC delays for {len(codes)} codes")
    return params.Dtc(codes=codes, delays_s=[finite(delay, "a DTC delay") for delay in delays],
                      bit_weights_s=bit_weights(codes, delays))


def divider_part(corner, folder, level):
    """Delay after a cycle of each ratio, as the div bench measures it, at the tank's level, the shortest time out
    stays high in input periods, the run's waveforms (times, out, outb, rising edges of out) and (times, waves,
    start) of the divider stages for the noise estimate, which reads them at the first output edge after start.

    The run has no run-in cycle: the first cycle after release is already the first ratio's, so the run is one
    cycle shorter than the div bench's."""
    moved = corner_in(corner, folder)
    phase = div.Phase(div.FREQUENCY)
    ratios = list(DIVIDER_RATIOS)
    rising, falling, changes, _ = div.simulate(moved, "model_div", phase, ratios, div.RATIO_DELAY, div.COUNT_STEP,
                                               level, list(DIVIDER_STAGES), DIVIDER_RELEASE, False, DIVIDER_TAIL)
    if len(rising) < 2:
        raise ngspice.BenchError("the divider output never switched")
    _, wrong = div.count(phase, ratios, changes, rising, falling)
    if wrong:
        raise ngspice.BenchError(f"the divider miscounted {len(wrong)} cycles")
    times, out, outb, stages = divider_waves(moved.folder)
    counted, _ = div.schedule(phase, ratios, div.RATIO_DELAY, DIVIDER_RELEASE, False)
    found = div.delays(phase, ratios, changes, [counted[0]] + rising)
    stages["v(ckdiv)"] = out
    high = high_periods(phase, times, outb, rising, moved.vdd)
    return divider_delays(found), high, (times, out, outb, rising), (times, stages, counted[0])


def release_schedule(count=RELEASE_COUNT, frequency=div.FREQUENCY):
    """Rising edges of ckdtc at its source, the release edges among them and the times at which restart's level
    changes, falling first."""
    period = RELEASE_CLOCK_PERIODS / frequency
    edges = [RELEASE_CLOCK_START + index * period for index in range(3 * count)]
    releases = edges[1::3]
    changes = []
    for index, release in enumerate(releases):
        changes.append(release - (1 - RELEASE_LEVEL_DELAY) * period)
        if index < count - 1:
            changes.append(release + RELEASE_WAIT)
    return edges, releases, changes


def dtc_output(source_ohm):
    """Deck lines of ckdtc as the DTC drives it from clock_source: a kit buffer into copies of the DTC's last two
    stages and their wire, with the logic's clock buffer on ckdtc and its wire as velspur_top has them."""
    return f"""rclock clock_source clock_in {source_ohm}
xclock clock_in 0 0 vdd_logic vdd_logic clock_buffered sky130_fd_sc_hd__buf_2
xgain2n gain2 clock_buffered 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain2p gain2 clock_buffered vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn ckdtc gain2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutp ckdtc gain2 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_gain2 gain2 0 1f
cw_ckdtc ckdtc 0 15f
xbuf_ckdtc ckdtc 0 0 vdd_logic vdd_logic ckdtc_logic sky130_fd_sc_hd__clkbuf_2
cw_ckdtc_logic ckdtc_logic 0 10f"""


def release_lines(vdd, edges, changes, frequency=div.FREQUENCY):
    """Deck lines that drive restart_drive from the logic's restart flop (a flop with asynchronous set, as
    synthesis maps divider_restart), clocked by ckdtc through velspur_top's clock buffer."""
    high = RELEASE_CLOCK_PERIODS / frequency / 2
    rise = RELEASE_CLOCK_RISE
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (edge + high - rise / 2, vdd),
                   (edge + high + rise / 2, 0.0)]
    clock = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    levels = [(index + 1) % 2 for index in range(len(changes) + 1)]
    return f"""vckdtc clock_source 0 pwl({clock})
{dtc_output(RELEASE_SOURCE_OHM)}
vlevel restart_level 0 pwl({div.pwl(levels, changes, vdd, RELEASE_CLOCK_RISE)})
xflop_restart ckdtc_logic restart_level vdd_logic 0 0 vdd_logic vdd_logic restart_drive sky130_fd_sc_hd__dfstp_1"""


def release_first(phase, edge, delay, ratio=RELEASE_RATIO, slack=RELEASE_SLACK):
    """The crossing index from which the model counts a release, from the first output edge after it and the
    divider's delay after the ratio."""
    index = phase.periods(edge - delay)
    whole = round(index)
    if abs(index - whole) > slack:
        raise ngspice.BenchError(f"release: an output edge falls {index - whole:+.3f} periods off the tank's "
                                 f"crossings after the divider's delay")
    return whole - model_loop.RETIME_PERIODS - ratio


def release_bounds(phase, start, first):
    """(low, high] of the arrival after the clock edge at start, for which the model counts from first."""
    return phase.time(first - 1) - start, phase.time(first) - start


def release_interval(bounds):
    """The intersection (low, high] of the releases' bounds on the arrival."""
    low, high = max(bound[0] for bound in bounds), min(bound[1] for bound in bounds)
    if not low < high:
        raise ngspice.BenchError(f"release: the releases leave no common arrival ({low * 1e12:.1f} to "
                                 f"{high * 1e12:.1f} ps)")
    return low, high


def release_part(corner, folder, level, delay):
    """Time from a ckdtc edge to the instant from which the model counts the divider's release, as the midpoint
    of the arrivals that every release allows, with the width of those and the crossing index of each release."""
    moved = corner_in(corner, folder)
    phase = div.Phase(div.FREQUENCY)
    edges, releases, changes = release_schedule()
    stop = releases[-1] + RELEASE_WAIT
    restart = release_lines(moved.vdd, edges, changes)
    text = div.deck(moved, "release", phase, [RELEASE_RATIO], [], stop, div.COUNT_STEP, level, RELEASE_SAVES,
                    restart=restart)
    ngspice.run(text, "release", moved.folder)
    times, out, _, _, clock = ngspice.table(moved.folder / "release.txt", 3 + len(RELEASE_SAVES))

    middle = moved.vdd / 2
    clocks = ngspice.crossings(times, clock, middle, True)
    if len(clocks) != len(edges):
        raise ngspice.BenchError(f"release: {len(edges)} clock edges gave {len(clocks)} crossings")
    rising = ngspice.crossings(times, out, middle, True)
    starts, firsts = clocks[1::3], []
    for number, start in enumerate(starts, 1):
        found = [edge for edge in rising if start < edge < start + RELEASE_WAIT]
        if not found:
            raise ngspice.BenchError(f"release {number}: no output edge within {RELEASE_WAIT * 1e9:g} ns")
        firsts.append(release_first(phase, found[0], delay))
    low, high = release_interval([release_bounds(phase, start, first) for start, first in zip(starts, firsts)])
    return (low + high) / 2, high - low, firsts


def high_periods(phase, times, outb, rising, vdd, release=DIVIDER_RELEASE):
    """Shortest time out stays high after its rising edges, in input periods, with out falling where outb rises,
    as the div bench takes it."""
    lows = [time for time in ngspice.crossings(times, outb, vdd / 2, True) if time > release]
    if not any(low > edge for edge in rising for low in lows):
        raise ngspice.BenchError("the divider run holds no whole output pulse")
    return finite(div.high_time(phase, rising, lows), "the divider's high time")


def corner_in(corner, folder):
    """The corner with its run folder moved, for benches that write to corner.folder."""
    import copy
    moved = copy.copy(corner)
    moved.folder = Path(folder)
    moved.folder.mkdir(parents=True, exist_ok=True)
    return moved


def divider_waves(folder, name="model_div"):
    """Times, out and outb of the divider run, as its deck wrote them, and its other stages by node name."""
    times, out, outb, _, *stages = ngspice.table(Path(folder) / f"{name}.txt", 3 + len(DIVIDER_STAGES))
    return times, out, outb, dict(zip(DIVIDER_STAGES, stages))


def pulse_window(times, out, outb, rising, before=DETECTOR_BEFORE, after=DETECTOR_AFTER):
    """(time from the edge, out, outb) over one whole output pulse around the last rising edge that has one."""
    for edge in reversed(rising):
        if times[0] <= edge - before and edge + after <= times[-1]:
            break
    else:
        raise ngspice.BenchError("no divider edge has a whole pulse around it")
    rows = [(time - edge, high, low) for time, high, low in zip(times, out, outb) if -before <= time - edge <= after]
    if len(rows) < 20:
        raise ngspice.BenchError("too few divider samples around its edge")
    return rows


def detector_deck(corner, name, window, starts, slot):
    vdd = corner.vdd
    out, outb, clock = [], [], [(0.0, 0.0)]
    for index, start in enumerate(starts):
        base = (index + 1) * slot
        out += [(base + time, high) for time, high, _ in window]
        outb += [(base + time, low) for time, _, low in window]
        clock += [(start, 0.0), (start + DETECTOR_CLOCK_RISE, vdd), (start + DETECTOR_CLOCK_HIGH, vdd),
                  (start + DETECTOR_CLOCK_HIGH + DETECTOR_CLOCK_RISE, 0.0)]
    stop = (len(starts) + 2) * slot

    def pwl(points):
        words = [f"{time:.6e} {value:.5g}" for time, value in points]
        return "\n".join("+ " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6))

    return f"""* velspur_bbpd offset, divider outputs replayed
{corner.includes()}
.include "{ngspice.standard_cell_netlist()}"
{ngspice.TRANSIENT_OPTIONS}

vdetector vdd_bbpd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* divider outputs as the divider run drove them
vout out_source 0 pwl(
{pwl(out)})
voutb outb_source 0 pwl(
{pwl(outb)})
rout out_source ckdiv {DETECTOR_SOURCE_OHM}
routb outb_source ckdivb {DETECTOR_SOURCE_OHM}
{div.output_loads("ckdiv", "ckdivb", "vdd_logic")}

* ckdtc through a kit buffer and copies of the dtc's last two stages
vclock clock_source 0 pwl(
{pwl(clock)})
{dtc_output(DETECTOR_SOURCE_OHM)}

xbbpd ckdtc ckdivb ckdiv late lateb vdd_bbpd 0 velspur_bbpd
xlate late 0 0 vdd_logic vdd_logic late_load sky130_fd_sc_hd__buf_2
xlateb lateb 0 0 vdd_logic vdd_logic lateb_load sky130_fd_sc_hd__buf_2
cw_late late 0 10f
cw_lateb lateb 0 2f

.control
set num_threads=1
tran 1p {stop:.6e} 0 {ngspice.MAX_STEP:g}
wrdata {name}.txt v(ckdtc) v(ckdiv) v(late) {" ".join(DETECTOR_STAGES)}
.endc
.end
"""


def detector_tests(corner, folder, name, window, differences, buffer_delay):
    """(time from ckdtc to ckdiv at the detector's pins, late) for each wanted difference, and the delay that
    would have placed them as wanted."""
    slot = DETECTOR_SLOT
    starts = [(index + 1) * slot - difference - buffer_delay for index, difference in enumerate(differences)]
    ngspice.run(detector_deck(corner, name, window, starts, slot), name, folder)
    times, clock, divider, late, *_ = ngspice.table(Path(folder) / f"{name}.txt", 3 + len(DETECTOR_STAGES))
    middle = corner.vdd / 2
    clocks = ngspice.crossings(times, clock, middle, True)
    edges = ngspice.crossings(times, divider, middle, True)
    if len(clocks) != len(starts) or len(edges) != len(starts):
        raise ngspice.BenchError(f"{name}: {len(starts)} slots gave {len(clocks)} clock and {len(edges)} ckdiv edges")
    found = []
    for clock_edge, divider_edge in zip(clocks, edges):
        level = ngspice.sample(times, late, clock_edge + DETECTOR_READ)
        if DETECTOR_UNDECIDED[0] * corner.vdd < level < DETECTOR_UNDECIDED[1] * corner.vdd:
            continue
        found.append((divider_edge - clock_edge, level > middle))
    misplaced = sum(divider_edge - clock_edge - difference
                    for clock_edge, divider_edge, difference in zip(clocks, edges, differences)) / len(starts)
    return found, buffer_delay - misplaced


def flip(tests):
    """The bracket (early, late) of time differences about the decision's flip, or None while a side is unseen.

    The detector decides late when ckdiv comes after ckdtc by more than its offset."""
    early = [difference for difference, late in tests if not late]
    late = [difference for difference, late in tests if late]
    if not early or not late:
        return None
    low, high = max(early), min(late)
    if low - high > DETECTOR_INTERLEAVE:
        raise ngspice.BenchError(f"the detector's decisions interleave over {(low - high) * 1e12:.2f} ps")
    return min(low, high), max(low, high)


def detector_part(corner, folder, divider_run):
    """Detector offset from a short search with the divider run's own outputs replayed on d and db, and
    (times, waves, start) of the first run's data path stages for the noise estimate."""
    folder = Path(folder)
    times, out, outb, rising = divider_run
    window = pulse_window(times, out, outb, rising)
    span, centre, delay = DETECTOR_SPAN, 0.0, DETECTOR_BUFFER_GUESS
    tests = []
    for run, points in enumerate(DETECTOR_POINTS):
        if points == 1:
            differences = [DETECTOR_QUIET]
        else:
            differences = [centre + span * (index / (points - 1) - 0.5) for index in range(points)]
        found, delay = detector_tests(corner, folder, f"bbpd{run}", window, differences, delay)
        if points == 1:
            times, _, divider, _, *stages = ngspice.table(folder / f"bbpd{run}.txt", 3 + len(DETECTOR_STAGES))
            data_path = (times, {"v(ckdiv)": divider, **dict(zip(DETECTOR_STAGES, stages))}, 0.0)
            continue
        tests += found
        bracket = flip(tests)
        if bracket is None:
            if tests and all(late == tests[0][1] for _, late in tests):
                centre += span if not tests[0][1] else -span
            continue
        if bracket[1] - bracket[0] <= DETECTOR_RESOLUTION:
            return sum(bracket) / 2, data_path
        centre = sum(bracket) / 2
        span = max(3 * (bracket[1] - bracket[0]), 2 * DETECTOR_RESOLUTION)
    if flip(tests) is None:
        raise ngspice.BenchError(f"the detector did not flip in {len(DETECTOR_POINTS)} runs")
    raise ngspice.BenchError(f"the offset search did not close to {DETECTOR_RESOLUTION * 1e12:g} ps "
                             f"in {len(DETECTOR_POINTS)} runs")


def noise_part(corner, folder, codes, cpu=None, kicks=noise.KICKS, stage_runs=None):
    figures, spectra = noise.measure(corner, folder, codes, cpu, kicks, stage_runs)
    return noise_parameters(figures, spectra), figures


# bench

def timer(cpu):
    """A function that runs another and adds its CPU seconds to cpu under a name."""
    def timed(name, function, *arguments):
        start = ngspice.cpu_seconds()
        result = function(*arguments)
        cpu[name] = ngspice.cpu_seconds() - start
        return result
    return timed


def nominal_folder(corner):
    """The run folder of the sample's nominal corner: the sibling named by the corner, which signoff gives a sample
    as it gives its nominal run (the sample's own folder adds _sample_N)."""
    folder = Path(corner.folder)
    nominal = folder.parent / corner.name
    if not corner.name or nominal == folder:
        raise ngspice.BenchError(f"the run in {folder} is its corner's nominal run, not a sample of it")
    return nominal


def nominal_parameters(corner, poll_s=NOMINAL_POLL_S):
    """The nominal run's parameter set, once that run has written it; a failed nominal run fails the sample."""
    folder = nominal_folder(corner)
    path, failed = folder / NOMINAL_PARAMETERS, folder / NOMINAL_FAILED
    if not path.is_file():
        print(f"model: waiting for the nominal run's parameters in {path}", file=sys.stderr, flush=True)
    while not path.is_file():
        if failed.is_file():
            raise ngspice.BenchError(f"the nominal run failed: {failed.read_text().strip()}")
        time.sleep(poll_s)
    try:
        return params.Parameters.load(path)
    except params.ParameterError as error:
        raise ngspice.BenchError(f"the nominal run's parameters: {error}") from None


def nominal_divider_run(corner, release=DIVIDER_RELEASE):
    """(times, out, outb, rising edges of out) of the nominal run's divider run, as divider_part gives them."""
    times, out, outb, _ = divider_waves(nominal_folder(corner) / NOMINAL_DIVIDER)
    middle = corner.vdd / 2
    rising = [edge for edge in ngspice.crossings(times, out, middle, True) if edge > release]
    if len(rising) < 2:
        raise ngspice.BenchError("the nominal run's divider output never switched")
    return times, out, outb, rising


def measure_sample(corner, folder):
    """A mismatch sample's parameters: its own DTC transfer and detector offset, every other input the nominal
    run's, and the CPU seconds of each part."""
    cpu = {}
    timed = timer(cpu)
    delay = timed("dtc", dtc_part, corner, folder / "dtc")
    parameters = nominal_parameters(corner)
    offset, _ = timed("detector", detector_part, corner, folder / "detector", nominal_divider_run(corner))
    parameters.corner, parameters.dtc, parameters.detector_offset_s = corner.name, delay, offset
    if parameters.divider_release_s is None:
        raise ngspice.BenchError("the nominal run's parameters give no divider release")
    try:
        parameters.check()
    except params.ParameterError as error:
        raise ngspice.BenchError(f"the sample's parameters do not make a model: {error}") from None
    return parameters, {}, cpu


def measure(corner, folder, sample=False):
    """Every block measurement at the corner, as model parameters, and the CPU seconds of each part; a mismatch
    sample measures its DTC and detector alone (measure_sample). Corners read the DCO at SAMPLE_COARSE and the
    lock band alone."""
    if sample:
        return measure_sample(corner, folder)
    cpu = {}
    timed = timer(cpu)

    oscillator = timed("dco", dco_part, corner, folder / "dco", True, SAMPLE_COARSE, range(dco.COARSE_TOP + 1))
    band = (*oscillator.carry_band, dco.FINE_MID)
    # the divider's input level is read in the fine run at the lock band before the divider's release, within
    # 1.1 % of a run of its own at mid code
    found = timed("fine", fine.measure, corner, folder / "fine", *band, fine.LAG_OFFSETS, True)
    oscillator.fine_lag_s, level = found["lag_s"], found["level"]
    delay = timed("dtc", dtc_part, corner, folder / "dtc")
    divider, high, divider_run, divider_stages = timed("divider", divider_part, corner, folder / "divider", level)
    release, span, firsts = timed("release", release_part, corner, folder / "release", level,
                                  divider[RELEASE_RATIO])
    offset, detector_stages = timed("detector", detector_part, corner, folder / "detector", divider_run)
    lock = (*oscillator.carry_band, dco.FINE_MID)
    noise_cpu = {}
    sources, noise_figures = timed("noise", noise_part, corner, folder / "noise", lock, noise_cpu, noise.KICKS,
                                   (divider_stages, detector_stages))
    cpu.update(noise_cpu)

    # The output buffer's cross-coupled stages have no stable static crossing, so .noise cannot give their noise.
    # The buffer is left out: the loop never sees it, and its white jitter reaches the band only as
    # (2 x 20 MHz / 3.1 GHz)^0.5 of its rms, 0.06 ps for 0.5 ps an edge.
    if noise_figures.get("outbuf_stages_off_crossing", 0):
        sources.output = params.Source()
    parameters = params.Parameters(corner=corner.name, temperature_c=corner.temp, dco=oscillator, dtc=delay,
                                   divider_delay_s=divider, detector_offset_s=offset, divider_high_periods=high,
                                   noise=sources, reference_hz=REFERENCE_HZ, divider_release_s=release)
    try:
        parameters.check()
    except params.ParameterError as error:
        raise ngspice.BenchError(f"the measured parameters do not make a model: {error}") from None
    noise_figures["divider_release_span_ps"] = span * 1e12
    noise_figures.update({f"divider_release_first_{number}": first for number, first in enumerate(firsts, 1)})
    return parameters, noise_figures, cpu


def run_model(parameters, sample=False, **options):
    """The model's figures, its sweeps and the CPU seconds of each part; the spur sweeps alone at a sample."""
    try:
        if sample:
            start = ngspice.cpu_seconds()
            values, sweeps = model_figures.spur_figures(parameters, **options)
            return values, sweeps, {"sweep": ngspice.cpu_seconds() - start}
        return model_figures.figures(parameters, **options)
    except (params.ParameterError, model_spur.SpurError, model_loop.LoopError, ValueError) as error:
        raise ngspice.BenchError(f"the model failed: {error}") from None


def figures(argv=None):
    options = argparse.ArgumentParser(description="velspur model at one corner")
    options.add_argument("--parameters", help="run the model on a saved parameter set instead of measuring")
    options = options.parse_args(sys.argv[1:] if argv is None else argv)
    corner = ngspice.Corner()
    sample = sample_run(corner)
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)

    if options.parameters:
        try:
            parameters = params.Parameters.load(options.parameters)
        except params.ParameterError as error:
            raise ngspice.BenchError(str(error)) from None
        noise_figures, cpu = {}, {}
    else:
        try:
            parameters, noise_figures, cpu = measure(corner, folder, sample)
        except BaseException as error:
            # the corner's mismatch samples wait for its parameters, so a failure is written for them to read
            (folder / "failed.txt").write_text(f"{type(error).__name__}: {error}\n")
            raise
        # written under another name and then renamed, so that a waiting sample never reads half a file
        parameters.save(folder / "parameters.json.part")
        (folder / "parameters.json.part").replace(folder / "parameters.json")

    start = ngspice.cpu_seconds()
    values, sweeps, parts = run_model(parameters, sample)
    cpu["model"] = ngspice.cpu_seconds() - start
    cpu.update({f"model_{name}": value for name, value in parts.items()})

    # run record beside the parameters, not a figure
    lines = [f"fine_lag_s {parameters.dco.fine_lag_s:.6g} from the fine bench",
             f"divider_high_periods {parameters.divider_high_periods:.6g} from the divider run"
             + (" (the nominal run's)" if sample else ""),
             "detector_offset from the bench's own search on the divider run's outputs"
             + (" (the nominal run's divider run)" if sample else "")]
    if parameters.divider_release_s is not None:
        lines += [f"divider_release_s {parameters.divider_release_s:.6g} from the release run"
                  + (" (the nominal run's)" if sample else "")]
    if sample:
        lines += [f"mismatch sample: the DTC's transfer and the detector's offset measured here, every other input "
                  f"from the nominal run in {nominal_folder(corner)}; spur figures only"]
    else:
        lines += [f"DCO at coarse codes {', '.join(str(code) for code in SAMPLE_COARSE)} and the lock band"]
    lines += [f"{key} {value:.6g}" for key, value in noise_figures.items()]
    lines += [f"cpu_{name}_s {value:.1f}" for name, value in cpu.items()]
    for name, points in sweeps.items():
        lines += [f"sweep_{name} {point.word:.6f} {point.tone.offset_hz / 1e6:.4f} MHz {point.tone.level_dbc:.2f} dBc "
                  f"band {point.band_hz / 1e6:.2f} MHz {'locked' if point.locked else 'no lock'} "
                  f"start_cycle {point.start_cycle} first_lock {point.lock_cycle} losses {point.losses} "
                  f"held {100 * point.held:.1f}% of {point.observed_cycles} gain_error {100 * point.gain_error:+.3f}%"
                  for point in points]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")

    result = printed(values, sample)
    if noise_figures.get("outbuf_stages_off_crossing", 0):
        result.pop("rj_output_ps", None)
        lines = [f"output buffer left out of rj: {noise_figures['outbuf_stages_off_crossing']:.0f} of its stages "
                 "rest off their crossing at every gate current"]
        with open(folder / "record.txt", "a") as record:
            record.write(lines[0] + "\n")
        print(f"model: {lines[0]}", file=sys.stderr)
    for key in FLOOR_KEYS:
        if not sample and key not in result:
            print(f"model: no tone above the finder's floor from the ideal table, so {key} is not printed",
                  file=sys.stderr)
    result["fine_lag_ps"] = parameters.dco.fine_lag_s * 1e12
    result["divider_high_periods"] = parameters.divider_high_periods
    if parameters.divider_release_s is not None:
        result["divider_release_ps"] = parameters.divider_release_s * 1e12
    if "divider_release_span_ps" in noise_figures:
        result["divider_release_span_ps"] = noise_figures["divider_release_span_ps"]
    result.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    result["cpu_s"] = ngspice.cpu_seconds()
    return result


if __name__ == "__main__":
    ngspice.main(figures)
