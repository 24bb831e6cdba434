import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

BITS = 11
TOP_CODE = (1 << BITS) - 1
REFERENCE_PERIOD = 10e-9
DCO_PERIOD = 320e-12
SEGMENTS = 16

# reference and code timing
FIRST_EDGE = 2.5e-9
WARM_UP = 4
CODE_LAG = 0.4e-9
CODE_EDGE = 100e-12
SOURCE_OHMS = 50
SINE_AMPLITUDE = 0.4

# transient settings
# Looser settings move single edges by up to a few ps, which buries the INL.
MAX_STEP = 200e-12
TOLERANCES = ".option reltol=1e-4 trtol=1"
COARSE_STEP = 64
FINE_STEP = 8
WORKERS = 4

KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)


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


def deck(corner, codes):
    """Deck text for one transient whose first edges warm up the bias and the reference buffer."""
    stop = FIRST_EDGE + (len(codes) + WARM_UP - 1) * REFERENCE_PERIOD + 3e-9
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

    # the reference buffer inverts, so the sine falls through zero where ckref rises
    parts += [
        "* reference buffer",
        f"vsine sine 0 sin(0 {SINE_AMPLITUDE} {1 / REFERENCE_PERIOD:.6g} 0 0 90)",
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
        f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran dtc_current avg i(vdtc) from={FIRST_EDGE + (WARM_UP - 1) * REFERENCE_PERIOD:.6g} "
        f"to={stop - 3e-9:.6g}",
        "wrdata edges.txt v(ckref) v(ckdtc)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts)


def crossings(times, values, level):
    """Rising crossings of level, each placed by a cubic through the four samples around it."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if not before < 0 <= after:
            continue
        share = before / (before - after)
        guess = times[index - 1] + share * (times[index] - times[index - 1])
        if 2 <= index < len(times) - 1:
            window = slice(index - 2, index + 2)
            origin = times[index - 1]
            span = times[index] - origin
            scaled = (numpy.asarray(times[window]) - origin) / span
            shape = numpy.polyfit(scaled, numpy.asarray(values[window]) - level, 3)
            roots = [root.real for root in numpy.roots(shape) if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
            if len(roots) == 1:
                guess = origin + roots[0] * span
        found.append(guess)
    return found


def run_codes(corner, folder, codes):
    """Delays in seconds for the listed codes, and the DTC's supply current in amperes."""
    codes = [int(code) for code in codes]
    if not codes or any(code < 0 or code > TOP_CODE for code in codes):
        raise ngspice.BenchError(f"codes must lie in 0 to {TOP_CODE}")
    folder = Path(folder)
    data = folder / "edges.txt"
    if data.exists():
        data.unlink()
    log = ngspice.run(deck(corner, codes), "dtc_transfer", folder)
    current = ngspice.measures(log, "dtc_current")["dtc_current"]
    times, reference, delayed = ngspice.table(data, 2)
    level = corner.vdd / 2
    starts = crossings(times, reference, level)
    ends = crossings(times, delayed, level)
    if len(starts) != len(codes) + WARM_UP:
        raise ngspice.BenchError(f"ckref rose {len(starts)} times, expected {len(codes) + WARM_UP}")
    delays = []
    for start in starts[WARM_UP:]:
        after = [end for end in ends if start < end < start + REFERENCE_PERIOD / 2]
        if len(after) != 1:
            raise ngspice.BenchError(f"{len(after)} ckdtc edges follow the ckref edge at {start:.4g} s")
        delays.append(after[0] - start)
    return delays, -current


def transfer(corner, folder, codes, workers=WORKERS):
    """Delays in seconds for the listed codes, with the bench's own source and load."""
    return run_chunks(corner, folder, codes, workers)[0]


def run_chunks(corner, folder, codes, workers=WORKERS):
    """run_codes over contiguous pieces of the code list in parallel decks, one ngspice thread each."""
    codes = [int(code) for code in codes]
    count = max(1, min(workers, len(codes) // 16 or 1))
    size = -(-len(codes) // count)
    pieces = [codes[start:start + size] for start in range(0, len(codes), size)]
    folders = [Path(folder) / f"piece{index}" for index in range(len(pieces))]
    with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
        results = list(pool.map(lambda job: run_codes(corner, *job), zip(folders, pieces)))
    delays = [delay for piece_delays, _ in results for delay in piece_delays]
    current = sum(piece_current * len(piece) for (_, piece_current), piece in zip(results, pieces)) / len(codes)
    return delays, current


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


def linearity(codes, delays, span_s=DCO_PERIOD):
    """Peak INL and the amplitude of its first harmonic, after a least-squares line over codes 0 to the span."""
    codes = numpy.asarray(codes, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    end = table(codes, delays, span_s)[-1]
    inside = codes <= end
    if inside.sum() < 8:
        raise ngspice.BenchError("fewer than 8 codes fall inside the span")
    x, y = codes[inside], delays[inside]
    slope, offset = numpy.polyfit(x, y, 1)
    residual = y - (offset + slope * x)
    phase = 2 * numpy.pi * (x - x[0]) / (end - x[0])
    cosine = 2 * numpy.mean(residual * numpy.cos(phase))
    sine = 2 * numpy.mean(residual * numpy.sin(phase))
    return float(numpy.max(numpy.abs(residual))), float(numpy.hypot(cosine, sine))


def figures():
    corner = ngspice.Corner()

    # coarse sweep for range, power and the span of one DCO period
    coarse = list(range(0, TOP_CODE, COARSE_STEP)) + [TOP_CODE]
    coarse_delays, current = run_chunks(corner, corner.folder / "coarse", coarse)
    span = coarse_delays[-1] - coarse_delays[0]
    if span <= 0:
        raise ngspice.BenchError("the delay at the top code is not above that at code 0")

    # every fourth code over one DCO period, because every code takes longer than the bench time-out
    end = table(coarse, coarse_delays, DCO_PERIOD)[-1]
    fine = list(range(0, min(TOP_CODE, int(end * 1.02) + 16) + 1, FINE_STEP))
    fine_delays = transfer(corner, corner.folder / "fine", fine)
    inl, harmonic = linearity(fine, fine_delays)

    return {
        "range_ps": 1e12 * span,
        "lsb_ps": 1e12 * span / TOP_CODE,
        "inl_ps": 1e12 * inl,
        "inl_harmonic_ps": 1e12 * harmonic,
        "power_mw": 1e3 * current * corner.vdd,
    }


if __name__ == "__main__":
    ngspice.main(figures)
