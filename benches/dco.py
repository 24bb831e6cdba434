"""DCO testbench: tuning range, coarse band overlap, fine carries and toggle, amplitude, power and tank level."""

import copy
import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

COARSE_BITS = 4
MEDIUM_BITS = 5
FINE_BITS = 10
COARSE_TOP = 2 ** COARSE_BITS - 1
MEDIUM_TOP = 2 ** MEDIUM_BITS - 1
FINE_TOP = 2 ** FINE_BITS - 1
FINE_MID = 2 ** (FINE_BITS - 1)

RUN_S = 7e-9
SETTLE_S = 3.5e-9
KICK_V = 0.005
DRIVER_OHM = 700
SERIALIZER_MIM_UM = 4.3
# digital loads make every instance in a deck step at every edge of the others, so the sweep
# loads each tank with MIM capacitors equal to the divider and buffer inputs instead
LOAD_P_MIM_UM = 3.66
LOAD_N_MIM_UM = 2.2
FINE_SPAN = 128
DECK_POINTS = 9
MIN_AMPLITUDE_V = 0.1
MAX_DRIFT = 0.05
MIN_EDGES = 5
TARGET_HZ = 31.25 * 100e6

# start-up
# a kick of 50 mV starts the coil near its own current, so the tank settles within 2 ns. the plates of the
# switched-out bits follow any move of the tank's mean level and recover over some 20 ns, so every deck starts
# its tanks within about 10 mV of the level they oscillate about
START_KICK_V = 0.05
COMMON_GUESS = 0.36
COMMON_TOLERANCE_V = 0.01
PROBE_RUN_S = 3.5e-9
PROBE_SETTLE_S = 1.5e-9
# nominal frequency that one LSB of each bank moves, only to place each code's common mode
SHARE_WEIGHTS = (37.0, 2.45, 0.03)

# steps and windows
# every frequency is corrected for trap's (w h)^2 / 12. corrected, a 5 ps step reads 0.19 MHz and a 2.5 ps step
# 0.07 MHz above a 1 ps one at the top of the range, and the toggle 0.025 and 0.008 ps above
STEP = ngspice.MAX_STEP
END_STEP = 2.5e-12
TOGGLE_STEP = 2.5e-12
POINT_SETTLE_S = 3e-9
POINT_RUN_S = 5e-9
CARRY_RUN_S = 5.5e-9
CARRY_START_S = 2e-9
EDGE_S = 30e-12
# the toggle comes 10.5 ns after start, because the plates of the units switched out rise for some 9 ns as the
# swing pumps them, and a toggle on unsettled plates read 0.03 ps low
TOGGLE_UP_S = 10.5e-9
TOGGLE_DOWN_S = 12e-9
TOGGLE_BEFORE_S = 2e-9
TOGGLE_SETTLE_S = 1.5e-9
TOGGLE_RUN_S = 15.5e-9


def code_bits(coarse, medium, fine):
    """The 19 code pin levels, each bank LSB first."""
    for value, top in ((coarse, COARSE_TOP), (medium, MEDIUM_TOP), (fine, FINE_TOP)):
        if not 0 <= value <= top or int(value) != value:
            raise ngspice.BenchError(f"bank code {value} out of range 0 to {top}")
    bits = []
    for value, width in ((coarse, COARSE_BITS), (medium, MEDIUM_BITS), (fine, FINE_BITS)):
        bits += [(int(value) >> bit) & 1 for bit in range(width)]
    return bits


def dco_lines(prefix, codes, outp, outn, ib, vdd, vss, vdd_volts, common=None, kick=KICK_V):
    """Deck lines that place one DCO with its coil and the initial condition that starts it (at vdd / 2 unless
    common is given)."""
    if len(codes) != COARSE_BITS + MEDIUM_BITS + FINE_BITS:
        raise ngspice.BenchError(f"the DCO takes {COARSE_BITS + MEDIUM_BITS + FINE_BITS} code pins, got {len(codes)}")
    lp, ln = f"{prefix}_lp", f"{prefix}_ln"
    middle = vdd_volts / 2 if common is None else common
    return [f"x{prefix}_dco {lp} {ln} {outp} {outn} {' '.join(codes)} {ib} {vdd} {vss} velspur_dco",
            f"x{prefix}_coil {lp} {ln} {vss} velspur_coil",
            f".ic v({lp})={middle + kick:.4f} v({ln})={middle - kick:.4f}"]


