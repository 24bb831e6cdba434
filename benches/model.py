"""Model bench: the block measurements that the loop model needs at one corner, then the model's figures."""

import argparse
import math
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent / "model"))
import dco  # noqa: E402
import div  # noqa: E402
import dtc  # noqa: E402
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

# each ratio ends at least one cycle, and the first cycle after release is left out
DIVIDER_RATIOS = (31, 30, 32)

SOURCES = {"reference": "refbuf", "dtc": "dtc", "detector": "detector", "divider": "divider", "output": "outbuf"}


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


def noise_parameters(figures, offset_hz=noise.OFFSET_HZ):
    """The model's noise inputs from the noise figures (seconds, Hz and dBc/Hz as the noise bench gives them)."""
    sources = {}
    for source, name in SOURCES.items():
        rms = finite(figures.get(f"{name}_jitter_s"), f"{name}_jitter_s")
        corner = finite(figures.get(f"{name}_flicker_hz"), f"{name}_flicker_hz")
        if rms < 0 or corner < 0:
            raise ngspice.BenchError(f"the {name} noise figures must not be negative")
        sources[source] = params.Source(rms_s=rms, corner_hz=corner)
    level = finite(figures.get("dco_l1mhz_dbc"), "dco_l1mhz_dbc")
    if level >= 0:
        raise ngspice.BenchError(f"the DCO's phase noise of {level} dBc/Hz is not below the carrier")
    corner = finite(figures.get("dco_flicker_hz"), "dco_flicker_hz")
    return params.Noise(dco_dbc_hz=level, dco_offset_hz=offset_hz, dco_corner_hz=max(corner, 0.0), **sources)


def printed(values):
    """The bench's figures from the model's, in their printed units; lock_time_us only when lock came."""
    result = {"rj_ps": values.get("rj_ps")}
    result.update({key: value for key, value in values.items() if key.startswith("rj_") and key != "rj_ps"})
    for key in ("limit_cycle_ps", "bandwidth_mhz", "spur_dpd_dbc", "spur_dpd_word", "spur_fallback_dbc",
                "spur_fallback_word", "spur_dpd_unsettled", "spur_fallback_unsettled"):
        result[key] = values.get(key)
    if values.get("lock_time_us") is not None:
        result["lock_time_us"] = values["lock_time_us"]
    for key, value in result.items():
        finite(value, f"the model's {key}")
    return result


# measurements

def dco_part(corner, folder):
    """DCO points, carries, the band they were read in and the slope with temperature."""
    points = [(coarse, medium, dco.FINE_MID) for coarse in range(dco.COARSE_TOP + 1)
              for medium in (0, dco.MEDIUM_TOP)]
    sweep = dict(zip(points, dco.tuning(corner, folder / "sweep", points)[corner.temp]))
    coarse, medium = dco.choose(dco.bands(sweep), TARGET_HZ)
    lock = (coarse, medium, dco.FINE_MID)

    other = second_temperature(corner.temp)
    both = dco.tuning(corner, folder / "lock", [lock], temps=[corner.temp, other])
    slope = temperature_slope(both[corner.temp][0], both[other][0], corner.temp, other)
    if lock not in sweep:
        sweep[lock] = both[corner.temp][0]

    steps = dco.fine_steps(corner, folder / "carry", coarse, medium)
    return params.Dco(points=dco_rows(list(sweep), list(sweep.values())), carries=carry_rows(steps),
                      carry_band=[coarse, medium], slope_hz_per_c=slope)


def dtc_part(corner, folder):
    codes = dtc_codes()
    delays = dtc.transfer(corner, folder, codes)
    if len(delays) != len(codes):
        raise ngspice.BenchError(f"{len(delays)} DTC delays for {len(codes)} codes")
    return params.Dtc(codes=codes, delays_s=[finite(delay, "a DTC delay") for delay in delays],
                      bit_weights_s=bit_weights(codes, delays))


def divider_part(corner, folder, level):
    """Delay after a cycle of each ratio, as the div bench measures it, at the tank's level."""
    moved = corner_in(corner, folder)
    phase = div.Phase(div.FREQUENCY)
    rising, falling, changes, _ = div.simulate(moved, "model_div", phase, list(DIVIDER_RATIOS), div.RATIO_DELAY,
                                               div.COUNT_STEP, level)
    if len(rising) < 2:
        raise ngspice.BenchError("the divider output never switched")
    _, wrong = div.count(phase, list(DIVIDER_RATIOS), changes, rising, falling)
    if wrong:
        raise ngspice.BenchError(f"the divider miscounted {len(wrong)} cycles")
    return divider_delays(div.delays(phase, list(DIVIDER_RATIOS), changes, rising))


