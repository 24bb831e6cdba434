"""DCO testbench: tuning range, coarse band overlap, bank steps, amplitude and power."""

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


def _instance(index, coarse, medium, fine, vdd_volts, loaded):
    """One DCO under test with its own supply, code drivers and bias, loaded by its next stages or their estimate."""
    name = f"u{index}"
    levels = code_bits(coarse, medium, fine)
    codes = [f"{name}_hi" if level else f"{name}_lo" for level in levels]
    lines = [f"* {name}: coarse {coarse} medium {medium} fine {fine}",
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


def _deck(corner, points, loaded, name):
    lines = ["* velspur_dco frequency points", corner.includes("velspur_div"), "",
             "* bench supply",
             "vbench bench_vdd 0 {vdd}", ""]
    for index, point in enumerate(points):
        lines += _instance(index, *point, corner.vdd, loaded) + [""]
    waves = " ".join(f"v(u{index}_outp,u{index}_outn)" for index in range(len(points)))
    power = [f".meas tran supply{index} avg i(vu{index}_vdd) from={SETTLE_S:g} to={RUN_S:g}"
             for index in range(len(points))]
    saved = " ".join(f"v(u{index}_outp) v(u{index}_outn) i(vu{index}_vdd)" for index in range(len(points)))
    lines += [f".save {saved}", ngspice.TRANSIENT_OPTIONS, *power,
              ".control", "set num_threads=1", f"tran {ngspice.MAX_STEP:g} {RUN_S:g} 0 {ngspice.MAX_STEP:g}",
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


def simulate(corner, folder, points, name="dco", loaded=False):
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
        log = ngspice.run(_deck(corner, chunk, loaded, part), part, folder)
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


def frequency(corner, folder, coarse, medium, fine):
    """DCO frequency in Hz at one code, with the loads, method and step of the loop."""
    return simulate(corner, folder, [(coarse, medium, fine)], "frequency", loaded=True)[0][0]


def fine_gain(corner, folder, coarse, medium):
    """Fine bank gain in Hz per LSB around the middle of the fine code."""
    low, high = simulate(corner, folder, [(coarse, medium, FINE_MID - FINE_SPAN), (coarse, medium, FINE_MID + FINE_SPAN)],
                         "fine_gain")
    return (high[0] - low[0]) / (2 * FINE_SPAN)


def _sweep_points():
    points = [(coarse, medium, FINE_MID) for coarse in range(COARSE_TOP + 1) for medium in (0, MEDIUM_TOP)]
    return points + [(0, 0, 0), (COARSE_TOP, MEDIUM_TOP, FINE_TOP)]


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
    results = simulate(corner, folder, points, "sweep")
    sweep = {point: result[0] for point, result in zip(points, results)}
    band_list = bands(sweep)
    target = 31.25 * 100e6
    coarse, medium = choose(band_list, target)
    fine_points = [(coarse, medium, FINE_MID - FINE_SPAN), (coarse, medium, FINE_MID + FINE_SPAN)]
    fine_results = simulate(corner, folder, fine_points, "fine")
    low, high = band_list[coarse]
    frequencies = [result[0] for result in results + fine_results]
    rows = [f"{c},{m},{f},{result[0]:.6e}" for (c, m, f), result in zip(points + fine_points, results + fine_results)]
    (folder / "tuning.csv").write_text("coarse,medium,fine,frequency_hz\n" + "\n".join(rows) + "\n")
    return {
        "f_low_ghz": min(frequencies) / 1e9,
        "f_high_ghz": max(frequencies) / 1e9,
        "overlap_min_pct": min(overlaps(band_list)),
        "coarse_step_mhz": (band_list[-1][0] - band_list[0][0]) / COARSE_TOP / 1e6,
        "medium_step_mhz": (high - low) / MEDIUM_TOP / 1e6,
        "fine_step_khz": (fine_results[1][0] - fine_results[0][0]) / (2 * FINE_SPAN) / 1e3,
        "amplitude_v": min(result[1] for result in results + fine_results),
        "power_mw": max(result[2] for result in results + fine_results) * 1e3,
    }


if __name__ == "__main__":
    ngspice.main(measure)
