"""DCO testbench: tuning range, coarse band overlap, fine carries and toggle, amplitude, power and tank level."""

import sys
from pathlib import Path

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

# trap lowers an LC's frequency by (w h)^2 / 12, 0.09 MHz at 1 ps and 2.2 MHz at 5 ps
BENCH_STEP = 1e-12
# the band edges only set the overlap, a ratio that the integration error leaves within 0.1%
SWEEP_STEP = 2.5e-12
EDGE_S = 30e-12
COMPARE_RUN_S = 7.5e-9
COMPARE_START_S = 3e-9
# a carry read over 2 to 5.5 ns agrees with 3 to 7.5 ns within 0.2%
CARRY_RUN_S = 5.5e-9
CARRY_START_S = 2e-9
TOGGLE_UP_S = 2.5e-9
TOGGLE_DOWN_S = 4e-9
TOGGLE_BASE_S = 0.5e-9
TOGGLE_SETTLE_S = 1.5e-9
MIN_EDGES = 5
TARGET_HZ = 31.25 * 100e6


def code_bits(coarse, medium, fine):
    """The 19 code pin levels, each bank LSB first."""
    for value, top in ((coarse, COARSE_TOP), (medium, MEDIUM_TOP), (fine, FINE_TOP)):
        if not 0 <= value <= top or int(value) != value:
            raise ngspice.BenchError(f"bank code {value} out of range 0 to {top}")
    bits = []
    for value, width in ((coarse, COARSE_BITS), (medium, MEDIUM_BITS), (fine, FINE_BITS)):
        bits += [(int(value) >> bit) & 1 for bit in range(width)]
    return bits


def dco_lines(prefix, codes, outp, outn, ib, vdd, vss, vdd_volts):
    """Deck lines that place one DCO with its coil and the initial condition that starts it."""
    if len(codes) != COARSE_BITS + MEDIUM_BITS + FINE_BITS:
        raise ngspice.BenchError(f"the DCO takes {COARSE_BITS + MEDIUM_BITS + FINE_BITS} code pins, got {len(codes)}")
    lp, ln = f"{prefix}_lp", f"{prefix}_ln"
    middle = vdd_volts / 2
    return [f"x{prefix}_dco {lp} {ln} {outp} {outn} {' '.join(codes)} {ib} {vdd} {vss} velspur_dco",
            f"x{prefix}_coil {lp} {ln} {vss} velspur_coil",
            f".ic v({lp})={middle + KICK_V:.4f} v({ln})={middle - KICK_V:.4f}"]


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
    if loaded:
        # the divider is held in restart, so its input stage loads the tank as in the loop while its cells rest
        lines += [f"x{name}_div {name}_outp {name}_hi {name}_lo {name}_hi {name}_ckdiv {name}_ckdivb bench_vdd 0 "
                  "velspur_div",
                  f"x{name}_outbuf {name}_outp {name}_outn {name}_ckout bench_vdd 0 velspur_outbuf",
                  f"x{name}_pin {name}_ckout 0 sky130_fd_pr__cap_mim_m3_1 w={SERIALIZER_MIM_UM} l={SERIALIZER_MIM_UM}"]
    else:
        lines += [f"x{name}_loadp {name}_outp 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_P_MIM_UM} l={LOAD_P_MIM_UM}",
                  f"x{name}_loadn {name}_outn 0 sky130_fd_pr__cap_mim_m3_1 w={LOAD_N_MIM_UM} l={LOAD_N_MIM_UM}"]
    return lines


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
    return [time for time in ngspice.crossings(times, values, 0.0, rising=True) if start <= time <= stop]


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
    before = offsets(times, reference, toggled, TOGGLE_BASE_S, up)
    after = offsets(times, reference, toggled, down + TOGGLE_SETTLE_S, stop)
    lag_before = sum(lag for _, lag in before) / len(before)
    lag_after = sum(lag for _, lag in after) / len(after)
    reference_hz = (len(after) - 1) / (after[-1][0] - after[0][0])
    ideal = step_hz * (down - up) / reference_hz
    return lag_before - lag_after - ideal


def carries():
    """(code, code + 1) at every binary carry of the fine bank, 31 to 32 being the carry between its segments."""
    return [(2 ** bit - 1, 2 ** bit) for bit in range(FINE_BITS)]


def _compare(corner, folder, coarse, medium, fines, name, step, stop, toggles=None):
    """Waveforms of DCOs at several fine codes in one deck, as (times, [waveform of each code])."""
    points = [(coarse, medium, fine) for fine in fines]
    ngspice.run(_deck(corner, points, False, name, step, stop, toggles), name, folder)
    data = ngspice.table(Path(folder) / f"{name}.txt", len(points))
    return data[0], data[1:]


def deck_groups(pairs, size=DECK_POINTS):
    """Pairs of codes gathered into decks of at most size codes, both codes of a pair in one deck."""
    groups, group = [], []
    for pair in pairs:
        if len({code for member in group + [pair] for code in member}) > size:
            groups.append(group)
            group = []
        group.append(pair)
    return groups + [group]


