"""Closed-loop bench: the whole transistor deck with the logic co-simulated in Icarus."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import ngspice

ROOT = ngspice.ROOT
BEHAVIOURAL = ROOT / "benches" / "behavioural"

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
WORD_INTEGER = 31
WORD_FRACTION = 16384
TARGET_N = WORD_INTEGER + WORD_FRACTION / 65536
FAST_CYCLES = 40
RUN_CYCLES = 100
LOCK_CYCLES = 20
START_ERROR = 30e-12
START_TOLERANCE = 3e-12
START_ATTEMPTS = 4
# the logic sends its first table code about four cycles after restart falls, so the start error is set
# at the first divider edge that meets one
START_EDGE = 4

FAST_STEP = 1.2e-12
TRACK_STEP_HZ = 50e3
INTEGRAL_SHARE_FAST = 1 / 16
INTEGRAL_SHARE_TRACK = 1 / 32

PRESET_ATTEMPTS = 4
BAND_MARGIN = 0.15
FINE_MARGIN = 128

RELEASE = 27.5e-9
REFERENCE_DELAY = 1e-9
LOGIC_DELAY = 400e-12
DRIVE_EDGE = 80e-12

SUPPLIES = ("ref", "dtc", "bbpd", "dco", "div", "bias", "out")

# swappable blocks and the cells each one replaces
BLOCKS = {
    "refbuf": ("velspur_refbuf",),
    "dtc": ("velspur_dtc",),
    "bbpd": ("velspur_bbpd",),
    "dco": ("velspur_dco",),
    "div": ("velspur_divcell",),
    "bias": ("velspur_bias",),
    "outbuf": ("velspur_outbuf",),
    "cells": (),
}


# logic outputs in the order of the co-simulated vectors, most significant first; they are split over two
# ports because the co-simulation bridge garbles a port of more than 31 bits
def logic_outputs():
    names = [f"coarse{i}" for i in range(4)] + [f"medium{i}" for i in range(5)]
    names += [f"fine{i}" for i in range(10)] + [f"code{i}" for i in range(11)]
    names += ["ratio0", "ratio1", "restart", "gain_limit"]
    return names


LOGIC_PORTS = {"coarse": 4, "medium": 5, "fine": 10, "dtc_code": 11, "ratio": 2}
LOGIC_INPUTS = ("ckref", "rst_n", "late")


# presets

def bank_codes(frequency, low, coarse_step, medium_step, fine_step):
    """Codes of a linear bank model that reach frequency with the fine code nearest mid-range."""
    best = None
    for coarse in range(16):
        for medium in range(32):
            fine = round((frequency - low - coarse * coarse_step - medium * medium_step) / fine_step)
            if not 0 <= fine <= 1023:
                continue
            score = (abs(fine - 512), abs(medium - 16))
            if best is None or score < best[0]:
                best = (score, coarse, medium, fine)
    if best is None:
        raise ngspice.BenchError(f"no bank code reaches {frequency / 1e9:.4f} GHz")
    return best[1:]


def table_entries(period, lsb, offset_codes=0):
    """Seventeen DTC codes for delays of 0 to 16 sixteenths of a DCO period, from a linear DTC."""
    entries = [round(offset_codes + index / 16 * period / lsb) for index in range(17)]
    if entries[0] < 0 or entries[-1] > 2047:
        raise ngspice.BenchError(f"the table runs from code {entries[0]} to {entries[-1]}, outside 0 to 2047")
    return entries


def gears(fine_gain_hz, frequency):
    """Proportional and integral steps of both gears for a fine gain in Hz per LSB."""
    if not fine_gain_hz > 0:
        raise ngspice.BenchError(f"fine gain of {fine_gain_hz} Hz per LSB")
    fast_hz = FAST_STEP * frequency / REFERENCE_PERIOD
    beta_fast = math.ceil(fast_hz / fine_gain_hz)
    beta_track = max(1, round(TRACK_STEP_HZ / fine_gain_hz))
    alpha_fast = min(255, max(1, round(256 * beta_fast * INTEGRAL_SHARE_FAST)))
    alpha_track = min(255, max(1, round(256 * beta_track * INTEGRAL_SHARE_TRACK)))
    if beta_fast > 63:
        raise ngspice.BenchError(f"a fine gain of {fine_gain_hz:.0f} Hz per LSB needs steps beyond the filter's range")
    return {"beta_fast": beta_fast, "beta_track": beta_track, "alpha_fast": alpha_fast, "alpha_track": alpha_track}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (3p, 2.5meg, 1e-12)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ngspice.BenchError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def subckt_parameters(path, name):
    """Default parameters of a subcircuit in a netlist file."""
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ngspice.BenchError(f"{path} holds no subcircuit {name}")
    return {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[1])}


def behavioural_presets():
    dco = subckt_parameters(BEHAVIOURAL / "velspur_dco.sp", "velspur_dco")
    dtc = subckt_parameters(BEHAVIOURAL / "velspur_dtc.sp", "velspur_dtc")
    frequency = TARGET_N * REFERENCE_HZ
    coarse, medium, fine = bank_codes(frequency, dco["f_low"], dco["coarse_step"], dco["medium_step"],
                                      dco["fine_step"])
    return {"coarse": coarse, "medium": medium, "fine": fine, "fine_gain_hz": dco["fine_step"],
            "frequency": frequency, "table": table_entries(1 / frequency, dtc["lsb"])}


def dco_presets(corner, folder, target):
    """Coarse, medium and fine codes for target and the fine gain, from a few short DCO decks."""
    import dco
    middle = (dco.MEDIUM_TOP + 1) // 2
    ends = dco.simulate(corner, folder, [(0, middle, dco.FINE_MID), (dco.COARSE_TOP, middle, dco.FINE_MID)],
                        "preset_ends")
    coarse_step = (ends[1][0] - ends[0][0]) / dco.COARSE_TOP
    if not coarse_step > 0:
        raise ngspice.BenchError("the coarse bank does not raise the frequency")
    coarse = min(dco.COARSE_TOP, max(0, round((target - ends[0][0]) / coarse_step)))

    # the coarse bank bends, so the guess is checked against the band edges and moved until it holds the target
    for attempt in range(PRESET_ATTEMPTS):
        points = [(coarse, 0, dco.FINE_MID), (coarse, dco.MEDIUM_TOP, dco.FINE_MID),
                  (coarse, middle, dco.FINE_MID - dco.FINE_SPAN), (coarse, middle, dco.FINE_MID + dco.FINE_SPAN)]
        band = dco.simulate(corner, folder, points, f"preset_band{attempt}")
        bottom, top = band[0][0], band[1][0]
        if not top > bottom:
            raise ngspice.BenchError(f"coarse band {coarse} has no width")
        share = (target - bottom) / (top - bottom)
        if BAND_MARGIN <= share <= 1 - BAND_MARGIN:
            break
        shift = round((target - (bottom + top) / 2) / coarse_step)
        coarse = min(dco.COARSE_TOP, max(0, coarse + (shift or (1 if share > 0.5 else -1))))
    else:
        raise ngspice.BenchError(f"no coarse band holds {target / 1e9:.4f} GHz with margin")
    gain = (band[3][0] - band[2][0]) / (2 * dco.FINE_SPAN)
    if not gain > 0:
        raise ngspice.BenchError(f"the fine bank gives {gain:.0f} Hz per LSB")
    medium = min(dco.MEDIUM_TOP, max(0, round(share * dco.MEDIUM_TOP)))
    medium_step = (top - bottom) / dco.MEDIUM_TOP

    # the loaded tank runs lower than the bare one, so the medium code may need one step of correction
    for _ in range(2):
        centre = dco.frequency(corner, folder, coarse, medium, dco.FINE_MID)
        fine = dco.FINE_MID + round((target - centre) / gain)
        if FINE_MARGIN <= fine <= dco.FINE_TOP - FINE_MARGIN:
            return coarse, medium, fine, gain
        medium = min(dco.MEDIUM_TOP, max(0, medium + round((target - centre) / medium_step)))
    raise ngspice.BenchError(f"the loaded DCO needs fine code {fine}, too near the end of the bank")


def measured_presets(corner, behavioural):
    """Presets for the blocks that are transistors, measured at this corner by their own benches."""
    presets = behavioural_presets()
    frequency = presets["frequency"]
    if "dco" not in behavioural:
        import dco
        coarse, medium, fine, gain = dco_presets(corner, corner.folder / "loop_dco", frequency)
        presets.update({"coarse": coarse, "medium": medium, "fine": fine, "fine_gain_hz": gain})
        middle_volts = corner.vdd / 2
        presets["start_lines"] = (f".ic v(xtop.lp)={middle_volts + dco.KICK_V:.4f} "
                                  f"v(xtop.ln)={middle_volts - dco.KICK_V:.4f}")
    if "dtc" not in behavioural:
        import dtc
        codes = list(range(0, dtc.TOP_CODE, 64)) + [dtc.TOP_CODE]
        delays = dtc.transfer(corner, corner.folder / "loop_dtc", codes)
        presets["table"] = [round(entry) for entry in dtc.table(codes, delays, 1 / frequency)]
    return presets


# logic

def wrapper(presets, hold_lms=1, restart_delay=0.0):
    steps = gears(presets["fine_gain_hz"], presets["frequency"])
    table = "".join(f"{entry:03x}" for entry in reversed(presets["table"]))
    outputs = logic_outputs()
    half = (len(outputs) + 1) // 2
    lines = ["`timescale 1ps/1ps", "",
             f"module velspur_loop_bench(input [{len(LOGIC_INPUTS) - 1}:0] in_bits, "
             f"output [{half - 1}:0] out_high, output [{len(outputs) - half - 1}:0] out_low);"]
    for index, name in enumerate(LOGIC_INPUTS):
        lines.append(f"  wire {name} = in_bits[{len(LOGIC_INPUTS) - 1 - index}];")
    for name, width in LOGIC_PORTS.items():
        lines.append(f"  wire [{width - 1}:0] {name}_bits;")
    # restart is held back in the logic model to set the divider's start phase, so only that line is late
    lines += ["  wire restart, gain_limit;",
              f"  wire #{round(restart_delay * 1e12)} restart_late = restart;", "",
              "  velspur_logic core (",
              "    .ckref(ckref), .rst_n(rst_n), .late(late),",
              f"    .word_integer(6'd{WORD_INTEGER}), .word_fraction(16'd{WORD_FRACTION}), .fallback(1'b0),",
              f"    .preset_coarse(4'd{presets['coarse']}), .preset_medium(5'd{presets['medium']}),",
              f"    .preset_fine(10'd{presets['fine']}), .preset_table(204'h{table}),",
              f"    .fast_cycles(8'd{FAST_CYCLES}),",
              f"    .beta_fast(6'd{steps['beta_fast']}), .beta_track(6'd{steps['beta_track']}),",
              f"    .alpha_fast(8'd{steps['alpha_fast']}), .alpha_track(8'd{steps['alpha_track']}),",
              f"    .hold_lms(1'b{hold_lms}),",
              "    .coarse(coarse_bits), .\\medium (medium_bits), .fine(fine_bits), .dtc_code(dtc_code_bits),",
              "    .ratio(ratio_bits), .restart(restart), .gain_limit(gain_limit));", ""]
    sources = {f"coarse{i}": f"coarse_bits[{i}]" for i in range(4)}
    sources.update({f"medium{i}": f"medium_bits[{i}]" for i in range(5)})
    sources.update({f"fine{i}": f"fine_bits[{i}]" for i in range(10)})
    sources.update({f"code{i}": f"dtc_code_bits[{i}]" for i in range(11)})
    sources.update({"ratio0": "ratio_bits[0]", "ratio1": "ratio_bits[1]", "restart": "restart_late",
                    "gain_limit": "gain_limit"})
    for index, name in enumerate(outputs):
        port, width, position = ("out_high", half, index) if index < half else ("out_low", len(outputs) - half, index - half)
        lines.append(f"  assign {port}[{width - 1 - position}] = {sources[name]};")
    lines += ["endmodule", ""]
    return "\n".join(lines), steps


def compile_logic(folder, text, rtl, name="logic"):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "velspur_logic.sv" for path in sources):
        raise ngspice.BenchError(f"no velspur_logic.sv in {rtl}")
    path = Path(folder) / f"{name}_bench.sv"
    path.write_text(text)
    done = subprocess.run(["iverilog", "-g2012", "-s", "velspur_loop_bench", "-o", str(Path(folder) / f"{name}.vvp"), str(path)]
                          + [str(source) for source in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return f"{name}.vvp"


# deck

def cell_netlist(corner, behavioural):
    """Leaf cells for the deck: the corner's netlist less the cells that stand-ins replace."""
    if not behavioural:
        return corner.includes("velspur_div")
    dropped = {cell for block in behavioural for cell in BLOCKS[block]}
    kept, skipping = [], False
    for line in corner.netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in dropped:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    cells = corner.folder / "loop_cells.sp"
    cells.write_text("\n".join(kept) + "\n")
    lines = [f'.include "{corner.header}"', f'.include "{cells}"']
    for block in sorted(behavioural - {"cells"}):
        name = "velspur_div" if block == "div" else BLOCKS[block][0]
        lines.append(f'.include "{BEHAVIOURAL / name}.sp"')
    if "div" not in behavioural:
        lines.append(f'.include "{ROOT / "circuits" / "velspur_div.sp"}"')
    return "\n".join(lines)


KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_2")


def standard_cells(behavioural, folder):
    """The kit cells the deck uses, copied out of the kit netlist so that ngspice parses only those."""
    if "cells" in behavioural:
        return f'.include "{BEHAVIOURAL / "standard_cells.sp"}"'
    cells = Path(folder) / "loop_kit_cells.sp"
    cells.write_text(ngspice.kit_cells(*KIT_CELLS) + "\n")
    return f'.include "{cells}"'


def static_controls(presets):
    """Kit buffers with tied inputs for the bank and trim lines, which hold their preset through the run."""
    levels = {f"coarse{bit}": (presets["coarse"] >> bit) & 1 for bit in range(4)}
    levels.update({f"medium{bit}": (presets["medium"] >> bit) & 1 for bit in range(5)})
    levels.update({f"trim{bit}": (presets.get("trim", 0) >> bit) & 1 for bit in range(2)})
    lines = [f"xhold_{name} {'vdd_dig' if level else 0} 0 0 vdd_dig vdd_dig {name} sky130_fd_sc_hd__buf_2"
             for name, level in levels.items()]
    return "\n".join(lines)


def deck(corner, behavioural, vvp, shift, stop, data, max_step, presets):
    outputs = logic_outputs()
    moving = [name for name in outputs if name.startswith(("fine", "code", "ratio", "restart"))]
    digital = " ".join(f"d_{name}" for name in outputs)
    supplies = " ".join(f"vdd_{name}" for name in SUPPLIES)
    sources = "\n".join(f"v{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES)
    window = f"from={stop - LOCK_CYCLES * REFERENCE_PERIOD:g} to={stop:g}"
    powers = "\n".join(f"meas tran supply_{name} avg i(v{name}) {window}" for name in SUPPLIES)
    saved = " ".join(["v(xtop.ckdtc)", "v(xtop.ckdiv)", "v(restart)"] + [f"i(v{name})" for name in SUPPLIES])
    delay = REFERENCE_DELAY + shift
    release = RELEASE + REFERENCE_DELAY
    if delay < 0:
        raise ngspice.BenchError(f"a reference shift of {shift * 1e12:.0f} ps is beyond the start delay")
    return f"""* velspur closed loop
{cell_netlist(corner, behavioural)}
{ngspice.TRANSIENT_OPTIONS}
* with the divider the matrix holds about 5000 equations, and klu factors it about four times faster
.option klu
.include "{ROOT / "circuits" / "velspur_top.sp"}"
{standard_cells(behavioural, corner.folder)}

* supplies
{sources}
vdig vdd_dig 0 {{vdd}}

* reference, 0.8 vpp sine through 50 ohm
* the shift is a start delay, never a phase, because a sine that starts off zero leaves a step on the
* buffer's input coupling capacitor that bends the first few hundred ns of ckref edges
vsine source 0 sin(0 0.4 {REFERENCE_HZ:g} {delay:.6e} 0 0)
rsource source ref 50
cw_ref ref 0 100f

xtop ref ckout {" ".join(outputs[:-4])} trim0 trim1 ratio0 ratio1 restart ckref_logic late
+ {supplies} vdd_dig 0 velspur_top
cserializer ckout 0 20f
{presets.get("start_lines", "")}

* static controls
{static_controls(presets)}

* logic
vreset reset 0 pwl(0 0 {release:g} 0 {release + 50e-12:g} {{vdd}})
abridge [ckref_logic reset late] [d_ckref d_rst_n d_late] logic_in
alogic [d_ckref d_rst_n d_late] [{digital}] logic_core
adrive [{" ".join(f"d_{name}" for name in moving)}] [{" ".join(moving)}] logic_out
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10e-12 fall_delay=10e-12)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g})
.model logic_core d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:g}

* a .tran card with .meas cards makes batch ngspice run the transient again after the control block,
* with the co-simulated logic dead, so the analysis and its measures live in the control block only
.save {saved}
.control
tran {max_step:g} {stop:g} 0 {max_step:g}
{powers}
wrdata {data} v(xtop.ckdtc) v(xtop.ckdiv) v(restart)
.endc
.end
"""


# measurements

def detector_errors(dtc_edges, divider_edges):
    """t(ckdiv) - t(ckdtc) for every ckdtc edge, each against the nearest ckdiv edge."""
    if not divider_edges:
        raise ngspice.BenchError("the divider gave no edge")
    errors = []
    for edge in dtc_edges:
        nearest = min(divider_edges, key=lambda divider: abs(divider - edge))
        errors.append(nearest - edge)
    return errors


def loop_edges(data, level):
    """Detector edges after restart: the ckdtc edges from the first division cycle on, and the ckdiv edges."""
    times, dtc, divider, restart = ngspice.table(data, 3)
    released = ngspice.crossings(times, restart, level, False)
    if not released:
        raise ngspice.BenchError("restart never fell")
    divider_edges = [t for t in ngspice.crossings(times, divider, level, True) if t > released[-1]]
    if not divider_edges:
        raise ngspice.BenchError("the divider gave no edge after restart")
    first = divider_edges[0] - REFERENCE_PERIOD / 2
    dtc_edges = [t for t in ngspice.crossings(times, dtc, level, True) if t > first]
    if not dtc_edges:
        raise ngspice.BenchError("the dtc gave no edge after restart")
    return dtc_edges, divider_edges, times[-1]


def lock_error(errors, cycles=LOCK_CYCLES):
    if len(errors) < cycles:
        raise ngspice.BenchError(f"only {len(errors)} detector edges, fewer than the {cycles} needed")
    return max(abs(error) for error in errors[-cycles:])


def supply_power(log, vdd):
    names = [f"supply_{name}" for name in SUPPLIES]
    currents = ngspice.measures(log, *names)
    return {name: -currents[f"supply_{name}"] * vdd * 1e3 for name in SUPPLIES}


# runs

def start_phase(corner, behavioural, max_step, presets, build):
    """Restart delay and reference shift that put the edges START_ERROR apart where the filter starts.

    A reference shift moves ckdtc and the restart together, and the divider, retimed to the dco, follows
    the restart in whole dco periods, so a shift sets the error only within one dco period. The divider
    is first moved by whole periods with a restart delay, which build(delay) compiles into the logic model,
    and the error of the other sign is tried when a shift makes the divider slip."""
    stop = RELEASE + REFERENCE_DELAY + (START_EDGE + 3.5) * REFERENCE_PERIOD
    period = 1 / (TARGET_N * REFERENCE_HZ)
    runs = []

    def measure(vvp, delay, shift):
        data = corner.folder / f"loop_start{len(runs)}.dat"
        ngspice.run(deck(corner, behavioural, vvp, shift, stop, data, max_step, presets),
                    f"loop_start{len(runs)}", corner.folder)
        dtc_edges, divider_edges, _ = loop_edges(data, corner.vdd / 2)
        if len(dtc_edges) <= START_EDGE:
            raise ngspice.BenchError("the short run ends before the filter starts")
        error = detector_errors(dtc_edges[START_EDGE:START_EDGE + 1], divider_edges)[0]
        runs.append((delay, shift, error))
        return error

    first = build(0.0)
    unshifted = measure(first, 0.0, 0.0)
    for target in sorted((START_ERROR, -START_ERROR), key=lambda value: abs(value - unshifted)):
        vvp, delay, shift, error = first, 0.0, 0.0, unshifted
        if target - unshifted > period / 2:
            delay = target - unshifted
            vvp = build(delay)
            error = measure(vvp, delay, shift)
        for _ in range(START_ATTEMPTS):
            if abs(error - target) <= START_TOLERANCE:
                return vvp, delay, shift, error
            shift += error - target
            error = measure(vvp, delay, shift)
            if abs(error - target) > period / 2:
                break
    raise ngspice.BenchError("no restart delay and reference shift gave a start error of either sign: "
                             + ", ".join(f"{error * 1e12:.1f} ps at {delay * 1e12:.0f} and {shift * 1e12:.1f} ps"
                                         for delay, shift, error in runs))


def parse(argv):
    parser = argparse.ArgumentParser(description="velspur closed loop")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by stand-ins (debugging only): "
                             + ", ".join(BLOCKS) + ", or all")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic sources")
    parser.add_argument("--lms", action="store_true", help="train the table during the run")
    options = parser.parse_args(argv)
    names = [name.strip() for name in options.behavioural.split(",") if name.strip()]
    if names == ["all"]:
        names = list(BLOCKS)
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        parser.error(f"unknown block {', '.join(unknown)}")
    options.blocks = frozenset(names)
    return options


