import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

BITS = 11
TOP_CODE = (1 << BITS) - 1
REFERENCE_PERIOD = 10e-9
SEGMENTS = 16

# longest DCO period, at 3.05 GHz, over which INL is judged
DCO_PERIOD = 328e-12

# reference and code timing
FIRST_EDGE = 2.5e-9
WARM_UP = 4
CODE_LAG = 0.4e-9
CODE_EDGE = 100e-12
SOURCE_OHMS = 50
SINE_AMPLITUDE = 0.4

# transient settings
# A repeated code scatters by 0.06 ps rms with reltol 1e-4 and by 0.015 ps with 3e-5, which costs 1.7 times
# the CPU time. The bit steps need the latter, because an LSB at ff is 0.2 ps.
MAX_STEP = 200e-12
TOLERANCES = ".option reltol=3e-5 trtol=1"

# edge windows
# A windowed run holds the tolerances above only from just before each ckref edge until the ramp has long
# passed its threshold. The ramp's clear and the code change, about 40% of a cycle's time points at these
# tolerances, run at ngspice's defaults. The windows reach 4.5 ns past the sine's crossing because ckref
# comes up to 1.2 ns late at ss and -40 C.
EDGE_OPTIONS = "reltol=3e-5 trtol=1"
RESET_OPTIONS = "reltol=1e-3 trtol=7"
WINDOW_BEFORE = 0.5e-9
WINDOW_AFTER = 4.5e-9
WINDOW_SOLVER = ".option klu"

# code sampling
# Each bit is stepped from the places below, chosen because 341 lies inside one DCO period at every
# corner, 1365 repeats its low ten bits above the MSB, and 1023 steps every bit next to the major carry.
COARSE_STEP = 64
FINE_STEP = 8
PLACES = (0, 341, 1023, 1365)
PIECE_CODES = 48

# signoff already runs every corner and temperature side by side
WORKERS = 2

KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_2")


def code_schedule(codes):
    """PWL points of each code bit, each code applied after the falling edge before its own edge."""
    points = [[(0.0, (codes[0] >> bit) & 1)] for bit in range(BITS)]
    for index in range(1, len(codes)):
        when = FIRST_EDGE + (index + WARM_UP - 1) * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + CODE_LAG
        for bit in range(BITS):
            old, new = (codes[index - 1] >> bit) & 1, (codes[index] >> bit) & 1
            if old != new:
                points[bit].append((when, old))
                points[bit].append((when + CODE_EDGE, new))
    return points


def pwl_source(name, node, points):
    words = [f"{time:.9g} {'{vdd}' if level else '0'}" for time, level in points]
    lines, line = [], f"{name} {node} 0 pwl("
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def window_lines(count):
    """Control lines that run the transient with the edge tolerances inside each cycle's window alone."""
    bounds = []
    for cycle in range(count + WARM_UP):
        edge = FIRST_EDGE + cycle * REFERENCE_PERIOD
        bounds += [(edge - WINDOW_BEFORE, EDGE_OPTIONS), (edge + WINDOW_AFTER, RESET_OPTIONS)]
    lines = [f"option {RESET_OPTIONS}"]
    lines += [f"stop when time = {when:.9g}" for when, _ in bounds]
    lines.append("run")
    for _, options in bounds:
        lines += [f"option {options}", "resume"]
    return lines