def _instance(index, coarse, medium, fine, vdd_volts, loaded, toggle=None):
    """One DCO under test with its own supply, code drivers and bias, loaded by its next stages or their estimate.

    With toggle = (fine code, up, down) the fine code changes to that code at up and back at down (seconds)."""
    name = f"u{index}"
    levels = code_bits(coarse, medium, fine)
    codes = [f"{name}_hi" if level else f"{name}_lo" for level in levels]
    lines = []
    if toggle is not None:
        other, up, down = toggle
        moved = code_bits(coarse, medium, other)
        # each moving pin has a driver of its own, as each comes from its own flop
        for pin, (before, after) in enumerate(zip(levels, moved)):
            if before == after:
                continue
            node = codes[pin] = f"{name}_pin{pin}"
            start, end = before * vdd_volts, after * vdd_volts
            corners = [(0, start), (up, start), (up + EDGE_S, end), (down, end), (down + EDGE_S, start)]
            pwl = " ".join(f"{time:.6g} {level:g}" for time, level in corners)
            lines += [f"v{node} {node}_source 0 pwl({pwl})", f"r{node} {node} {node}_source {DRIVER_OHM}"]
    lines = [f"* {name}: coarse {coarse} medium {medium} fine {fine}"] + lines + [
             f"v{name}_vdd {name}_vdd 0 {{vdd}}",
             f"r{name}_hi {name}_hi bench_vdd {DRIVER_OHM}",
             f"r{name}_lo {name}_lo 0 {DRIVER_OHM}",
             f"x{name}_bias {name}_ib {name}_ib_dtc {name}_ib_ref {name}_ib_out bench_vdd 0 velspur_bias"]
    lines += dco_lines(name, codes, f"{name}_outp", f"{name}_outn", f"{name}_ib", f"{name}_vdd", "0", vdd_volts)
    return lines + _loads(name, loaded)


