"""The model's response to a phase step beside a transistor run's, from the presets of that run."""

import fractions
import math

import numpy

from . import loop, params

# the fine pins follow the logic's edge through the co-simulation, a bridge and a kit buffer, as the settling
# run's phase model assumes; the fine bench's lag replaces it
FINE_LAG_S = 500e-12

# The detector bench finds the detector's flip with the divider's own outputs near zero at every corner
# (+0.15, -0.25 and -0.26 ps at tt, ss and ff, resolution 0.21 ps), and the loop bench searches no offset of its
# own, so the model takes zero.
DETECTOR_OFFSET_S = 0.0

# the model runs at the corner's own temperature, so the DCO's drift never enters
SLOPE_HZ_PER_C = 0.0

# the reference the bench drives, at which the loop bench writes its gears
REFERENCE_HZ = 100e6

LIMIT_PCT = 20.0
MINIMUM_CYCLES = 12

# the model takes the fine bench's line this many codes each side of the preset
FINE_SPAN = 40

# The start-up probes read the reference path's delay and the DCO's frequency once a cycle, and those readings
# scatter by about 0.04 ps and 2 kHz from where the integration places its steps (a repeated DTC code scatters
# the same way). The start-ups settle over several cycles (the reference buffer's 1.8 pF coupling capacitor
# charges through its 40 kohm replica bias, 72 ns), so a quadratic through the readings stands for each.
DRIFT_DEGREE = 2

# fine code changes smaller than this move the DCO too little for a step time
LAG_CODES = 8

# the bus lines of one fine code change switch within this time of each other
BUS_SKEW_S = 50e-12

# DCO edges for the lines on each side of a fine step: the last 3 ns before it, and 3 to 6 ns after, once the
# tank has settled
BEFORE_STEP_S = (-3.5e-9, -0.3e-9)
AFTER_STEP_S = (3e-9, 6e-9)


class AgreementError(Exception):
    pass