def fine_steps(corner, folder, coarse, medium, step=BENCH_STEP):
    """Frequency step in Hz at every carry of the fine bank, keyed by (code, code + 1)."""
    steps = {}
    for number, group in enumerate(deck_groups(carries())):
        fines = sorted({code for pair in group for code in pair})
        times, waves = _compare(corner, folder, coarse, medium, fines, f"carry{number}", step, CARRY_RUN_S)
        for low, high in group:
            try:
                _, offset = frequency_offset(times, waves[fines.index(low)], waves[fines.index(high)],
                                             CARRY_START_S)
            except ngspice.BenchError as error:
                raise ngspice.BenchError(f"fine {low} to {high}: {error}") from None
            steps[(low, high)] = offset
    return steps


def toggle(corner, folder, coarse, medium, step=BENCH_STEP):
    """Phase cost of a fine toggle from FINE_MID - 1 to FINE_MID and back (seconds), the step there (Hz) and the
    fine gain over FINE_MID +- FINE_SPAN (Hz per LSB)."""
    fines = [FINE_MID - 1, FINE_MID - 1, FINE_MID, FINE_MID - FINE_SPAN, FINE_MID + FINE_SPAN]
    toggles = {1: (FINE_MID, TOGGLE_UP_S, TOGGLE_DOWN_S)}
    times, waves = _compare(corner, folder, coarse, medium, fines, "toggle", step, COMPARE_RUN_S, toggles)
    _, step_hz = frequency_offset(times, waves[0], waves[2], COMPARE_START_S)
    _, span_hz = frequency_offset(times, waves[3], waves[4], COMPARE_START_S)
    cost = toggle_phase(times, waves[0], waves[1], TOGGLE_UP_S + EDGE_S / 2, TOGGLE_DOWN_S + EDGE_S / 2, step_hz)
    return cost, step_hz, span_hz / (2 * FINE_SPAN)


def level(times, values, start=SETTLE_S):
    """Mean and peak-to-peak of a waveform after start."""
    window = [value for time, value in zip(times, values) if time >= start]
    if len(window) < 2:
        raise ngspice.BenchError("the run ends before the tank settles")
    return sum(window) / len(window), max(window) - min(window)


def tank_level(corner, folder, coarse, medium, fine):
    """Common mode and peak-to-peak swing (V) of lp and outp of the DCO loaded by the divider and output buffer."""
    name = "tank"
    ngspice.run(_deck(corner, [(coarse, medium, fine)], True, name, ngspice.MAX_STEP, tank=True), name, folder)
    times, _, tank, out = ngspice.table(Path(folder) / f"{name}.txt", 3)
    return level(times, tank) + level(times, out)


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
    points = _sweep_points()
    results = simulate(corner, folder, points, "sweep", step=SWEEP_STEP)
    ends = simulate(corner, folder, _end_points(), "ends", step=BENCH_STEP)
    sweep = {point: result[0] for point, result in zip(points, results)}
    band_list = bands(sweep)
    coarse, medium = choose(band_list, TARGET_HZ)
    low, high = band_list[coarse]
    rows = [f"{c},{m},{f},{result[0]:.6e}" for (c, m, f), result in zip(points + _end_points(), results + ends)]
    (folder / "tuning.csv").write_text("coarse,medium,fine,frequency_hz\n" + "\n".join(rows) + "\n")

    steps = fine_steps(corner, folder, coarse, medium)
    cost, middle_step, gain = toggle(corner, folder, coarse, medium)
    rows = [f"{low_code},{high_code},{value:.1f}" for (low_code, high_code), value in steps.items()]
    (folder / "carries.csv").write_text("from,to,step_hz\n" + "\n".join(rows) + "\n")
    tank_mean, tank_swing, out_mean, out_swing = tank_level(corner, folder, coarse, medium, FINE_MID)

    return {
        "f_low_ghz": ends[0][0] / 1e9,
        "f_high_ghz": ends[1][0] / 1e9,
        "overlap_min_pct": min(overlaps(band_list)),
        "coarse_step_mhz": (band_list[-1][0] - band_list[0][0]) / COARSE_TOP / 1e6,
        "medium_step_mhz": (high - low) / MEDIUM_TOP / 1e6,
        "fine_step_khz": gain / 1e3,
        "fine_step_min_khz": min([*steps.values(), middle_step]) / 1e3,
        "toggle_phase_ps": abs(cost) * 1e12,
        "amplitude_v": min(result[1] for result in results + ends),
        "power_mw": max(result[2] for result in results + ends) * 1e3,
        "tank_cm_v": tank_mean,
        "tank_swing_v": tank_swing,
        "out_cm_v": out_mean,
        "out_swing_v": out_swing,
    }


if __name__ == "__main__":
    ngspice.main(measure)