def _deck(corner, points, loaded, name, step, stop=RUN_S, toggles=None, tank=False):
    lines = ["* velspur_dco frequency points", corner.includes("velspur_div"), "",
             "* bench supply",
             "vbench bench_vdd 0 {vdd}", ""]
    toggles = toggles or {}
    for index, point in enumerate(points):
        lines += _instance(index, *point, corner.vdd, loaded, toggles.get(index)) + [""]
    waves = " ".join(f"v(u{index}_outp,u{index}_outn)" for index in range(len(points)))
    if tank:
        waves += " " + " ".join(f"v(u{index}_lp) v(u{index}_outp)" for index in range(len(points)))
    power = [f".meas tran supply{index} avg i(vu{index}_vdd) from={SETTLE_S:g} to={stop:g}"
             for index in range(len(points))]
    saved = " ".join(f"v(u{index}_outp) v(u{index}_outn) i(vu{index}_vdd)" for index in range(len(points)))
    if tank:
        saved += " " + " ".join(f"v(u{index}_lp)" for index in range(len(points)))
    lines += [f".save {saved}", ngspice.TRANSIENT_OPTIONS, *power,
              ".control", "set num_threads=1", f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {name}.txt {waves}", ".endc", ".end"]
    return "\n".join(lines)


def _analyse(times, values):
    """Frequency in Hz and peak differential amplitude over the settled part of one waveform."""
    start = next((index for index, time in enumerate(times) if time >= SETTLE_S), None)
    if start is None:
        raise ngspice.BenchError("the run ends before the oscillator settles")
    times, values = times[start:], values[start:]
    edges = ngspice.crossings(times, values, 0.0, rising=True)
    if len(edges) < 4:
        raise ngspice.BenchError(f"the oscillator does not run ({len(edges)} rising zero crossings)")
    half = len(values) // 2
    first = (max(values[:half]) - min(values[:half])) / 2
    amplitude = (max(values[half:]) - min(values[half:])) / 2
    if amplitude < MIN_AMPLITUDE_V:
        raise ngspice.BenchError(f"the oscillator amplitude is only {amplitude:.3f} V")
    if abs(amplitude - first) > MAX_DRIFT * amplitude:
        raise ngspice.BenchError(f"the amplitude still moves from {first:.3f} to {amplitude:.3f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0]), amplitude


def simulate(corner, folder, points, name="dco", loaded=False, step=ngspice.MAX_STEP):
    """Frequency (Hz), amplitude (V) and supply power (W) of the DCO at each (coarse, medium, fine) point."""
    points = [tuple(int(code) for code in point) for point in points]
    if not points:
        raise ngspice.BenchError("no DCO points to simulate")
    folder = Path(folder)
    results = []
    # each instance holds about 70 MB in ngspice, so long sweeps run as several decks
    for first in range(0, len(points), DECK_POINTS):
        chunk = points[first:first + DECK_POINTS]
        part = f"{name}{first // DECK_POINTS}"
        log = ngspice.run(_deck(corner, chunk, loaded, part, step), part, folder)
        names = [f"supply{index}" for index in range(len(chunk))]
        supply = ngspice.measures(log, *names)
        data = ngspice.table(folder / f"{part}.txt", len(chunk))
        for index, point in enumerate(chunk):
            try:
                frequency, amplitude = _analyse(data[0], data[index + 1])
            except ngspice.BenchError as error:
                raise ngspice.BenchError(f"coarse {point[0]} medium {point[1]} fine {point[2]}: {error}") from None
            results.append((frequency, amplitude, -supply[names[index]] * corner.vdd))
    return results


def edges(times, values, start=0.0, stop=None):
    """Rising zero crossings of a waveform between start and stop (seconds)."""
    stop = times[-1] if stop is None else stop
    return [time for time in ngspice.cubic_crossings(times, values, 0.0) if start <= time <= stop]


def offsets(times, reference, other, start, stop=None):
    """(time, lag) for every rising zero crossing of reference in the window, lag being how much later other crosses."""
    ours = edges(times, reference, start, stop)
    theirs = edges(times, other)
    if len(ours) < MIN_EDGES or len(theirs) < MIN_EDGES:
        raise ngspice.BenchError(f"too few oscillator cycles to compare ({len(ours)} and {len(theirs)})")
    period = (ours[-1] - ours[0]) / (len(ours) - 1)
    pairs = []
    index = 0
    for time in ours:
        while index + 1 < len(theirs) and abs(theirs[index + 1] - time) < abs(theirs[index] - time):
            index += 1
        lag = theirs[index] - time
        if abs(lag) > period / 4:
            raise ngspice.BenchError(f"the two oscillators drift {lag * 1e12:.1f} ps apart, more than a quarter period")
        pairs.append((time, lag))
    return pairs


def frequency_offset(times, reference, other, start, stop=None):
    """Frequency of reference and frequency of other less that of reference (Hz), from the drift of their crossings.

    Both waveforms come from one deck, so the integration error is common and a step of a few kHz is resolved."""
    pairs = offsets(times, reference, other, start, stop)
    count = len(pairs)
    mean_time = sum(time for time, _ in pairs) / count
    mean_lag = sum(lag for _, lag in pairs) / count
    spread = sum((time - mean_time) ** 2 for time, _ in pairs)
    slope = sum((time - mean_time) * (lag - mean_lag) for time, lag in pairs) / spread
    reference_hz = (count - 1) / (pairs[-1][0] - pairs[0][0])
    return reference_hz, -reference_hz * slope / (1 + slope)


def toggle_phase(times, reference, toggled, up, down, step_hz, stop=None):
    """Phase gained by a toggle beyond the ideal, in seconds, positive when the toggled oscillator ends up ahead.

    The toggled oscillator runs step_hz above the reference from up to down. The lag before the toggle is taken as
    zero, so the two oscillators need not be exactly alike."""
    before = offsets(times, reference, toggled, up - TOGGLE_BEFORE_S, up)
    after = offsets(times, reference, toggled, down + TOGGLE_SETTLE_S, stop)
    lag_before = sum(lag for _, lag in before) / len(before)
    lag_after = sum(lag for _, lag in after) / len(after)
    reference_hz = (len(after) - 1) / (after[-1][0] - after[0][0])
    ideal = step_hz * (down - up) / reference_hz
    return lag_before - lag_after - ideal


def carries():
    """(code, code + 1) at every binary carry of the fine bank, 31 to 32 being the carry between its segments."""
    return [(2 ** bit - 1, 2 ** bit) for bit in range(FINE_BITS)]


def trap_corrected(frequency, steps):
    """Frequency (Hz) of an oscillator that a trap run at the given time steps reads as frequency.

    Trap turns a resonance by 2 atan(w h / 2) in a step h instead of w h, which over many steps is the
    (w h)^2 / 12 law."""
    steps = numpy.asarray(steps, dtype=float)
    if not frequency > 0 or steps.size == 0 or not steps.min() > 0:
        raise ngspice.BenchError("a trap correction needs a frequency and the time steps it was read over")
    target = 2 * math.pi * frequency * steps.sum()
    omega = 2 * math.pi * frequency
    for _ in range(50):
        error = numpy.sum(2 * numpy.arctan(omega * steps / 2)) - target
        omega -= error / numpy.sum(steps / (1 + (omega * steps / 2) ** 2))
        if abs(error) < 1e-12 * target:
            return omega / (2 * math.pi)
    raise ngspice.BenchError(f"the trap correction of {frequency / 1e9:.4f} GHz does not converge")


def phase_slope(crossings):
    """Frequency (Hz) from the least-squares slope of crossing time against cycle count."""
    count = len(crossings)
    if count < MIN_EDGES:
        raise ngspice.BenchError(f"the oscillator does not run ({count} rising zero crossings)")
    intervals = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    mean = sum(intervals) / len(intervals)
    if any(abs(interval - mean) > 0.1 * mean for interval in intervals):
        raise ngspice.BenchError("the zero crossings are not one a cycle")
    middle = (count - 1) / 2
    mean_time = sum(crossings) / count
    period = (sum((index - middle) * (time - mean_time) for index, time in enumerate(crossings))
              / sum((index - middle) ** 2 for index in range(count)))
    return 1 / period


def settled(times, values, start):
    """Trap-corrected frequency (Hz) and peak differential amplitude (V) of one oscillator after start."""
    first = next((index for index, time in enumerate(times) if time >= start), None)
    if first is None or len(times) - first < 4:
        raise ngspice.BenchError("the run ends before the oscillator settles")
    window = values[first:]
    half = len(window) // 2
    early = (max(window[:half]) - min(window[:half])) / 2
    amplitude = (max(window[half:]) - min(window[half:])) / 2
    if amplitude < MIN_AMPLITUDE_V:
        raise ngspice.BenchError(f"the oscillator amplitude is only {amplitude:.3f} V")
    if abs(amplitude - early) > MAX_DRIFT * amplitude:
        raise ngspice.BenchError(f"the amplitude still moves from {early:.3f} to {amplitude:.3f} V")
    crossings = edges(times, values, start)
    frequency = phase_slope(crossings)
    steps = [later - earlier for earlier, later in zip(times, times[1:])
             if earlier >= crossings[0] and later <= crossings[-1]]
    return trap_corrected(frequency, steps), amplitude


def share(point):
    """Nominal share of the tuning range that a (coarse, medium, fine) code lies above the lowest code."""
    top = sum(weight * code for weight, code in zip(SHARE_WEIGHTS, (COARSE_TOP, MEDIUM_TOP, FINE_TOP)))
    return sum(weight * code for weight, code in zip(SHARE_WEIGHTS, point)) / top


def common_mode(ends, point):
    """Common mode (V) at a code, from the common mode and frequency measured at the lowest and the highest code.

    The common mode follows the frequency, which goes as one over the square root of the tank capacitance that
    the code leaves in."""
    (low_common, low_hz), (high_common, high_hz) = ends
    ratio = low_hz / high_hz
    if not 0 < ratio < 1:
        raise ngspice.BenchError("the highest code does not run faster than the lowest")
    rise = 1 / math.sqrt(1 - (1 - ratio ** 2) * share(point)) - 1
    return low_common + (high_common - low_common) * rise / (1 / ratio - 1)


def start_levels(ends, points):
    """The level each point's tank starts from when the points are read together, keyed by point."""
    points = [tuple(point) for point in points]
    levels = {}
    for members, common in common_groups([common_mode(ends, point) for point in points]):
        levels.update((points[index], common) for index in members)
    return levels


def common_groups(levels, tolerance=COMMON_TOLERANCE_V):
    """Indices of levels gathered so that no group spans more than tolerance, each with its middle level."""
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    groups = []
    for index in order:
        if groups and levels[index] - levels[groups[-1][0][0]] <= tolerance:
            groups[-1][0].append(index)
        else:
            groups.append(([index], None))
    return [(members, (levels[members[0]] + levels[members[-1]]) / 2) for members, _ in groups]


def _loads(name, loaded):
    if loaded:
        # the divider is held in restart, so its input stage loads the tank as in the loop while its cells rest
        return [f"x{name}_div {name}_outp {name}_hi {name}_lo {name}_hi {name}_ckdiv {name}_ckdivb bench_vdd 0 "
                "velspur_div",
                f"x{name}_outbuf {name}_outp {name}_outn {name}_ckout bench_vdd 0 velspur_outbuf",
                f"x{name}_pin {name}_ckout 0 sky130_fd_pr__cap_mim_m3_1 w={SERIALIZER_MIM_UM} l={SERIALIZER_MIM_UM}"]
    return [f"x{name}_loadp {name}_outp 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_P_MIM_UM} l={LOAD_P_MIM_UM}",
            f"x{name}_loadn {name}_outn 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_N_MIM_UM} l={LOAD_N_MIM_UM}"]


def _driven(index, point, vdd_volts, common, moving=None, loaded=False):
    """One DCO whose code pins each have a driver of their own, so that a run can change the code, started at the
    given common mode.

    With moving = (fine code, up, down) the fine code changes to that code at up and back at down (seconds)."""
    name = f"u{index}"
    levels = code_bits(*point)
    moved = code_bits(point[0], point[1], moving[0]) if moving else levels
    codes = []
    lines = [f"* {name}: coarse {point[0]} medium {point[1]} fine {point[2]}"]
    for pin, (before, after) in enumerate(zip(levels, moved)):
        node = f"{name}_pin{pin}"
        codes.append(node)
        start, end = before * vdd_volts, after * vdd_volts
        if before == after:
            source = f"dc {start:g}"
        else:
            _, up, down = moving
            corners = [(0, start), (up, start), (up + EDGE_S, end), (down, end), (down + EDGE_S, start)]
            source = "pwl(" + " ".join(f"{time:.6g} {level:g}" for time, level in corners) + ")"
        lines += [f"v{node} {node}_source 0 {source}", f"r{node} {node} {node}_source {DRIVER_OHM}"]
    lines += [f"v{name}_vdd {name}_vdd 0 {{vdd}}",
              f"x{name}_bias {name}_ib {name}_ib_dtc {name}_ib_ref {name}_ib_out bench_vdd 0 velspur_bias"]
    if loaded:
        lines += [f"r{name}_hi {name}_hi bench_vdd {DRIVER_OHM}", f"r{name}_lo {name}_lo 0 {DRIVER_OHM}"]
    lines += dco_lines(name, codes, f"{name}_outp", f"{name}_outn", f"{name}_ib", f"{name}_vdd", "0", vdd_volts,
                       common=common, kick=START_KICK_V)
    return lines + _loads(name, loaded)


def _bench(corner, folder, name, runs, common, moving=None, loaded=False, klu=False):
    """Run one deck of DCOs once for each (points, step, stop, settle) of runs, every run with the points'
    codes on the pin drivers and a fresh operating point.

    Returns, for each run, the times, each DCO's differential output and common mode, its supply power (W) after
    settle, and for a loaded DCO its tank lp and output outp."""
    count = len(runs[0][0])
    if any(len(points) != count for points, *_ in runs):
        raise ngspice.BenchError("every run of a deck needs the same number of DCOs")
    moving = moving or {}
    lines = [f"* velspur_dco {name}", corner.includes(*(["velspur_div"] if loaded else [])), "",
             "vbench bench_vdd 0 {vdd}", ""]
    for index, point in enumerate(runs[0][0]):
        lines += _driven(index, point, corner.vdd, common, moving.get(index), loaded) + [""]
    saved = [f"v(u{index}_{node})" for index in range(count) for node in ("outp", "outn", "lp", "ln")]
    saved += [f"i(vu{index}_vdd)" for index in range(count)]
    waves = []
    for index in range(count):
        waves += [f"v(u{index}_outp,u{index}_outn)", f"v(u{index}_lp)+v(u{index}_ln)"]
        if loaded:
            waves += [f"v(u{index}_lp)", f"v(u{index}_outp)"]
    lines += [f".save {' '.join(saved)}", ngspice.TRANSIENT_OPTIONS, *([".option klu"] if klu else []), ".control",
              "set num_threads=1"]
    for number, (points, step, stop, settle) in enumerate(runs):
        for index, point in enumerate(points):
            for pin, level in enumerate(code_bits(*point)):
                if index not in moving:
                    lines.append(f"alter vu{index}_pin{pin} dc = {level * corner.vdd:g}")
        lines += [f"tran {step:g} {stop:g} 0 {step:g}"]
        lines += [f"meas tran supply{number}x{index} avg i(vu{index}_vdd) from={settle:g} to={stop:g}"
                  for index in range(count)]
        lines += [f"wrdata {name}{number}.txt {' '.join(waves)}", "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for number in range(len(runs)):
        (folder / f"{name}{number}.txt").unlink(missing_ok=True)
    log = ngspice.run("\n".join(lines), name, folder)

    width = 4 if loaded else 2
    results = []
    for number, (points, step, stop, settle) in enumerate(runs):
        names = [f"supply{number}x{index}" for index in range(count)]
        supply = ngspice.measures(log, *names)
        data = ngspice.table(folder / f"{name}{number}.txt", width * count)
        outputs = [data[1 + width * index:1 + width * (index + 1)] for index in range(count)]
        results.append({"times": data[0], "outputs": outputs,
                        "power": [-supply[key] * corner.vdd for key in names]})
    return results


def probe(corner, folder, klu=False):
    """(common mode in V, frequency in Hz) of the tank at the lowest and at the highest code; klu runs the decks
    on the KLU solver."""
    runs = [((point,), STEP, PROBE_RUN_S, PROBE_SETTLE_S) for point in _end_points()]
    found = []
    for result in _bench(corner, folder, "probe", runs, COMMON_GUESS * corner.vdd, klu=klu):
        times, (output, summed) = result["times"], result["outputs"][0]
        found.append((level(times, summed, PROBE_SETTLE_S)[0] / 2, phase_slope(edges(times, output, PROBE_SETTLE_S))))
    return tuple(found)


def _points(corner, folder, name, points, ends, steps=None, klu=False, run=POINT_RUN_S, starts=None):
    """(frequency in Hz, amplitude in V, supply power in W) at each point, one point a run of run seconds and one
    deck for each group of common modes, or for each start level of starts (one a point) where given."""
    points = [tuple(int(code) for code in point) for point in points]
    if not points:
        raise ngspice.BenchError("no DCO points to simulate")
    steps = steps or [STEP] * len(points)
    results = [None] * len(points)
    if starts is None:
        groups = common_groups([common_mode(ends, point) for point in points])
    else:
        groups = common_groups(list(starts), tolerance=0)
    for number, (members, common) in enumerate(groups):
        runs = [((points[index],), steps[index], run, POINT_SETTLE_S) for index in members]
        for index, result in zip(members, _bench(corner, folder, f"{name}{number}_", runs, common, klu=klu)):
            try:
                frequency, amplitude = settled(result["times"], result["outputs"][0][0], POINT_SETTLE_S)
            except ngspice.BenchError as error:
                coarse, medium, fine = points[index]
                raise ngspice.BenchError(f"coarse {coarse} medium {medium} fine {fine}: {error}") from None
            results[index] = (frequency, amplitude, result["power"][0])
    return results


def at_temperature(corner, folder, temp):
    """The corner at another temperature, through a copy of its header in folder."""
    header = corner.header.read_text()
    if not re.search(r"^\.temp\s", header, re.M):
        raise ngspice.BenchError("the corner header gives no temperature")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{temp:g}.spice"
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", header, flags=re.M))
    moved = copy.copy(corner)
    moved.header, moved.temp = path, float(temp)
    return moved


def tuning(corner, folder, points, temps=None, ends=None, klu=False, run=POINT_RUN_S, starts=None):
    """Trap-corrected DCO frequency (Hz) at each (coarse, medium, fine) point, as {temperature: [frequency, ...]},
    at the corner's own temperature unless temps are given; ends, a probe already made at the corner's own
    temperature, saves probing it again. klu runs the decks on the KLU solver, each point runs for run seconds,
    and starts, one a point, sets the level each point's tank starts from at the corner's own temperature."""
    found = {}
    for temp in ([corner.temp] if temps is None else temps):
        here = Path(folder) / f"tuning_{temp:g}"
        moved = corner if temp == corner.temp else at_temperature(corner, here, temp)
        probed = ends if ends is not None and temp == corner.temp else probe(moved, here, klu)
        levels = starts if temp == corner.temp else None
        found[temp] = [result[0] for result in _points(moved, here, "tuning", points, probed, klu=klu, run=run,
                                                       starts=levels)]
    return found


def fine_steps(corner, folder, coarse, medium, pairs=None, ends=None, klu=False, run=CARRY_RUN_S):
    """Frequency step (Hz) between the two fine codes of each pair, keyed by the pair, each pair read as two DCOs
    in one run so that the integration error is common. Every carry of the fine bank unless pairs are given; klu
    and run (seconds) as tuning takes them."""
    pairs = carries() if pairs is None else [tuple(pair) for pair in pairs]
    ends = probe(corner, folder, klu) if ends is None else ends
    common = common_mode(ends, (coarse, medium, FINE_MID))
    runs = [(((coarse, medium, low), (coarse, medium, high)), STEP, run, CARRY_START_S)
            for low, high in pairs]
    steps = {}
    for (low, high), result in zip(pairs, _bench(corner, folder, "carry", runs, common, klu=klu)):
        times, ((first, _), (second, _)) = result["times"], result["outputs"]
        try:
            reference, offset = frequency_offset(times, first, second, CARRY_START_S)
        except ngspice.BenchError as error:
            raise ngspice.BenchError(f"fine {low} to {high}: {error}") from None
        read = [later - earlier for earlier, later in zip(times, times[1:]) if earlier >= CARRY_START_S]
        steps[(low, high)] = trap_corrected(reference + offset, read) - trap_corrected(reference, read)
    return steps


def carry_codes(pairs):
    """Each fine code of the pairs once, in the order the pairs give them."""
    codes = []
    for pair in pairs:
        codes += [code for code in pair if code not in codes]
    return codes


def toggle(corner, folder, coarse, medium, step_hz, ends, step=TOGGLE_STEP):
    """Phase cost (seconds) of a fine toggle from FINE_MID - 1 to FINE_MID and back, step_hz being the fine step
    there."""
    point = (coarse, medium, FINE_MID - 1)
    runs = [((point, point), step, TOGGLE_RUN_S, TOGGLE_DOWN_S + TOGGLE_SETTLE_S)]
    moving = {1: (FINE_MID, TOGGLE_UP_S, TOGGLE_DOWN_S)}
    result = _bench(corner, folder, "toggle", runs, common_mode(ends, point), moving)[0]
    times, ((reference, _), (toggled, _)) = result["times"], result["outputs"]
    return toggle_phase(times, reference, toggled, TOGGLE_UP_S + EDGE_S / 2, TOGGLE_DOWN_S + EDGE_S / 2, step_hz)


def level(times, values, start=SETTLE_S):
    """Mean over whole cycles, and peak-to-peak, of a periodic waveform after start."""
    window = [(time, value) for time, value in zip(times, values) if time >= start]
    if len(window) < 2:
        raise ngspice.BenchError("the run ends before the tank settles")
    rough = sum(value for _, value in window) / len(window)
    crossings = ngspice.crossings([time for time, _ in window], [value for _, value in window], rough)
    if len(crossings) < 2:
        raise ngspice.BenchError("the run after the tank settles holds no whole cycle")
    first, last = crossings[0], crossings[-1]
    points = [(first, rough)] + [(time, value) for time, value in window if first < time < last] + [(last, rough)]
    area = sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(points, points[1:]))
    swing = max(value for _, value in window) - min(value for _, value in window)
    return area / (last - first), swing


def tank_level(corner, folder, coarse, medium, fine, ends):
    """Common mode and peak-to-peak swing (V) of lp and outp of the DCO loaded by the divider and output buffer."""
    point = (coarse, medium, fine)
    runs = [((point,), STEP, POINT_RUN_S, POINT_SETTLE_S)]
    result = _bench(corner, folder, "tank", runs, common_mode(ends, point), loaded=True)[0]
    times, (_, _, tank, out) = result["times"], result["outputs"][0]
    return level(times, tank, POINT_SETTLE_S) + level(times, out, POINT_SETTLE_S)


def frequency(corner, folder, coarse, medium, fine):
    """DCO frequency in Hz at one code, with the loads, method and step of the loop."""
    return simulate(corner, folder, [(coarse, medium, fine)], "frequency", loaded=True)[0][0]


def fine_gain(corner, folder, coarse, medium):
    """Fine bank gain in Hz per LSB around the middle of the fine code."""
    low, high = simulate(corner, folder, [(coarse, medium, FINE_MID - FINE_SPAN), (coarse, medium, FINE_MID + FINE_SPAN)],
                         "fine_gain")
    return (high[0] - low[0]) / (2 * FINE_SPAN)


def _sweep_points():
    return [(coarse, medium, FINE_MID) for coarse in range(COARSE_TOP + 1) for medium in (0, MEDIUM_TOP)]


def _end_points():
    return [(0, 0, 0), (COARSE_TOP, MEDIUM_TOP, FINE_TOP)]


def bands(sweep):
    """(low, high) frequency of each coarse band from the sweep results, keyed by (coarse, medium, fine)."""
    return [(sweep[(coarse, 0, FINE_MID)], sweep[(coarse, MEDIUM_TOP, FINE_MID)]) for coarse in range(COARSE_TOP + 1)]


def overlaps(band_list):
    """Overlap of each pair of adjacent bands as a share of the narrower one, in percent."""
    shares = []
    for (low, high), (next_low, next_high) in zip(band_list, band_list[1:]):
        narrower = min(high - low, next_high - next_low)
        if narrower <= 0:
            raise ngspice.BenchError("a coarse band has no width")
        shares.append(100 * (high - next_low) / narrower)
    return shares


def choose(band_list, target_hz):
    """Coarse and medium codes that put target_hz nearest the middle of a band, by linear interpolation."""
    best = None
    for coarse, (low, high) in enumerate(band_list):
        if low <= target_hz <= high:
            share = (target_hz - low) / (high - low)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (coarse, share)
    if best is None:
        raise ngspice.BenchError(f"no coarse band holds {target_hz / 1e9:.4f} GHz")
    return best[0], min(MEDIUM_TOP, max(0, round(best[1] * MEDIUM_TOP)))


def preset(corner, folder, target_hz):
    """(coarse, medium, fine) that puts the loaded DCO nearest target_hz with the fine code at its middle."""
    points = [(coarse, medium, FINE_MID) for coarse in range(COARSE_TOP + 1) for medium in (0, MEDIUM_TOP)]
    sweep = dict(zip(points, (result[0] for result in simulate(corner, folder, points, "preset"))))
    band_list = bands(sweep)
    coarse, medium = choose(band_list, target_hz)
    low, high = band_list[coarse]
    loaded = frequency(corner, folder, coarse, medium, FINE_MID)
    medium = min(MEDIUM_TOP, max(0, medium + round((target_hz - loaded) / ((high - low) / MEDIUM_TOP))))
    return coarse, medium, FINE_MID


def measure():
    corner = ngspice.Corner()
    folder = corner.folder / f"dco_{corner.name}_{corner.temp:g}"
    ends = probe(corner, folder)

    # the band edges set only ratios, so they take the loop's step, and the two ends a finer one
    points = _sweep_points() + _end_points()
    steps = [STEP] * (len(points) - 2) + [END_STEP] * 2
    results = _points(corner, folder, "sweep", points, ends, steps)
    sweep = {point: result[0] for point, result in zip(points, results)}
    band_list = bands(sweep)
    coarse, medium = choose(band_list, TARGET_HZ)
    low, high = band_list[coarse]
    rows = [f"{c},{m},{f},{result[0]:.6e}" for (c, m, f), result in zip(points, results)]
    (folder / "tuning.csv").write_text("coarse,medium,fine,frequency_hz\n" + "\n".join(rows) + "\n")

    span = (FINE_MID - FINE_SPAN, FINE_MID + FINE_SPAN)
    steps = fine_steps(corner, folder, coarse, medium, carries() + [span], ends)
    gain = steps.pop(span) / (2 * FINE_SPAN)
    cost = toggle(corner, folder, coarse, medium, steps[(FINE_MID - 1, FINE_MID)], ends)
    rows = [f"{low_code},{high_code},{value:.1f}" for (low_code, high_code), value in steps.items()]
    (folder / "carries.csv").write_text("from,to,step_hz\n" + "\n".join(rows) + "\n")
    tank_mean, tank_swing, out_mean, out_swing = tank_level(corner, folder, coarse, medium, FINE_MID, ends)

    return {
        "f_low_ghz": sweep[_end_points()[0]] / 1e9,
        "f_high_ghz": sweep[_end_points()[1]] / 1e9,
        "overlap_min_pct": min(overlaps(band_list)),
        "coarse_step_mhz": (band_list[-1][0] - band_list[0][0]) / COARSE_TOP / 1e6,
        "medium_step_mhz": (high - low) / MEDIUM_TOP / 1e6,
        "fine_step_khz": gain / 1e3,
        "fine_step_min_khz": min(steps.values()) / 1e3,
        "toggle_phase_ps": abs(cost) * 1e12,
        "amplitude_v": min(result[1] for result in results),
        "power_mw": max(result[2] for result in results) * 1e3,
        "tank_cm_v": tank_mean,
        "tank_swing_v": tank_swing,
        "out_cm_v": out_mean,
        "out_swing_v": out_swing,
    }


if __name__ == "__main__":
    ngspice.main(measure)