def parameters(corner, temperature_c, bands, dco_hz, fine_gain_hz, medium_step_hz, dtc_codes, dtc_delays_s,
               divider_delay_s, divider_high_periods, detector_offset_s=DETECTOR_OFFSET_S, fine_lag_s=FINE_LAG_S,
               reference_hz=REFERENCE_HZ):
    """A parameter set that holds the preset band as measured: dco_hz at the preset codes, fine_gain_hz a fine
    LSB and medium_step_hz a medium LSB, the DTC's measured delays behind the preset table, and the divider's
    delay and high time in DCO periods."""
    coarse, medium, fine = bands
    for name, value in (("DCO frequency", dco_hz), ("fine gain", fine_gain_hz), ("medium step", medium_step_hz),
                        ("divider delay", divider_delay_s), ("divider high time", divider_high_periods),
                        ("fine lag", fine_lag_s), ("reference", reference_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise AgreementError(f"{name} is not a number: {value!r}")
    if not (dco_hz > 0 and fine_gain_hz > 0 and medium_step_hz > 0 and reference_hz > 0):
        raise AgreementError("the DCO's frequency, fine gain, medium step and the reference must be positive")
    other = medium + 1 if medium < params.MEDIUM_TOP else medium - 1
    points = [[coarse, medium, fine, dco_hz], [coarse, other, fine, dco_hz + (other - medium) * medium_step_hz]]
    dco = params.Dco(points=points,
                     carries=[[(1 << bit) - 1, 1 << bit, fine_gain_hz] for bit in range(params.FINE_BITS)],
                     carry_band=[coarse, medium], slope_hz_per_c=SLOPE_HZ_PER_C, fine_lag_s=fine_lag_s)
    try:
        dtc = params.Dtc(codes=[int(code) for code in dtc_codes], delays_s=[float(delay) for delay in dtc_delays_s])
    except (TypeError, ValueError) as error:
        raise AgreementError(f"garbled DTC curve ({error})") from None
    result = params.Parameters(corner=corner, temperature_c=temperature_c, dco=dco, dtc=dtc,
                               divider_delay_s={ratio: divider_delay_s for ratio in params.RATIOS},
                               detector_offset_s=detector_offset_s, divider_high_periods=divider_high_periods,
                               reference_hz=reference_hz)
    try:
        result.check()
    except params.ParameterError as error:
        raise AgreementError(str(error)) from None
    return result


def measured(errors_s, cycles=MINIMUM_CYCLES):
    """A transistor trajectory as an array, refused when short, garbled or without a response."""
    try:
        values = numpy.asarray(errors_s, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError("the trajectory holds something other than numbers") from None
    if values.ndim != 1 or len(values) < cycles:
        raise AgreementError(f"the trajectory holds {values.size} cycles, fewer than {cycles}")
    if not numpy.all(numpy.isfinite(values)):
        raise AgreementError("the trajectory holds a value that is not finite")
    if not numpy.any(values != 0):
        raise AgreementError("the trajectory is zero throughout")
    return values


def error_pct(model_s, transistor_s):
    """rms of model less transistor over the rms of the transistor run, in percent, over every compared cycle."""
    transistor_s = measured(transistor_s)
    model_s = numpy.asarray(model_s, dtype=float)
    if model_s.shape != transistor_s.shape:
        raise AgreementError(f"the model gives {model_s.size} cycles against {transistor_s.size}")
    if not numpy.all(numpy.isfinite(model_s)):
        raise AgreementError("the model lost the divider edge in a compared cycle")
    difference = numpy.sqrt(numpy.mean((model_s - transistor_s) ** 2))
    return 100 * difference / numpy.sqrt(numpy.mean(transistor_s ** 2))


def decision_margin(errors_s):
    """The smallest |error| on which the trajectory takes a decision (every compared cycle but the last): an input
    error that moves the trajectory by that much there turns a decision and the path after it."""
    errors = numbers(errors_s, "trajectory's errors")
    if errors.size < 2:
        raise AgreementError("a trajectory of fewer than two cycles takes no decision")
    return float(numpy.min(numpy.abs(errors[:-1])))


def numbers(values, what):
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"the {what} hold something other than numbers") from None
    if values.ndim != 1 or not numpy.all(numpy.isfinite(values)):
        raise AgreementError(f"the {what} are not a list of finite numbers")
    return values


def reference_rate(dtc_edges_s, word):
    """The reference as the DTC's output sees it: ckdtc edges per second over whole patterns of the word's
    fraction, so that the DTC codes at both ends of the span are the same."""
    edges = numbers(dtc_edges_s, "ckdtc edges")
    pattern = fractions.Fraction(word).limit_denominator(1 << 16).denominator
    whole = (len(edges) - 1) // pattern * pattern
    if whole == 0:
        raise AgreementError(f"{len(edges)} ckdtc edges hold no whole pattern of {pattern} cycles")
    span = edges[whole] - edges[0]
    if not span > 0:
        raise AgreementError("the ckdtc edges do not rise in time")
    return whole / span


def fine_changes(times_s, codes):
    """(time, code before, code after) for each change of a sampled fine code; the codes that the bus passes
    through while its lines switch are merged into one change."""
    times = numbers(times_s, "sample times")
    codes = numbers(codes, "fine codes")
    if len(times) != len(codes) or len(times) < 2:
        raise AgreementError("the fine codes need one sample time each, two or more")
    found = []
    for index in numpy.flatnonzero(numpy.diff(codes)) + 1:
        time, before, after = times[index], int(codes[index - 1]), int(codes[index])
        if found and time - found[-1][0] <= BUS_SKEW_S:
            found[-1] = (found[-1][0], found[-1][1], after)
        else:
            found.append((time, before, after))
    return [change for change in found if change[1] != change[2]]


def step_time(dco_edges_s, change_s, before_s=BEFORE_STEP_S, after_s=AFTER_STEP_S):
    """When a step in the DCO's frequency would give the phase that the tank reaches: lines through the DCO's
    edges before the fine code change and after the tank has settled, and the instant at which they meet."""
    edges = numbers(dco_edges_s, "DCO edges")
    before = edges[(edges > change_s + before_s[0]) & (edges < change_s + before_s[1])]
    after = edges[(edges > change_s + after_s[0]) & (edges < change_s + after_s[1])]
    if len(before) < 4 or len(after) < 4:
        raise AgreementError(f"too few DCO edges around the fine change at {change_s * 1e9:.3f} ns")
    slope, origin = numpy.polyfit(numpy.arange(len(before)), before, 1)
    counts = numpy.round((after - before[0]) / slope)
    slope_after, origin_after = numpy.polyfit(counts, after, 1)
    if abs(slope_after - slope) < 1e-6 * slope:
        raise AgreementError(f"the DCO's period did not change at the fine change at {change_s * 1e9:.3f} ns")
    count = (origin_after - origin) / (slope - slope_after)
    return origin + count * slope


def fine_steps(dco_edges_s, changes, first_dtc_edge_s, end_s=math.inf, minimum_codes=LAG_CODES):
    """Step times, less the first compared ckdtc edge, of every fine change of minimum_codes or more after that
    edge whose settling ends before the next change and before end_s."""
    steps = []
    for index, (time, before, after) in enumerate(changes):
        following = changes[index + 1][0] if index + 1 < len(changes) else end_s
        if (time > first_dtc_edge_s and abs(after - before) >= minimum_codes
                and time + AFTER_STEP_S[1] <= following):
            steps.append(step_time(dco_edges_s, time) - first_dtc_edge_s)
    if not steps:
        raise AgreementError(f"no fine change of {minimum_codes} codes or more settles in the run")
    return steps


def code_frequencies(dco_edges_s, changes, first_dtc_edge_s, end_s):
    """The DCO's frequency at each fine code that the run holds after the first compared ckdtc edge, over its
    edges from the tank's settling after the change to the next change, as {code: Hz}."""
    edges = numbers(dco_edges_s, "DCO edges")
    found = {}
    for index, (time, _, code) in enumerate(changes):
        following = changes[index + 1][0] if index + 1 < len(changes) else end_s
        inside = edges[(edges > time + AFTER_STEP_S[0]) & (edges < following)]
        if time > first_dtc_edge_s and len(inside) >= 10:
            found.setdefault(code, []).append((len(inside) - 1, inside[-1] - inside[0]))
    if not found:
        raise AgreementError("no fine code settles in the run")
    return {code: sum(count for count, _ in spans) / sum(span for _, span in spans) for code, spans in found.items()}


def fine_lag(steps_s, first_delay_s, period_s):
    """The model's fine lag, from the reference edge that issues each change to the DCO's step, for step times
    measured from the first compared ckdtc edge; that edge is the model's DTC delay after its reference edge."""
    steps = numbers(steps_s, "fine step times")
    if not len(steps):
        raise AgreementError("no fine step time")
    since = steps + first_delay_s
    lags = since - numpy.floor(since / period_s) * period_s
    return float(numpy.mean(lags))


def response(parameter_set, word, start_error_s, cycles, bands, table, fine_gain_hz, fine_hz=None):
    """The model's t(ckdiv) - t(ckdtc) from the presets, and the gears that the loop bench writes for fine_gain_hz;
    fine_hz may give the DCO's measured frequency at fine codes of the preset band."""
    measured_fine = None if fine_hz is None else (bands[0], bands[1], dict(fine_hz))
    try:
        gear = loop.gears(fine_gain_hz, word * REFERENCE_HZ, REFERENCE_HZ)
        return loop.trajectory(parameter_set, word, start_error_s, cycles, preset_table=list(table),
                               bands=tuple(bands), gear=gear, measured_fine=measured_fine)
    except (loop.LoopError, params.ParameterError) as error:
        raise AgreementError(str(error)) from None


def compare(parameter_set, word, transistor_s, bands, table, fine_gain_hz, fine_hz=None):
    """model_error_pct and the model's trajectory, started from the transistor run's first compared error."""
    transistor_s = measured(transistor_s)
    model_s = response(parameter_set, word, transistor_s[0], len(transistor_s), bands, table, fine_gain_hz, fine_hz)
    return error_pct(model_s, transistor_s), model_s


def fine_table(frequencies, preset, span=FINE_SPAN, degree=1):
    """{code: Hz} for every code within span of the preset, from a polynomial in the code fitted to the fine
    bench's {code: Hz}, whose nearest code lies within twice span of the preset; a line by default, because the
    fine units are identical."""
    try:
        codes = sorted(int(code) for code in frequencies)
        values = numpy.array([float(frequencies[code]) for code in codes])
    except (TypeError, ValueError, KeyError):
        raise AgreementError(f"garbled fine bench frequencies {frequencies!r}") from None
    if len(codes) < degree + 2 or len(set(codes)) != len(codes):
        raise AgreementError(f"{len(codes)} fine codes cannot fit a polynomial of degree {degree} with a residual")
    if not (numpy.all(numpy.isfinite(values)) and numpy.all(values > 0)):
        raise AgreementError("a fine bench frequency is not a positive number")
    inside = all(0 <= code <= params.FINE_TOP for code in codes)
    if not inside or not codes[0] - 2 * span <= preset <= codes[-1] + 2 * span:
        raise AgreementError(f"the fine bench's codes {codes} leave the bank or end over {2 * span} codes from the "
                             f"preset {preset}")
    coefficients = numpy.polyfit(numpy.array(codes, dtype=float) - preset, values, degree)
    return {code: float(numpy.polyval(coefficients, code - preset))
            for code in range(max(0, preset - span), min(params.FINE_TOP, preset + span) + 1)}


def drift(values, cycles, what, degree=DRIFT_DEGREE):
    """A per-cycle start-up drift over the compared cycles, against its value at the first, from a polynomial
    through every probe reading; zero when none is given."""
    if values is None:
        return numpy.zeros(cycles)
    values = numbers(values, what)
    if len(values) < cycles:
        raise AgreementError(f"the {what} cover {len(values)} cycles, fewer than the {cycles} compared")
    if len(values) < degree + 2:
        raise AgreementError(f"{len(values)} {what} cannot fit a polynomial of degree {degree} with a residual")
    index = numpy.arange(len(values), dtype=float)
    smooth = numpy.polyval(numpy.polyfit(index, values - values[0], degree), index)
    return smooth[:cycles] - smooth[0]


def started(model, reference_s, dco_hz):
    """The model with the deck's start-up drifts fed in through its own per-cycle disturbances: the reference
    path's as a time offset of each reference edge, the DCO's as a frequency offset, from its next cycle on."""
    plain = model.analog.noise
    first = model.cycle

    def noise(count):
        drawn = plain(count)
        start = model.cycle - first
        drawn["reference"] = drawn["reference"] + reference_s[start:start + count]
        drawn["dco"] = drawn["dco"] + dco_hz[start:start + count]
        return drawn

    model.analog.noise = noise
    return model


def compare_blocks(corner, temperature_c, bands, fine_hz, fine_gain_hz, medium_step_hz, dtc_codes, dtc_delays_s,
                   divider_delay_s, divider_high_periods, word, transistor_s, table, fine_lag_s, reference_s=None,
                   dco_hz=None, detector_offset_s=DETECTOR_OFFSET_S):
    """model_error_pct and the model's trajectory from block benches alone.

    fine_hz is the fine bench's frequency at fine codes about the preset, fine_lag_s its lag from the reference
    edge; reference_s and dco_hz give, for each compared cycle, the reference path's delay and the DCO's
    frequency against their values at the first compared cycle, from the start-up probes. fine_gain_hz sets
    the gears, as the loop bench wrote them."""
    transistor_s = measured(transistor_s)
    cycles = len(transistor_s)
    reference_s = drift(reference_s, cycles, "reference path drifts")
    dco_hz = drift(dco_hz, cycles, "DCO drifts")
    table_hz = fine_table(fine_hz, bands[2])
    parameter_set = parameters(corner, temperature_c, bands, table_hz[bands[2]], fine_gain_hz, medium_step_hz,
                               dtc_codes, dtc_delays_s, divider_delay_s, divider_high_periods,
                               detector_offset_s=detector_offset_s, fine_lag_s=fine_lag_s)
    try:
        gear = loop.gears(fine_gain_hz, word * REFERENCE_HZ, REFERENCE_HZ)
        model = loop.Loop(parameter_set, word, start_error_s=transistor_s[0],
                          preset_table=list(table), bands=tuple(bands), gear=gear,
                          measured_fine=(bands[0], bands[1], table_hz))
        model_s = started(model, reference_s, dco_hz).step(cycles).error_s
    except (loop.LoopError, params.ParameterError) as error:
        raise AgreementError(str(error)) from None
    return error_pct(model_s, transistor_s), model_s


RECORD_KEYS = ("corner", "temperature_c", "word", "coarse", "medium", "fine", "fine_gain_hz", "medium_step_hz", "table",
               "dtc_codes", "dtc_delays_ps", "divider_delay_s", "divider_high_periods", "transistor_dco_hz",
               "transistor_errors_ps")


def load(path, supplied=None):
    """The fields of a loop bench record (key, then value), with lines that start with # left out.

    supplied may give {key: value} for fields that a record made before the bench wrote them lacks; a field that
    the record holds as well is refused."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise AgreementError(f"{path}: {error.strerror}") from None
    fields = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, value = line.partition(" ")
        fields[key] = value.strip()
    for key, value in (supplied or {}).items():
        if key in fields:
            raise AgreementError(f"{path}: holds {key} already")
        fields[key] = str(value)
    missing = [key for key in RECORD_KEYS if not fields.get(key)]
    if missing:
        raise AgreementError(f"{path}: no {', '.join(missing)}")
    return fields


MEASURED_KEYS = ("transistor_fine_steps_ps", "transistor_ckdtc_hz", "transistor_fine_hz")


def first_code(parameter_set, word, bands, table, fine_gain_hz):
    """The DTC code of the model's first compared cycle."""
    try:
        gear = loop.gears(fine_gain_hz, word * REFERENCE_HZ, REFERENCE_HZ)
        model = loop.Loop(parameter_set, word, preset_table=list(table), bands=tuple(bands), gear=gear)
        return int(model.step(1).code[0])
    except (loop.LoopError, params.ParameterError) as error:
        raise AgreementError(str(error)) from None


def compare_run(corner, temperature_c, bands, dco_hz, fine_gain_hz, medium_step_hz, dtc_codes, dtc_delays_s,
                divider_delay_s, divider_high_periods, word, transistor_s, table, fine_steps_s=None, ckdtc_hz=None,
                fine_hz=None):
    """model_error_pct and the model's trajectory for a transistor run. Given the run's fine step times, ckdtc
    rate and DCO frequency at the fine codes it held, the model takes that fine lag, reference and fine table;
    without them it keeps the defaults."""
    common = (corner, temperature_c, bands, dco_hz, fine_gain_hz, medium_step_hz, dtc_codes, dtc_delays_s,
              divider_delay_s, divider_high_periods)
    given = [value is not None for value in (fine_steps_s, ckdtc_hz, fine_hz)]
    if not any(given):
        return compare(parameters(*common), word, transistor_s, bands, table, fine_gain_hz)
    if not all(given):
        raise AgreementError("the fine step times, the ckdtc rate and the fine codes' frequencies are given together "
                             "or not at all")
    if not (isinstance(ckdtc_hz, (int, float)) and math.isfinite(ckdtc_hz) and ckdtc_hz > 0):
        raise AgreementError(f"a ckdtc rate of {ckdtc_hz!r} Hz")
    if not fine_hz or not all(isinstance(code, int) and 0 <= code <= params.FINE_TOP and math.isfinite(hz) and hz > 0
                              for code, hz in fine_hz.items()):
        raise AgreementError(f"garbled fine code frequencies {fine_hz!r}")
    nominal = parameters(*common, reference_hz=ckdtc_hz)
    first_delay = params.Delay(nominal.dtc)(first_code(nominal, word, bands, table, fine_gain_hz))
    lag = fine_lag(fine_steps_s, first_delay, 1 / ckdtc_hz)
    return compare(parameters(*common, fine_lag_s=lag, reference_hz=ckdtc_hz), word, transistor_s, bands, table,
                   fine_gain_hz, fine_hz)


def pairs(text):
    """{code: Hz} from code:Hz pairs."""
    found = {}
    for pair in text.split():
        code, colon, hz = pair.partition(":")
        if not colon:
            raise AgreementError(f"not a code:Hz pair: {pair!r}")
        try:
            found[int(code)] = float(hz)
        except ValueError:
            raise AgreementError(f"not a code:Hz pair: {pair!r}") from None
    return found


BLOCK_KEYS = ("fine_bench_hz", "fine_bench_lag_ps", "reference_drift_ps", "dco_drift_hz")


def record_common(fields):
    try:
        bands = tuple(int(fields[key]) for key in ("coarse", "medium", "fine"))
        table = [int(entry) for entry in fields["table"].split()]
        delays = [float(delay) * 1e-12 for delay in fields["dtc_delays_ps"].split()]
        errors = [float(error) * 1e-12 for error in fields["transistor_errors_ps"].split()]
        return (bands, table, delays, errors, float(fields["temperature_c"]), float(fields["fine_gain_hz"]),
                float(fields["medium_step_hz"]), float(fields["divider_delay_s"]),
                float(fields["divider_high_periods"]), float(fields["word"]))
    except (KeyError, ValueError) as error:
        raise AgreementError(f"garbled record ({error})") from None


def from_record(fields):
    """model_error_pct and the model's trajectory for the transistor run of a loop bench record, from the block
    benches' figures that the record holds."""
    missing = [key for key in BLOCK_KEYS if not fields.get(key)]
    if missing:
        raise AgreementError(f"the record holds no {', '.join(missing)}")
    bands, table, delays, errors, temperature, gain, medium_step, divider, high, word = record_common(fields)
    try:
        fine_hz = pairs(fields["fine_bench_hz"])
        lag = float(fields["fine_bench_lag_ps"]) * 1e-12
        reference = [float(value) * 1e-12 for value in fields["reference_drift_ps"].split()]
        dco = [float(value) for value in fields["dco_drift_hz"].split()]
        offset = float(fields.get("detector_offset_ps", "0")) * 1e-12
    except ValueError as error:
        raise AgreementError(f"garbled record ({error})") from None
    return compare_blocks(fields["corner"], temperature, bands, fine_hz, gain, medium_step, fields["dtc_codes"].split(),
                          delays, divider, high, word, errors, table, lag, reference, dco, offset)


def fitted_from_record(fields):
    """The diagnostic model_error_fitted_pct and its trajectory: the model with the fine lag, ckdtc rate and fine
    code frequencies read on the record's own transistor run, which makes the comparison circular."""
    missing = [key for key in MEASURED_KEYS if not fields.get(key)]
    if missing:
        raise AgreementError(f"the record holds no {', '.join(missing)}")
    bands, table, delays, errors, temperature, gain, medium_step, divider, high, word = record_common(fields)
    try:
        steps = [float(step) * 1e-12 for step in fields["transistor_fine_steps_ps"].split()]
        reference = float(fields["transistor_ckdtc_hz"])
        fine_hz = pairs(fields["transistor_fine_hz"])
        dco_hz = float(fields["transistor_dco_hz"])
    except ValueError as error:
        raise AgreementError(f"garbled record ({error})") from None
    return compare_run(fields["corner"], temperature, bands, dco_hz, gain, medium_step, fields["dtc_codes"].split(),
                       delays, divider, high, word, errors, table, steps, reference, fine_hz)


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m velspur.agreement",
                                     description="model_error_pct of a loop bench record")
    parser.add_argument("record")
    parser.add_argument("--divider-high-periods", type=float,
                        help="the divider's high time in DCO periods, for a record made before the bench wrote it")
    options = parser.parse_args(argv)
    supplied = None if options.divider_high_periods is None else {"divider_high_periods": options.divider_high_periods}
    try:
        fields = load(options.record, supplied)
        pct, _ = from_record(fields)
        fitted = fitted_from_record(fields)[0] if all(fields.get(key) for key in MEASURED_KEYS) else None
    except AgreementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {pct:.6g}")
    if fitted is not None:
        print(f"model_error_fitted_pct = {fitted:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