def corner_in(corner, folder):
    """The corner with its run folder moved, for benches that write to corner.folder."""
    import copy
    moved = copy.copy(corner)
    moved.folder = Path(folder)
    moved.folder.mkdir(parents=True, exist_ok=True)
    return moved


def detector_part(corner, folder, level):
    """Detector offset from the detector bench's search, with the divider's own output stage on d and db."""
    import edges
    cells = f'.include "{ngspice.standard_cell_netlist()}"'
    found = edges.detector(corner_in(corner, folder), cells, level)
    return finite(found.get("bbpd_offset_ps"), "bbpd_offset_ps") * 1e-12


def noise_part(corner, folder, codes):
    figures = noise.measure(corner, folder, codes)
    return noise_parameters(figures), figures


# bench

def measure(corner, folder):
    """Every block measurement at the corner, as model parameters, and the CPU seconds of each part."""
    cpu = {}

    def timed(name, function, *arguments):
        start = ngspice.cpu_seconds()
        result = function(*arguments)
        cpu[name] = ngspice.cpu_seconds() - start
        return result

    oscillator = timed("dco", dco_part, corner, folder / "dco")
    delay = timed("dtc", dtc_part, corner, folder / "dtc")
    level = timed("tank", div.tank_level, corner_in(corner, folder / "tank"))
    divider = timed("divider", divider_part, corner, folder / "divider", level)
    offset = timed("detector", detector_part, corner, folder / "detector", level)
    lock = (*oscillator.carry_band, dco.FINE_MID)
    sources, noise_figures = timed("noise", noise_part, corner, folder / "noise", lock)
    parameters = params.Parameters(corner=corner.name, temperature_c=corner.temp, dco=oscillator, dtc=delay,
                                   divider_delay_s=divider, detector_offset_s=offset, noise=sources,
                                   reference_hz=REFERENCE_HZ)
    try:
        parameters.check()
    except params.ParameterError as error:
        raise ngspice.BenchError(f"the measured parameters do not make a model: {error}") from None
    return parameters, noise_figures, cpu


def run_model(parameters):
    try:
        values, sweeps = model_figures.figures(parameters)
    except (params.ParameterError, model_spur.SpurError, model_loop.LoopError, ValueError) as error:
        raise ngspice.BenchError(f"the model failed: {error}") from None
    return values, sweeps


def figures(argv=None):
    options = argparse.ArgumentParser(description="velspur model at one corner")
    options.add_argument("--parameters", help="run the model on a saved parameter set instead of measuring")
    options = options.parse_args(sys.argv[1:] if argv is None else argv)
    corner = ngspice.Corner()
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)

    if options.parameters:
        try:
            parameters = params.Parameters.load(options.parameters)
        except params.ParameterError as error:
            raise ngspice.BenchError(str(error)) from None
        noise_figures, cpu = {}, {}
    else:
        parameters, noise_figures, cpu = measure(corner, folder)
        parameters.save(folder / "parameters.json")

    start = ngspice.cpu_seconds()
    values, sweeps = run_model(parameters)
    cpu["model"] = ngspice.cpu_seconds() - start

    # run record beside the parameters, not a figure
    lines = [f"{key} {value:.6g}" for key, value in noise_figures.items()]
    lines += [f"cpu_{name}_s {value:.1f}" for name, value in cpu.items()]
    for name, points in sweeps.items():
        lines += [f"sweep_{name} {point.word:.6f} {point.tone.offset_hz / 1e6:.4f} MHz {point.tone.level_dbc:.2f} dBc "
                  f"band {point.band_hz / 1e6:.2f} MHz {'settled' if point.settled else 'not settled'}"
                  for point in points]
    (folder / "record.txt").write_text("\n".join(lines) + "\n")

    result = printed(values)
    if "lock_time_us" not in result:
        print(f"model: no lock within {model_loop.LOCK_LIMIT_CYCLES / REFERENCE_HZ * 1e6:.0f} us of enable, "
              "so lock_time_us is not printed", file=sys.stderr)
    result.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    result["cpu_s"] = ngspice.cpu_seconds()
    return result


if __name__ == "__main__":
    ngspice.main(figures)