def figures(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    corner = ngspice.Corner()
    behavioural = options.blocks
    presets = measured_presets(corner, behavioural)
    hold_lms = 0 if options.lms else 1
    steps = gears(presets["fine_gain_hz"], presets["frequency"])
    max_step = ngspice.MAX_STEP

    def build(delay):
        text, _ = wrapper(presets, hold_lms, delay)
        return compile_logic(corner.folder, text, options.rtl, f"logic_{round(delay * 1e12)}")

    vvp, delay, shift, initial = start_phase(corner, behavioural, max_step, presets, build)
    stop = RELEASE + REFERENCE_DELAY + (RUN_CYCLES + 3) * REFERENCE_PERIOD
    data = corner.folder / "loop.dat"
    log = ngspice.run(deck(corner, behavioural, vvp, shift, stop, data, max_step, presets),
                      "loop", corner.folder)
    dtc_edges, divider_edges, _ = loop_edges(data, corner.vdd / 2)
    if len(dtc_edges) < RUN_CYCLES:
        raise ngspice.BenchError(f"the run holds {len(dtc_edges)} compared cycles, fewer than {RUN_CYCLES}")
    errors = detector_errors(dtc_edges, divider_edges)
    powers = supply_power(log, corner.vdd)

    # run record beside the waveforms, not a figure
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"cpu_s": f"{used.ru_utime + used.ru_stime:.1f}", "restart_delay_s": f"{delay:.4e}",
              "reference_shift_s": f"{shift:.4e}",
              "stand_ins": ",".join(sorted(behavioural)) or "none",
              **{key: presets[key] for key in ("coarse", "medium", "fine", "fine_gain_hz")}, **steps,
              "table": " ".join(str(entry) for entry in presets["table"]),
              "errors_ps": " ".join(f"{error * 1e12:.2f}" for error in errors)}
    (corner.folder / "loop_record.txt").write_text("".join(f"{key} {value}\n" for key, value in record.items()))

    result = {"lock_error_ps": lock_error(errors) * 1e12, "start_error_ps": initial * 1e12}
    if not behavioural:
        result["power_mw"] = sum(powers.values())
        result.update({f"power_{name}_mw": value for name, value in powers.items()})
    return result


if __name__ == "__main__":
    ngspice.main(figures)