def deck(corner, codes, windowed=False):
    """Deck text for one transient whose first edges warm up the bias and the reference buffer, with the
    tolerances held in edge windows alone when windowed is set."""
    # ckref comes up to 1.2 ns late at ss and -40 C, so the run ends half a period after the last edge
    last_edge = FIRST_EDGE + (len(codes) + WARM_UP - 1) * REFERENCE_PERIOD
    stop = last_edge + REFERENCE_PERIOD / 2
    parts = [
        "* velspur dtc transfer",
        corner.includes(),
        ngspice.kit_cells(*KIT_CELLS),
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vdtc vdd_dtc 0 {vdd}",
        "",
    ]

    # The sine rests at zero until the first edge, because a start at its peak leaves 0.4 V on the
    # buffer's coupling capacitor, which moves ckref for hundreds of ns and drops edges at ss and -40 C.
    # The buffer inverts, so ckref rises where the sine falls through zero.
    parts += [
        "* reference buffer",
        f"vsine sine 0 sin(0 {SINE_AMPLITUDE} {1 / REFERENCE_PERIOD:.6g} {FIRST_EDGE:.6g} 0 180)",
        f"rsource sine refin {SOURCE_OHMS}",
        "xrefbuf refin ckref vdd 0 velspur_refbuf",
        "",
        "* bias",
        "xbias ib_dco ib ib_ref ib_out vdd 0 velspur_bias",
        "",
        "* detector, clocked with its data held",
        "xbbpd ckdtc 0 vdd late lateb vdd 0 velspur_bbpd",
        "cw_late late 0 5f",
        "cw_lateb lateb 0 5f",
    ]
    parts += [
        "cw_ckref ckref 0 5f",
        "cw_ckdtc ckdtc 0 5f",
        "",
        "* the logic's clock buffer on ckdtc, as in velspur_top",
        "xbuf_ckdtc ckdtc 0 0 vdd vdd ckdtc_logic sky130_fd_sc_hd__clkbuf_2",
        "cw_ckdtc_logic ckdtc_logic 0 10f",
        "cw_ib ib 0 10f",
        "",
        "* code and trim drivers",
    ]
    schedule = code_schedule(codes)
    for bit in range(BITS):
        parts.append(pwl_source(f"vcode{bit}", f"codein{bit}", schedule[bit]))
        parts.append(f"xcode{bit} codein{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
        parts.append(f"cw_code{bit} code{bit} 0 5f")
    parts.append("vtrim trimin 0 0")
    parts.append("xtrim trimin 0 0 vdd vdd trim sky130_fd_sc_hd__buf_2")
    code_pins = " ".join(f"code{bit}" for bit in range(BITS))
    parts += [
        "",
        "* delay line",
        f"xdtc ckref ckdtc {code_pins} trim trim ib vdd_dtc 0 velspur_dtc",
        "",
        ngspice.TRANSIENT_OPTIONS,
        TOLERANCES,
        *([WINDOW_SOLVER] if windowed else []),
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
        ".control",
        "set num_threads=1",
        *(window_lines(len(codes)) if windowed else ["run"]),
        f"meas tran dtc_current avg i(vdtc) from={FIRST_EDGE + (WARM_UP - 1) * REFERENCE_PERIOD:.6g} "
        f"to={last_edge:.6g}",
        "wrdata edges.txt v(ckref) v(ckdtc)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts)


def run_codes(corner, folder, codes, windowed=False):
    """Delays in seconds for the listed codes, and the DTC's supply current in amperes."""
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code > TOP_CODE for code in codes):
        raise ngspice.BenchError(f"codes must lie in 0 to {TOP_CODE}")
    folder = Path(folder)
    data = folder / "edges.txt"
    if data.exists():
        data.unlink()
    log = ngspice.run(deck(corner, codes, windowed), "dtc_transfer", folder)
    current = ngspice.measures(log, "dtc_current")["dtc_current"]
    times, reference, delayed = ngspice.table(data, 2)
    level = corner.vdd / 2
    starts = ngspice.cubic_crossings(times, reference, level)
    ends = ngspice.cubic_crossings(times, delayed, level)
    return pair_edges(starts, ends, len(codes)), -current


def pair_edges(starts, ends, count):
    """Delay from the ckref edge of each code's own cycle to the one ckdtc edge that follows it.

    The first edge starts from the buffer's resting level and is not required.
    """
    later = [start for start in starts if start > FIRST_EDGE + REFERENCE_PERIOD / 2]
    if len(later) != WARM_UP + count - 1:
        raise ngspice.BenchError(f"ckref rose {len(later)} times after its first edge, "
                                 f"expected {WARM_UP + count - 1}")
    delays = []
    for cycle in range(1, WARM_UP + count):
        expected = FIRST_EDGE + cycle * REFERENCE_PERIOD
        near = [start for start in later if abs(start - expected) < REFERENCE_PERIOD / 4]
        if len(near) != 1:
            raise ngspice.BenchError(f"{len(near)} ckref edges lie near {expected:.4g} s")
        if cycle < WARM_UP:
            continue
        after = [end for end in ends if near[0] < end < near[0] + REFERENCE_PERIOD / 2]
        if len(after) != 1:
            raise ngspice.BenchError(f"{len(after)} ckdtc edges follow the ckref edge at {near[0]:.4g} s")
        delays.append(after[0] - near[0])
    return delays


def transfer(corner, folder, codes, workers=WORKERS, windowed=False, piece_codes=PIECE_CODES):
    """Delays in seconds for the listed codes, with the bench's own source and load."""
    return run_chunks(corner, folder, codes, workers, windowed, piece_codes)[0]


def run_chunks(corner, folder, codes, workers=WORKERS, windowed=False, piece_codes=PIECE_CODES):
    """run_codes over contiguous pieces of the code list in parallel decks, one ngspice thread each."""
    codes = [int(code) for code in codes]
    count = max(1, -(-len(codes) // piece_codes))
    size = -(-len(codes) // count)
    pieces = [codes[start:start + size] for start in range(0, len(codes), size)]
    folders = [Path(folder) / f"piece{index}" for index in range(len(pieces))]
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(pieces)))) as pool:
        results = list(pool.map(lambda job: run_codes(corner, *job, windowed), zip(folders, pieces)))
    delays = [delay for piece_delays, _ in results for delay in piece_delays]
    current = sum(piece_current * len(piece) for (_, piece_current), piece in zip(results, pieces)) / len(codes)
    return delays, current


def bit_steps(places=PLACES):
    """(bit, lower code, upper code) for a step of each single bit at each place, the other bits as the place has them."""
    steps = []
    for place in places:
        for bit in range(BITS):
            lower = place & ~(1 << bit)
            steps.append((bit, lower, lower | (1 << bit)))
    return steps


def coarse_codes():
    return list(range(0, TOP_CODE, COARSE_STEP)) + [TOP_CODE]


def fine_codes(end):
    """Every FINE_STEP-th code from 0 to a little past the fractional code end."""
    return list(range(0, min(TOP_CODE, int(end * 1.02) + 2 * FINE_STEP) + 1, FINE_STEP))


def first_reach(codes, delays, target):
    """The fractional code at which the delay first reaches target, interpolated between neighbours."""
    for index in range(1, len(codes)):
        if delays[index] >= target:
            below, above = delays[index - 1], delays[index]
            share = (target - below) / (above - below) if above > below else 1.0
            return float(codes[index - 1] + share * (codes[index] - codes[index - 1]))
    raise ngspice.BenchError(f"the codes span {1e12 * (max(delays) - delays[0]):.1f} ps, "
                             f"short of {1e12 * (target - delays[0]):.1f} ps")


def table(codes, delays, period_s):
    """The 17 pre-distortion entries: entry i is the code whose delay exceeds code 0's by i/16 of a period."""
    codes = numpy.asarray(codes, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 2:
        raise ngspice.BenchError("codes and delays must be equal lists of two or more")
    if not numpy.all(numpy.isfinite(delays)) or not numpy.all(numpy.isfinite(codes)):
        raise ngspice.BenchError("codes and delays must be finite")
    if not period_s > 0:
        raise ngspice.BenchError("the period must be positive")
    order = numpy.argsort(codes, kind="stable")
    codes, delays = codes[order], delays[order]
    if codes[0] != 0 or numpy.any(numpy.diff(codes) <= 0):
        raise ngspice.BenchError("the codes must start at 0 and hold no repeats")
    return [first_reach(codes, delays, delays[0] + period_s * entry / SEGMENTS) if entry else 0.0
            for entry in range(SEGMENTS + 1)]


def linearity(codes, delays, span_s=DCO_PERIOD, step=FINE_STEP):
    """Peak INL and the amplitude of its first harmonic over codes 0 to the span.

    The line and the harmonic are fitted to the codes on the step grid, and the peak is taken over every
    code inside the span, so that codes between grid points count too.
    """
    codes = numpy.asarray(codes, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    end = table(codes, delays, span_s)[-1]
    inside = codes <= end
    grid = inside & (numpy.mod(codes, step) == 0)
    if grid.sum() < 8:
        raise ngspice.BenchError("fewer than 8 grid codes fall inside the span")
    x, y = codes[grid], delays[grid]
    slope, offset = numpy.polyfit(x, y, 1)
    residual = y - (offset + slope * x)
    phase = 2 * numpy.pi * x / end
    waves = numpy.column_stack([numpy.cos(phase), numpy.sin(phase)])
    (cosine, sine), *_ = numpy.linalg.lstsq(waves, residual, rcond=None)
    peak = numpy.max(numpy.abs(delays[inside] - (offset + slope * codes[inside])))
    return float(peak), float(numpy.hypot(cosine, sine))


def bit_errors(codes, delays, steps, grid):
    """Each bit step's error against the step that the grid codes predict by interpolation, in local LSBs."""
    measured = dict(zip((int(code) for code in codes), delays))
    grid = sorted(set(int(code) for code in grid))
    missing = [code for step in steps for code in step[1:] if code not in measured]
    missing += [code for code in grid if code not in measured]
    if missing:
        raise ngspice.BenchError(f"no delay for codes {sorted(set(missing))[:8]}")
    grid_delays = [measured[code] for code in grid]
    errors = []
    for bit, lower, upper in steps:
        if not grid[0] <= lower < upper <= grid[-1]:
            raise ngspice.BenchError(f"the step of bit {bit} at {lower} lies outside the grid")
        predicted = numpy.interp(upper, grid, grid_delays) - numpy.interp(lower, grid, grid_delays)
        if not predicted > 0:
            raise ngspice.BenchError(f"the grid predicts no delay for the step of bit {bit} at {lower}")
        local_lsb = predicted / (upper - lower)
        errors.append((measured[upper] - measured[lower] - predicted) / local_lsb)
    return errors


# start-up drift probe
# the reference path as the loop deck starts it: a sine that rests at zero until its start delay and the
# clock tree's root buffer on ckref, so that the buffer's coupling capacitor and the bias settle as they do in
# the transistor run. it takes the transfer's tolerances, because no node swings at 3 GHz
DRIFT_START = 1e-9
DRIFT_OPTIONS = ".option klu"
DRIFT_STEP = 200e-12
DRIFT_KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_2")


def drift_deck(corner, code, stop, data, start=DRIFT_START):
    """Reference buffer, bias, DTC at a fixed code and detector, from the loop deck's start."""
    codes = "\n".join(f"xcode{bit} {'vdd_dig' if (code >> bit) & 1 else 0} 0 0 vdd_dig vdd_dig code{bit} "
                      f"sky130_fd_sc_hd__buf_2\ncw_code{bit} code{bit} 0 5f" for bit in range(BITS))
    pins = " ".join(f"code{bit}" for bit in range(BITS))
    return f"""* velspur reference path drift after start-up
{corner.includes()}
{ngspice.kit_cells(*DRIFT_KIT_CELLS)}
{ngspice.TRANSIENT_OPTIONS}
{TOLERANCES}
{DRIFT_OPTIONS}

vref vdd_ref 0 {{vdd}}
vdtc vdd_dtc 0 {{vdd}}
vbbpd vdd_bbpd 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vdig vdd_dig 0 {{vdd}}

vsine source 0 sin(0 {SINE_AMPLITUDE} {1 / REFERENCE_PERIOD:.6g} {start:.6e} 0 0)
rsource source ref {SOURCE_OHMS}
cw_ref ref 0 100f
xrefbuf ref ckref vdd_ref 0 velspur_refbuf
xdtc ckref ckdtc {pins} 0 0 ib_dtc vdd_dtc 0 velspur_dtc
xbbpd ckdtc 0 vdd_bbpd q qb vdd_bbpd 0 velspur_bbpd
xbias ib_dco ib_dtc ib_ref ib_out vdd_bias 0 velspur_bias
xbuf_ckref ckref 0 0 vdd_dig vdd_dig ckref_logic sky130_fd_sc_hd__clkbuf_2
cw_ckref ckref 0 30f
xbuf_ckdtc ckdtc 0 0 vdd_dig vdd_dig ckdtc_logic sky130_fd_sc_hd__clkbuf_2
cw_ckdtc ckdtc 0 10f
cw_ckref_logic ckref_logic 0 50f
cw_ckdtc_logic ckdtc_logic 0 10f
cw_q q 0 10f
cw_qb qb 0 2f
{codes}

.save v(ckref) v(ckdtc)
.control
tran 1p {stop:.6e} 0 {DRIFT_STEP:g}
wrdata {data} v(ckref) v(ckdtc)
.endc
.end
"""


def drift_edges(times, ckref, ckdtc, level, start=DRIFT_START):
    """For each reference cycle: the ckref edge less the sine's falling zero crossing that launches it, and
    the DTC's delay from that ckref edge to the ckdtc edge that follows."""
    rising = ngspice.cubic_crossings(times, ckref, level)
    delayed = ngspice.cubic_crossings(times, ckdtc, level)
    offsets, delays = [], []
    for edge in rising:
        cycle = round((edge - start) / REFERENCE_PERIOD - 0.5)
        crossing = start + (cycle + 0.5) * REFERENCE_PERIOD
        if cycle < 0 or abs(edge - crossing) > REFERENCE_PERIOD / 4:
            raise ngspice.BenchError(f"a ckref edge at {edge * 1e9:.3f} ns is not the sine's")
        after = [end for end in delayed if edge < end < edge + REFERENCE_PERIOD / 2]
        if len(after) != 1:
            continue
        offsets.append((crossing, edge - crossing))
        delays.append((edge, after[0] - edge))
    if len(delays) < 2:
        raise ngspice.BenchError("fewer than two reference cycles reach ckdtc")
    return offsets, delays


def reference_drift(corner, folder, code, stop, start=DRIFT_START):
    """Per-cycle ckref offsets and DTC delays of the reference path from the loop deck's start to stop, for a
    sine that starts at start."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "drift.txt"
    if data.exists():
        data.unlink()
    ngspice.run(drift_deck(corner, code, stop, data, start), "dtc_drift", folder)
    times, ckref, ckdtc = ngspice.table(data, 2)
    return drift_edges(times, ckref, ckdtc, corner.vdd / 2, start)


def figures():
    corner = ngspice.Corner()

    # coarse grid and bit steps first, since the fine grid needs the span
    coarse = coarse_codes()
    steps = bit_steps()
    first = sorted(set(coarse) | {code for _, lower, upper in steps for code in (lower, upper)})
    first_delays, first_current = run_chunks(corner, corner.folder / "coarse", first)
    measured = dict(zip(first, first_delays))
    coarse_delays = [measured[code] for code in coarse]
    span = coarse_delays[-1] - coarse_delays[0]
    if span <= 0:
        raise ngspice.BenchError("the delay at the top code is not above that at code 0")

    # every FINE_STEP-th code over one DCO period
    fine = fine_codes(table(coarse, coarse_delays, DCO_PERIOD)[-1])
    second = [code for code in fine if code not in measured]
    second_current = 0.0
    if second:
        second_delays, second_current = run_chunks(corner, corner.folder / "fine", second)
        measured.update(zip(second, second_delays))
    current = (first_current * len(first) + second_current * len(second)) / (len(first) + len(second))

    codes = sorted(measured)
    delays = [measured[code] for code in codes]
    inl, harmonic = linearity(codes, delays)
    errors = bit_errors(codes, delays, steps, set(coarse) | set(fine))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dtc bench: {len(codes)} codes, {usage.ru_utime + usage.ru_stime:.0f} CPU seconds in ngspice",
          file=sys.stderr)

    return {
        "range_ps": 1e12 * span,
        "lsb_ps": 1e12 * span / TOP_CODE,
        "inl_ps": 1e12 * inl,
        "inl_harmonic_ps": 1e12 * harmonic,
        "bit_error_lsb": float(numpy.max(numpy.abs(errors))),
        "power_mw": 1e3 * current * corner.vdd,
    }


if __name__ == "__main__":
    ngspice.main(figures)
