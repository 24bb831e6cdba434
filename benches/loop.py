"""Closed-loop bench: presets, the settling run and the transistor run, with the logic co-simulated in Icarus."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import fine
import ngspice

ROOT = ngspice.ROOT
sys.path.insert(0, str(ROOT / "model"))
from velspur import agreement  # noqa: E402
from velspur import loop as model_loop  # noqa: E402

BEHAVIOURAL = ROOT / "benches" / "behavioural"
TOP_NETLIST = ROOT / "circuits" / "velspur_top.sp"
LOGIC_SOURCE = ROOT / "rtl" / "velspur_logic.sv"

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
WORD_INTEGER = 31
WORD_FRACTION = 16384
TARGET_N = WORD_INTEGER + WORD_FRACTION / 65536
FAST_CYCLES = model_loop.FAST_CYCLES
RUN_CYCLES = 100
LOCK_CYCLES = 20

# the start error is set at the first divider edge that meets a code from a full pipeline
START_EDGE = 4
SETTLING_START = 30e-12
TRANSISTOR_START = 5e-12
TRANSISTOR_CYCLES = 12
POWER_CYCLES = 10
# the dco's frequency at the preset codes is read in the transistor run itself, over the last stretch before
# the logic first moves the fine code, because a deck of other devices times its steps differently
PRESET_WINDOW = 30e-9
PRESET_WINDOW_MIN = 15e-9
# a bang-bang decision inside the detector's offset limit has no defined sign
DECISION_BAND = 3e-12
# the frequency counter takes a divider edge into the reference cycle in which it arrives, and an edge this near
# a logic clock edge could fall into either
COUNT_GUARD = 0.3e-9
COUNT_MODULUS = 256
# the detector's decision is read this long after its clock, well after it settles and before the logic's
# falling edge captures it
DECISION_READ = 3e-9


PRESET_ATTEMPTS = 4
BAND_MARGIN = 0.15
FINE_MARGIN = 128

RELEASE = 7.5e-9
REFERENCE_DELAY = 1e-9
DRIVE_EDGE = 80e-12
# the bridge and co-simulation delays add to 402.5 ps, off every multiple of either run's maximum step,
# because an event a whole number of maximum steps after its source point can stall the time step
BRIDGE_DELAY = 10e-12
LOGIC_DELAY = 392.5e-12

# the settling run takes the dtc bench's tolerances, since no node of it swings at 3 GHz
SETTLING_STEP = 200e-12
SETTLING_OPTIONS = ".option reltol=1e-4 trtol=1 klu"

# oscillator run: the transistor run's own deck at the presets, stopped long before the logic first moves the
# fine code, with the divider released by the bench at a known time
OSCILLATOR_RELEASE = 24e-9
OSCILLATOR_CYCLES = 2.5
# the transistor run must start inside this window, so that its error crosses zero within the first few cycles
# and one cycle more or less latency in the model still moves model_error_pct well past its limit
START_WINDOW = (3e-12, 8e-12)
DCO_KICK = 0.3
DCO_COMMON_MODE = 0.36

# the divider's output edges for a settling run without the oscillator run, about those at tt
DEFAULT_EDGES = {"out_rise": 75e-12, "outb_fall": 55e-12, "skew": -15e-12}

SUPPLIES = ("ref", "dtc", "bbpd", "dco", "div", "bias", "out")

# swappable blocks and the cells each one replaces; the oscillator stand-in is the dco and the divider
BLOCKS = {
    "refbuf": ("velspur_refbuf",),
    "dtc": ("velspur_dtc",),
    "bbpd": ("velspur_bbpd",),
    "oscillator": ("velspur_dco", "velspur_divcell", "velspur_divcell_fast"),
    "bias": ("velspur_bias",),
    "outbuf": ("velspur_outbuf",),
    "cells": (),
}
STAND_IN_FILES = {"oscillator": "velspur_oscillator"}

# the start-up drifts cover a few cycles past the transistor run's, which may compare one more
BLOCK_SPARE_CYCLES = 2

# waveforms that the transistor deck writes
TRANSISTOR_COLUMNS = 21

RATIO_CODES = {(0, 0): 30, (1, 0): 31, (1, 1): 32, (0, 1): 30}


# logic outputs in the order of the co-simulated vectors, most significant first; they are split over
# ports of at most 31 bits because the co-simulation bridge garbles a wider port
def logic_outputs(oscillator=False):
    names = [f"coarse{i}" for i in range(4)] + [f"medium{i}" for i in range(5)]
    names += [f"fine{i}" for i in range(10)] + [f"code{i}" for i in range(11)]
    names += ["ratio0", "ratio1", "restart", "gain_limit"]
    if oscillator:
        names += ["phase", "phaseb"]
    return names


LOGIC_PORTS = {"coarse": 4, "medium": 5, "fine": 10, "dtc_code": 11, "ratio": 2}
# logic inputs and the deck nodes that drive them
LOGIC_INPUTS = {"ckref": "ckref_logic", "rst_n": "reset", "late": "late", "ckdiv": "ckdiv_logic", "ckdtc": "ckdtc_logic"}
PORT_BITS = 18
# logic inputs that the chip drives, not velspur_top: the reset, the register bus and the presets
CHIP_INPUTS = ("rst_n", "reg_write", "reg_address", "reg_write_data")
CHIP_PREFIX = "preset_"


# presets

def table_entries(period, lsb, offset_codes=0):
    """Seventeen DTC codes for delays of 0 to 16 sixteenths of a DCO period, from a linear DTC."""
    entries = [round(offset_codes + index / 16 * period / lsb) for index in range(17)]
    if entries[0] < 0 or entries[-1] > 2047:
        raise ngspice.BenchError(f"the table runs from code {entries[0]} to {entries[-1]}, outside 0 to 2047")
    return entries


def gears(fine_gain_hz, frequency):
    """Proportional and integral steps of both gears for a fine gain in Hz per LSB, by the model's rule, so that
    the model's preset start runs the same filter."""
    try:
        found = model_loop.gears(fine_gain_hz, frequency, REFERENCE_HZ)
    except model_loop.LoopError as error:
        raise ngspice.BenchError(str(error)) from None
    return {"beta_fast": found.beta_fast, "beta_track": found.beta_track, "alpha_fast": found.alpha_fast,
            "alpha_track": found.alpha_track}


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
            return {"coarse": coarse, "medium": medium, "fine": fine, "fine_gain_hz": gain,
                    "dco_hz": centre + gain * (fine - dco.FINE_MID), "medium_step_hz": medium_step}
        medium = min(dco.MEDIUM_TOP, max(0, medium + round((target - centre) / medium_step)))
    raise ngspice.BenchError(f"the loaded DCO needs fine code {fine}, too near the end of the bank")


def dtc_table(corner, behavioural, frequency):
    """The preset table, and the codes and delays behind it."""
    if "dtc" in behavioural:
        lsb = subckt_parameters(BEHAVIOURAL / "velspur_dtc.sp", "velspur_dtc")["lsb"]
        return table_entries(1 / frequency, lsb), [0, 2047], [0.0, 2047 * lsb]
    import dtc
    codes = list(range(0, dtc.TOP_CODE, 64)) + [dtc.TOP_CODE]
    delays = dtc.transfer(corner, corner.folder / "loop_dtc", codes)
    return [round(entry) for entry in dtc.table(codes, delays, 1 / frequency)], codes, delays


# logic

def wrapper(presets, oscillator=None, counts=None):
    """The co-simulated module: the logic with the presets tied on, and the settling run's phase model.

    oscillator holds the phase model's parameters (preset_hz, first_cycles, high_periods, skew) or is None. counts
    names a file for the frequency counter's value after each rising edge of ckref, or is None."""
    steps = gears(presets["fine_gain_hz"], presets["frequency"])
    table = "".join(f"{entry:03x}" for entry in reversed(presets["table"]))
    outputs = logic_outputs(oscillator is not None)
    ports = [outputs[start:start + PORT_BITS] for start in range(0, len(outputs), PORT_BITS)]
    declared = ", ".join(f"output [{len(port) - 1}:0] out{index}" for index, port in enumerate(ports))
    lines = ["`timescale 1ps/1fs", "",
             f"module velspur_loop_bench(input [{len(LOGIC_INPUTS) - 1}:0] in_bits, {declared});"]
    for index, name in enumerate(LOGIC_INPUTS):
        lines.append(f"  wire {name} = in_bits[{len(LOGIC_INPUTS) - 1 - index}];")
    for name, width in LOGIC_PORTS.items():
        lines.append(f"  wire [{width - 1}:0] {name}_bits;")
    # the bench releases the divider itself, so the logic's divider_restart, clocked by ckdtc, stays unused
    lines += ["  wire restart, phase, phase_out, phaseb_out;", "  wire [6:0] status_bits;",
              "  reg reg_write = 1'b0;", "  reg [3:0] reg_address = 4'h0;", "  reg [15:0] reg_write_data = 16'h0;", "",
              "  velspur_logic core (",
              "    .ckref(ckref), .rst_n(rst_n), .late(late), .ckdiv(ckdiv), .ckdtc(ckdtc), .divider_restart(),",
              "    .reg_write(reg_write), .reg_address(reg_address), .reg_write_data(reg_write_data), .preset_start(1'b1),",
              f"    .preset_coarse(4'd{presets['coarse']}), .preset_medium(5'd{presets['medium']}),",
              f"    .preset_fine(10'd{presets['fine']}), .preset_table(204'h{table}),",
              "    .reg_read_data(), .coarse(coarse_bits), .\\medium (medium_bits), .fine(fine_bits),",
              "    .dtc_code(dtc_code_bits), .ratio(ratio_bits), .restart(restart), .lock(), .status(status_bits));", ""]

    # registers from the first edge after the reset synchroniser, each write held for one edge; the
    # preset start runs from the reset word, and a new word would follow the start
    writes = [(0x0, 0x0004), (0x3, steps["alpha_fast"] << 8 | steps["beta_fast"]),
              (0x4, steps["alpha_track"] << 8 | steps["beta_track"]), (0x5, FAST_CYCLES)]
    if (WORD_INTEGER, WORD_FRACTION) != (31, 16384):
        writes += [(0x1, WORD_FRACTION), (0x2, WORD_INTEGER)]
    lines += ["  initial begin", "    wait (rst_n === 1'b1);", "    repeat (2) @(posedge ckref);"]
    for address, data in writes:
        lines += [f"    #1000 reg_write = 1'b1; reg_address = 4'h{address:x}; reg_write_data = 16'h{data:04x};",
                  "    @(posedge ckref);"]
    lines += ["    #1000 reg_write = 1'b0;", "  end", ""]
    if counts is not None:
        lines += ["  // counter value after each rising edge, written at the falling edge, when it has settled",
                  "  integer counts;", "  realtime rise = 0.0;", f'  initial counts = $fopen("{counts}", "w");',
                  "  always @(posedge ckref) rise = $realtime;",
                  "  always @(negedge ckref)",
                  "    if (rst_n === 1'b1 && rise > 0.0) begin",
                  '      $fwrite(counts, "%0.3f %0d\\n", rise, core.count_rise);', "      $fflush(counts);",
                  "    end", ""]
    if oscillator is not None:
        lines += ["  velspur_phase #(",
                  f"    .PRESET_HZ({oscillator['preset_hz']:.6f}), .PRESET_FINE({presets['fine']}),",
                  f"    .FINE_GAIN_HZ({presets['fine_gain_hz']:.6f}), .FIRST_CYCLES({oscillator['first_cycles']:.9f}),",
                  f"    .HIGH_PERIODS({oscillator['high_periods']:.6f})",
                  "  ) oscillator (.fine(fine_bits), .ratio(ratio_bits), .restart(restart), .ckdiv(phase));", "",
                  "  // out and outb cross as the transistor divider's do",
                  f"  assign #({max(0.0, oscillator['skew']) * 1e12:.3f}) phaseb_out = ~phase;",
                  f"  assign #({max(0.0, -oscillator['skew']) * 1e12:.3f}) phase_out = phase;", ""]
    sources = {f"coarse{i}": f"coarse_bits[{i}]" for i in range(4)}
    sources.update({f"medium{i}": f"medium_bits[{i}]" for i in range(5)})
    sources.update({f"fine{i}": f"fine_bits[{i}]" for i in range(10)})
    sources.update({f"code{i}": f"dtc_code_bits[{i}]" for i in range(11)})
    sources.update({"ratio0": "ratio_bits[0]", "ratio1": "ratio_bits[1]", "restart": "restart",
                    "gain_limit": "status_bits[3]", "phase": "phase_out", "phaseb": "phaseb_out"})
    for index, port in enumerate(ports):
        for position, name in enumerate(port):
            lines.append(f"  assign out{index}[{len(port) - 1 - position}] = {sources[name]};")
    lines += ["endmodule", ""]
    return "\n".join(lines), steps


def module_inputs(path, name="velspur_logic"):
    """The input ports of a module with an ANSI header, one port a line, in the header's order."""
    text = Path(path).read_text()
    start = text.find(f"module {name}")
    if start < 0:
        raise ngspice.BenchError(f"no module {name} in {path}")
    header = text[start:text.index(");", start)]
    inputs = [line.split()[-1].rstrip(",") for line in header.splitlines() if line.strip().startswith("input")]
    if not inputs:
        raise ngspice.BenchError(f"module {name} in {path} has no inputs")
    return inputs


def subckt_ports(path, name):
    """The ports of a subcircuit, continuation lines joined."""
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ngspice.BenchError(f"no subcircuit {name} in {path}")


def instance_nodes(text, name):
    """The nodes of a subcircuit instance in deck text, continuation lines joined, without its subcircuit."""
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0] == name:
            return words[1:-1]
    raise ngspice.BenchError(f"the deck has no instance {name}")


def unwired_inputs(bench, deck, inputs, ports):
    """The logic's inputs that velspur_top should feed and that the co-simulated logic does not take from a port.

    bench is the co-simulated module's text and deck the deck's text with xtop; inputs are velspur_logic's input
    ports and ports velspur_top's. Every input but the chip's must be tied to a wire of the bridge's inputs
    whose deck node joins xtop at a port of velspur_top."""
    nodes = instance_nodes(deck, "xtop")
    if len(nodes) != len(ports):
        raise ngspice.BenchError(f"xtop has {len(nodes)} nodes against velspur_top's {len(ports)} ports")
    joined = {node for node, port in zip(nodes, ports) if node == port}
    start = bench.find("velspur_logic core (")
    if start < 0:
        raise ngspice.BenchError("the co-simulated module has no velspur_logic core")
    tied = dict(re.findall(r"\.(\w+)\(([^()]*)\)", bench[start:bench.index(");", start)]))
    missing = []
    for name in inputs:
        if name in CHIP_INPUTS or name.startswith(CHIP_PREFIX):
            continue
        wire = tied.get(name, "").strip()
        if LOGIC_INPUTS.get(wire) not in joined:
            missing.append(name)
    return missing


def compile_logic(folder, text, rtl, name="logic"):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "velspur_logic.sv" for path in sources):
        raise ngspice.BenchError(f"no velspur_logic.sv in {rtl}")
    path = Path(folder) / f"{name}_bench.sv"
    path.write_text(text)
    command = ["iverilog", "-g2012", "-s", "velspur_loop_bench", "-o", str(Path(folder) / f"{name}.vvp"), str(path)]
    command += [str(source) for source in sources] + [str(BEHAVIOURAL / "velspur_phase.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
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
        name = STAND_IN_FILES.get(block, BLOCKS[block][0])
        lines.append(f'.include "{BEHAVIOURAL / name}.sp"')
    if "oscillator" not in behavioural:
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


def static_controls(presets, names=None):
    """Kit buffers with tied inputs for control lines that hold their preset through the run."""
    levels = {f"coarse{bit}": (presets["coarse"] >> bit) & 1 for bit in range(4)}
    levels.update({f"medium{bit}": (presets["medium"] >> bit) & 1 for bit in range(5)})
    levels.update({f"trim{bit}": (presets.get("trim", 0) >> bit) & 1 for bit in range(2)})
    levels.update({f"fine{bit}": (presets.get("fine", 0) >> bit) & 1 for bit in range(10)})
    levels.update({f"code{bit}": 0 for bit in range(11)})
    levels.update({"ratio0": 1, "ratio1": 0})
    if names is None:
        names = [name for name in levels if name.startswith(("coarse", "medium", "trim"))]
    return "\n".join(f"xhold_{name} {'vdd_dig' if levels[name] else 0} 0 0 vdd_dig vdd_dig {name} "
                     "sky130_fd_sc_hd__buf_2" for name in names)


def top_pins():
    return " ".join(logic_outputs()[:-4])


def supply_lines():
    sources = "\n".join(f"v{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES)
    return sources + "\nvdig vdd_dig 0 {vdd}"


def reference_lines(shift):
    delay = REFERENCE_DELAY + shift
    if delay < 0:
        raise ngspice.BenchError(f"a reference shift of {shift * 1e12:.0f} ps is beyond the start delay")
    return f"""* reference, 0.8 vpp sine through 50 ohm
* the shift is a start delay, never a phase, because a sine that starts off zero leaves a step on the
* buffer's input coupling capacitor that bends the first few hundred ns of ckref edges
vsine source 0 sin(0 0.4 {REFERENCE_HZ:g} {delay:.6e} 0 0)
rsource source ref 50
cw_ref ref 0 100f"""


def dco_start(corner):
    """Initial tank voltages at the tank's own common mode with a kick, so the dco starts within a few ns."""
    middle = DCO_COMMON_MODE * corner.vdd
    return f".ic v(xtop.lp)={middle + DCO_KICK / 2:.4f} v(xtop.ln)={middle - DCO_KICK / 2:.4f}"


def restart_source(release):
    return f"vrestart_bench restart 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + DRIVE_EDGE:.6e} 0)"


def logic_lines(vvp, outputs, driven, shift):
    release = RELEASE + REFERENCE_DELAY + shift
    digital = " ".join(f"d_{name}" for name in outputs)
    inputs = " ".join(f"d_{name}" for name in LOGIC_INPUTS)
    return f"""* logic
vreset reset 0 pwl(0 0 {release:g} 0 {release + 50e-12:g} {{vdd}})
abridge [{" ".join(LOGIC_INPUTS.values())}] [{inputs}] logic_in
alogic [{inputs}] [{digital}] logic_core
adrive [{" ".join(f"d_{name}" for name in driven)}] [{" ".join(driven)}] logic_out
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g})
.model logic_core d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:g}"""


def transient(step, stop, saved, data, measures=()):
    # a .tran card with .meas cards makes batch ngspice run the transient again after the control block,
    # with the co-simulated logic dead, so the analysis and its measures live in the control block only
    lines = [f".save {' '.join(saved)}", ".control", f"tran {step:g} {stop:g} 0 {step:g}", *measures,
             f"wrdata {data} {' '.join(name for name in saved if name.startswith('v('))}", ".endc", ".end"]
    return "\n".join(lines)


def power_measures(start, stop):
    return [f"meas tran supply_{name} avg i(v{name}) from={start:g} to={stop:g}" for name in SUPPLIES]


def top_instance():
    return f"""xtop ref ckout {top_pins()} trim0 trim1 ratio0 ratio1 restart ckref_logic late ckdiv_logic ckdtc_logic
+ {" ".join(f"vdd_{name}" for name in SUPPLIES)} vdd_dig 0 velspur_top"""


def frame(corner, behavioural, title, options):
    """Deck lines that every run shares: cells, options, supplies and the top level with its pin load."""
    return f"""* {title}
{cell_netlist(corner, behavioural)}
{ngspice.TRANSIENT_OPTIONS}
{options}
.include "{TOP_NETLIST}"
{standard_cells(behavioural, corner.folder)}

{supply_lines()}

{top_instance()}
cserializer ckout 0 20f"""


def settling_deck(corner, behavioural, vvp, presets, edges, stop, data):
    """The settling run: the phase model's ckdiv against every other block, with the dtc bench's tolerances.

    edges holds the transistor divider's output rise and fall (10 to 90%), which the bridges' ramps copy."""
    outputs = logic_outputs(True)
    driven = [name for name in outputs if name.startswith(("fine", "code", "ratio", "restart"))]
    saved = ["v(xtop.ckdtc)", "v(xtop.ckdiv)", "v(restart)", "v(ratio0)", "v(ratio1)"]
    return f"""{frame(corner, behavioural, "velspur settling run", SETTLING_OPTIONS)}

{reference_lines(0.0)}

* static controls
{static_controls(presets)}

{logic_lines(vvp, outputs, driven, 0.0)}
adivider [d_phase] [phase_out] divider_out
aduplicate [d_phaseb] [phase_outb] divider_outb
.model divider_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={edges["out_rise"] / 0.8:.4g} t_fall={edges["out_rise"] / 0.8:.4g})
.model divider_outb dac_bridge(out_low=0 out_high={{vdd}} t_rise={edges["outb_fall"] / 0.8:.4g} t_fall={edges["outb_fall"] / 0.8:.4g})

{transient(SETTLING_STEP, stop, saved, data)}
"""


def transistor_deck(corner, vvp, presets, shift, release, stop, data, power_from, title="velspur transistor run"):
    """Every block on transistors; the divider is released by the bench at the instant that sets the start.

    The oscillator run takes this deck unchanged but for its stop, because every difference in devices, sources or
    breakpoints moves the dco's time steps and its phase from the start on."""
    outputs = logic_outputs()
    driven = [name for name in outputs if name.startswith(("fine", "code", "ratio"))] + ["restart_logic"]
    outputs = [name if name != "restart" else "restart_logic" for name in outputs]
    saved = ["v(xtop.ckdtc)", "v(xtop.ckdiv)", "v(restart_logic)", "v(ratio0)", "v(ratio1)", "v(xtop.lp)",
             "v(xtop.ln)", "v(late)", "v(xtop.ckdivb)"] + [f"v(fine{bit})" for bit in range(10)] + [
             "v(xtop.ckref)", "v(xtop.ib_dtc)"] + [f"i(v{name})" for name in SUPPLIES]
    # with the divider the matrix holds about 5000 equations, and klu factors it about four times faster
    return f"""{frame(corner, frozenset(), title, ".option klu")}

{reference_lines(shift)}
{dco_start(corner)}

* static controls
{static_controls(presets)}
{restart_source(release)}

{logic_lines(vvp, outputs, driven, shift)}

{transient(ngspice.MAX_STEP, stop, saved, data, power_measures(power_from, stop))}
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


def compared_edges(times, dtc, divider, restart, level):
    """The ckdtc edges from the first after the logic's restart, and every ckdiv edge after restart."""
    released = ngspice.crossings(times, restart, level, False)
    if not released:
        raise ngspice.BenchError("restart never fell")
    start = released[-1] + REFERENCE_PERIOD / 2
    dtc_edges = [t for t in ngspice.cubic_crossings(times, dtc, level) if t > start]
    divider_edges = [t for t in ngspice.cubic_crossings(times, divider, level) if t > released[-1]]
    if not dtc_edges:
        raise ngspice.BenchError("the dtc gave no edge after restart")
    if not divider_edges:
        raise ngspice.BenchError("the divider gave no edge after restart")
    return dtc_edges, divider_edges


def lock_error(errors, cycles=LOCK_CYCLES):
    if len(errors) < cycles:
        raise ngspice.BenchError(f"only {len(errors)} detector edges, fewer than the {cycles} needed")
    return max(abs(error) for error in errors[-cycles:])


def supply_power(log, vdd):
    names = [f"supply_{name}" for name in SUPPLIES]
    currents = ngspice.measures(log, *names)
    return {name: -currents[f"supply_{name}"] * vdd * 1e3 for name in SUPPLIES}


def ratio_at(times, ratio0, ratio1, when, level):
    """The divider ratio that the logic drives at a time, from its two code lines."""
    bits = (int(ngspice.sample(times, ratio0, when) > level), int(ngspice.sample(times, ratio1, when) > level))
    return RATIO_CODES[bits]


def code_at(times, lines, when, level):
    """The number that a bus of lines, least significant first, carries at a time."""
    return sum(1 << bit for bit, line in enumerate(lines) if ngspice.sample(times, line, when) > level)


def dco_phase(dco_edges, when):
    """DCO periods from its first listed edge to a time, by interpolation between edges."""
    if not dco_edges[0] <= when <= dco_edges[-1]:
        raise ngspice.BenchError(f"no dco edge brackets {when:.4e} s")
    index = max(index for index, edge in enumerate(dco_edges) if edge <= when)
    if index == len(dco_edges) - 1:
        return float(index)
    return index + (when - dco_edges[index]) / (dco_edges[index + 1] - dco_edges[index])


def high_periods(dco_edges, rising, falling):
    """Shortest time ckdiv stays high, in DCO periods, from each rising edge to the first fall after it."""
    spans = []
    for edge in rising:
        after = [fall for fall in falling if fall > edge]
        if after:
            spans.append(dco_phase(dco_edges, after[0]) - dco_phase(dco_edges, edge))
    if not spans:
        raise ngspice.BenchError("the oscillator run holds no whole ckdiv pulse")
    return min(spans)


def miscounts(dco_edges, divider_edges, ratios):
    """Division cycles whose length in DCO periods differs from the ratio loaded at the edge that starts it."""
    if len(ratios) != len(divider_edges) - 1:
        raise ngspice.BenchError("one ratio is needed for each division cycle")
    wrong = 0
    for start, end, ratio in zip(divider_edges, divider_edges[1:], ratios):
        if round(dco_phase(dco_edges, end) - dco_phase(dco_edges, start)) != ratio:
            wrong += 1
    return wrong


def wrong_corrections(errors, late, fine_codes, band=DECISION_BAND):
    """Cycles outside the decision band whose decision, or the fine code step that followed it, has the
    wrong sign for the error.

    late[k] is the detector's decision on edge k, and fine_codes[k] the code in force after the decision on
    edge k - 1, so the step that edge k made is fine_codes[k + 1] - fine_codes[k]. The proportional step
    follows the decision, and after two equal decisions only the integral moves the code, by less than one
    LSB, so a step of zero is no fault."""
    if len(late) != len(errors) or len(fine_codes) != len(errors) + 1:
        raise ngspice.BenchError("one decision and one fine code step are needed for each compared cycle")
    wrong = 0
    for error, decision, before, after in zip(errors, late, fine_codes, fine_codes[1:]):
        sign = 1 if decision else -1
        if abs(error) > band and (sign * error < 0 or sign * (after - before) < 0):
            wrong += 1
    return wrong


def logic_counts(path):
    """(time of the rising edge in s, count_rise after it) for each rising edge of the logic's clock."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ngspice.BenchError(f"no frequency counter record: {error}") from None
    counts = []
    for line in lines:
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            counts.append((float(words[0]) * 1e-12, int(words[1])))
        except ValueError:
            raise ngspice.BenchError(f"{path}: not a counter record line: {line!r}") from None
    if not counts:
        raise ngspice.BenchError(f"{path}: the frequency counter record is empty")
    return counts


def counter_misses(counts, divider_edges, start):
    """Reference cycles after start in which the logic's frequency counter advanced by other than the divider's
    edges, and the number of cycles compared.

    count_rise after rising edge k holds the edges that came before rising edge k - 1, so its change from edge k
    to edge k + 1 must equal the divider edges from edge k - 1 to edge k."""
    misses, compared = 0, 0
    for (before, _), (edge, count), (_, following) in zip(counts, counts[1:], counts[2:]):
        if before < start:
            continue
        near = [divider for divider in divider_edges if min(abs(divider - before), abs(divider - edge)) < COUNT_GUARD]
        if near:
            raise ngspice.BenchError(f"a divider edge at {near[0] * 1e9:.3f} ns lies within "
                                     f"{COUNT_GUARD * 1e12:.0f} ps of a logic clock edge")
        came = sum(1 for divider in divider_edges if before <= divider < edge)
        compared += 1
        if (following - count) % COUNT_MODULUS != came:
            misses += 1
    return misses, compared


def preset_frequency(times, dco_edges, fine, before, level):
    """The dco's frequency over the stretch that ends where a fine line first moves after before - PRESET_WINDOW,
    or at before."""
    start = before - PRESET_WINDOW
    moves = [edge for line in fine for rising in (True, False) for edge in ngspice.crossings(times, line, level, rising)
             if edge > start]
    end = min(moves + [before])
    if end - start < PRESET_WINDOW_MIN:
        raise ngspice.BenchError(f"the fine code moves {(end - start) * 1e9:.1f} ns into the preset window, "
                                 f"before {PRESET_WINDOW_MIN * 1e9:.0f} ns")
    return window_frequency(dco_edges, (start, end), "the preset window")


def after_first_crossing(errors):
    """The largest error after the error first changes sign, or None if it never does."""
    for index in range(1, len(errors)):
        if errors[index] * errors[index - 1] <= 0:
            return max(abs(error) for error in errors[index:])
    return None


# runs

def measured_presets(corner, behavioural):
    """The DCO's presets and the DTC's table, the table's run beside the DCO's decks, because neither needs the
    other."""
    frequency = TARGET_N * REFERENCE_HZ
    with ThreadPoolExecutor(max_workers=1) as side:
        table = side.submit(dtc_table, corner, behavioural, frequency)
        presets = dco_presets(corner, corner.folder / "loop_dco", frequency)
        presets["table"], presets["dtc_codes"], presets["dtc_delays"] = table.result()
    presets["frequency"] = frequency
    return presets


def oscillator_run(corner, presets, rtl):
    """DCO and divider edges of the transistor run's deck at the presets, with the divider released at a known time."""
    text, _ = wrapper(presets)
    vvp = compile_logic(corner.folder, text, rtl, "loop_oscillator")
    stop = OSCILLATOR_RELEASE + OSCILLATOR_CYCLES * REFERENCE_PERIOD
    data = corner.folder / "loop_oscillator.dat"
    ngspice.run(transistor_deck(corner, vvp, presets, 0.0, OSCILLATOR_RELEASE, stop, data, OSCILLATOR_RELEASE,
                                "velspur oscillator run"), "loop_oscillator", corner.folder)
    times, _, divider, _, ratio0, ratio1, lp, ln, _, complement = ngspice.table(data, TRANSISTOR_COLUMNS)[:10]
    level = corner.vdd / 2
    tank = [p - n for p, n in zip(lp, ln)]
    dco_edges = ngspice.cubic_crossings(times, tank, 0.0)
    divider_edges = [t for t in ngspice.cubic_crossings(times, divider, level) if t > OSCILLATOR_RELEASE]
    if len(divider_edges) < 2:
        raise ngspice.BenchError(f"the divider gave {len(divider_edges)} edges after its release, fewer than 2")
    running = [edge for edge in dco_edges if edge > divider_edges[0]]
    if len(running) < 20:
        raise ngspice.BenchError("too few dco edges while the divider runs")
    period = (running[-1] - running[0]) / (len(running) - 1)
    first = max(index for index, edge in enumerate(dco_edges) if edge < divider_edges[0])
    cycle = round(dco_phase(dco_edges, divider_edges[1]) - dco_phase(dco_edges, divider_edges[0]))
    ratio = ratio_at(times, ratio0, ratio1, divider_edges[0], level)
    if (cycle, ratio) != (31, 31):
        raise ngspice.BenchError(f"the divider counted {cycle} dco periods at a ratio of {ratio}, not 31")
    # ckdiv falls where ckdivb rises, as the div bench takes it
    falls = [t for t in ngspice.crossings(times, complement, level, True) if t > OSCILLATOR_RELEASE]
    result = {"dco_edges": dco_edges, "first": first, "delay": divider_edges[0] - dco_edges[first],
              "frequency": 1 / period, "release": OSCILLATOR_RELEASE, "window": (running[0], running[-1]),
              "high_periods": high_periods(dco_edges, divider_edges, falls)}
    result.update(output_edges(times, divider, complement, divider_edges[1], corner.vdd))
    return result


def fine_step(corner, presets, correction):
    """Frequency change for a fine code correction, from two dco decks of one kind, so that the fine bank's
    bends between the codes count and the integration error cancels."""
    if correction == 0:
        return 0.0
    import dco
    points = [(presets["coarse"], presets["medium"], presets["fine"] + sign * correction) for sign in (0, 1)]
    before, after = dco.simulate(corner, corner.folder / "loop_dco", points, "preset_step", loaded=True)
    step = after[0] - before[0]
    if not step * correction > 0:
        raise ngspice.BenchError(f"a fine correction of {correction} codes moved the dco by {step / 1e3:.1f} kHz")
    return step


def window_frequency(dco_edges, window, name="the oscillator run's window"):
    """The dco's frequency over the edges inside a window."""
    inside = [edge for edge in dco_edges if window[0] <= edge <= window[1]]
    if len(inside) < 20:
        raise ngspice.BenchError(f"{len(inside)} dco edges in {name}, fewer than 20")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def start_problem(error, window=START_WINDOW):
    """Why a transistor run that started at error cannot judge the model, or None."""
    if not window[0] <= error <= window[1]:
        return (f"the transistor run started {error * 1e12:.2f} ps off, outside {window[0] * 1e12:g} to "
                f"{window[1] * 1e12:g} ps, so it did not start as designed")
    return None


def output_edges(times, out, outb, edge, vdd):
    """Rise of out and fall of outb (10 to 90%) at one divider edge, and when outb crosses half supply after out."""
    window = [index for index, time in enumerate(times) if edge - 300e-12 <= time <= edge + 300e-12]
    if len(window) < 4:
        raise ngspice.BenchError("too few samples around the divider's output edge")
    span = slice(window[0], window[-1] + 1)
    part = times[span]

    def only(values, level, rising):
        found = ngspice.crossings(part, values[span], level, rising)
        if len(found) != 1:
            raise ngspice.BenchError(f"{len(found)} crossings of {level:.3f} V near the divider's output edge")
        return found[0]

    rise = only(out, 0.9 * vdd, True) - only(out, 0.1 * vdd, True)
    fall = only(outb, 0.1 * vdd, False) - only(outb, 0.9 * vdd, False)
    skew = only(outb, 0.5 * vdd, False) - only(out, 0.5 * vdd, True)
    return {"out_rise": rise, "outb_fall": fall, "skew": skew}


def settling_run(corner, behavioural, presets, edges, high, rtl):
    """The settling run's calibration and its 100 cycles, with ckdiv high for high DCO periods; returns its errors
    and waveforms."""
    oscillator = {"preset_hz": presets["dco_hz"], "skew": edges["skew"], "high_periods": high,
                  "first_cycles": presets["dco_hz"] * (REFERENCE_PERIOD - LOGIC_DELAY)}
    release = RELEASE + REFERENCE_DELAY
    start = release + (START_EDGE + 5) * REFERENCE_PERIOD

    def simulate(name, stop):
        text, _ = wrapper(presets, oscillator)
        vvp = compile_logic(corner.folder, text, rtl, name)
        data = corner.folder / f"{name}.dat"
        ngspice.run(settling_deck(corner, behavioural, vvp, presets, edges, stop, data), name, corner.folder)
        times, dtc, divider, restart, ratio0, ratio1 = ngspice.table(data, 5)
        dtc_edges, divider_edges = compared_edges(times, dtc, divider, restart, corner.vdd / 2)
        if len(dtc_edges) <= START_EDGE:
            raise ngspice.BenchError(f"the {name} run ends before its start edge")
        return dtc_edges, divider_edges, (times, ratio0, ratio1)

    # the model's phase is linear in its first count, so one short run places the start error exactly
    dtc_edges, divider_edges, _ = simulate("settling_start", start)
    error = detector_errors(dtc_edges[START_EDGE:START_EDGE + 1], divider_edges)[0]
    oscillator["first_cycles"] += (SETTLING_START - error) * presets["dco_hz"]

    stop = dtc_edges[START_EDGE] + (RUN_CYCLES - 0.5) * REFERENCE_PERIOD
    dtc_edges, divider_edges, ratios = simulate("settling", stop)
    errors = detector_errors(dtc_edges[START_EDGE:], divider_edges)
    if len(errors) < RUN_CYCLES:
        raise ngspice.BenchError(f"the settling run holds {len(errors)} compared cycles, fewer than {RUN_CYCLES}")
    return {"errors": errors[:RUN_CYCLES], "dtc_edges": dtc_edges, "ratios": ratios,
            "first_cycles": oscillator["first_cycles"]}


def predict_start(corner, oscillator, settling, scale, horizon, start_error):
    """Divider release and reference shift that put the transistor run's start error at start_error.

    The dco edges of the oscillator run, stretched by scale for the corrected fine code, give the divider's
    edges for a release moved by whole dco periods; the settling run gives the ckdtc edges and the ratios."""
    edges = [edge * scale for edge in oscillator["dco_edges"]]
    period = (edges[-1] - edges[-21]) / 20
    target = settling["dtc_edges"][START_EDGE]
    times, ratio0, ratio1 = settling["ratios"]
    level = corner.vdd / 2

    def edge(index):
        if index < len(edges):
            return edges[index]
        return edges[-1] + (index - len(edges) + 1) * period

    # the divider's ratio register follows its inputs while held, so its first cycle is the oscillator
    # run's only if the logic drives 31 at the release
    best = None
    lowest = -int((oscillator["release"] - 15e-9) / period)
    for move in range(lowest, int(horizon / period)):
        release = oscillator["release"] + move * period
        index = oscillator["first"] + move
        when = edge(index) + oscillator["delay"]
        while when < target - REFERENCE_PERIOD / 2:
            index += ratio_at(times, ratio0, ratio1, when, level)
            when = edge(index) + oscillator["delay"]
        shift = when - target - start_error
        if ratio_at(times, ratio0, ratio1, release - shift, level) != 31:
            continue
        if best is None or abs(shift) < abs(best[1]):
            best = (release, shift)
    if best is None:
        raise ngspice.BenchError("no divider release meets a ratio of 31")
    return best


def transistor_run(corner, presets, rtl, release, shift, start, cycles, window, name="transistor"):
    """Every block on transistors, started near lock; returns errors, counts and power by supply."""
    counts = corner.folder / f"{name}_counts.txt"
    text, _ = wrapper(presets, counts=counts)
    vvp = compile_logic(corner.folder, text, rtl, name)
    stop = start + shift + (cycles + 0.5) * REFERENCE_PERIOD
    data = corner.folder / f"{name}.dat"
    log = ngspice.run(transistor_deck(corner, vvp, presets, shift, release, stop, data,
                                      stop - POWER_CYCLES * REFERENCE_PERIOD), name, corner.folder)
    columns = ngspice.table(data, TRANSISTOR_COLUMNS)
    times, dtc, divider, restart, ratio0, ratio1, lp, ln, late = columns[:9]
    fine = columns[10:20]
    level = corner.vdd / 2
    dtc_edges, divider_edges = compared_edges(times, dtc, divider, restart, level)
    dtc_edges = dtc_edges[START_EDGE:]
    errors = detector_errors(dtc_edges, divider_edges)

    # the last compared edge needs the fine code half a cycle after the next one
    errors, dtc_edges = errors[:-1], dtc_edges[:-1]
    samples = [edge + 4e-9 for edge in dtc_edges] + [dtc_edges[-1] + REFERENCE_PERIOD + 4e-9]
    fine_codes = [code_at(times, fine, when, level) for when in samples]
    decisions = [ngspice.sample(times, late, edge + DECISION_READ) > level for edge in dtc_edges]
    dco_edges = ngspice.cubic_crossings(times, [p - n for p, n in zip(lp, ln)], 0.0)
    counted = [edge for edge in divider_edges if dtc_edges[0] - REFERENCE_PERIOD / 2 < edge < dtc_edges[-1]]

    # the model's fine lag, reference and fine codes, from the run's own tank and ckdtc edges
    codes = [sum(1 << bit for bit, line in enumerate(fine) if line[index] > level) for index in range(len(times))]
    try:
        changes = agreement.fine_changes(times, codes)
        measured = {"fine_steps": agreement.fine_steps(dco_edges, changes, dtc_edges[0], end_s=times[-1]),
                    "ckdtc_hz": agreement.reference_rate(dtc_edges, TARGET_N),
                    "fine_hz": agreement.code_frequencies(dco_edges, changes, dtc_edges[0], times[-1])}
    except agreement.AgreementError as error:
        raise ngspice.BenchError(f"transistor run: {error}") from None
    ratios = [ratio_at(times, ratio0, ratio1, edge, level) for edge in counted[:-1]]
    # the counter is compared from the cycle before the first compared one, so that it covers every compared cycle
    counter, counter_cycles = counter_misses(logic_counts(counts), divider_edges, dtc_edges[0] - 2 * REFERENCE_PERIOD)
    if counter_cycles < cycles:
        raise ngspice.BenchError(f"the frequency counter was compared over {counter_cycles} cycles, "
                                 f"fewer than the {cycles} of the run")
    return {"errors": errors, "miscounts": miscounts(dco_edges, counted, ratios), "counter_misses": counter,
            "dco_hz": preset_frequency(times, dco_edges, fine, dtc_edges[0], level),
            "window_hz": window_frequency(dco_edges, window),
            "wrong_corrections": wrong_corrections(errors, decisions, fine_codes),
            "power": supply_power(log, corner.vdd), "cycles": len(errors), **measured}


def model_response(corner, presets, dco_hz, divider_delay, high, errors, measured=None):
    """model_error_pct of the model run from the presets at dco_hz and the run's first error, with ckdiv high for
    high DCO periods, and its trajectory; measured may hold the transistor run's fine step times, ckdtc rate and
    fine code frequencies."""
    bands = (presets["coarse"], presets["medium"], presets["fine"])
    measured = measured or {}
    try:
        return agreement.compare_run(corner.name, corner.temp, bands, dco_hz, presets["fine_gain_hz"],
                                     presets["medium_step_hz"], presets["dtc_codes"], presets["dtc_delays"],
                                     divider_delay, high, TARGET_N, errors, presets["table"],
                                     measured.get("fine_steps"), measured.get("ckdtc_hz"), measured.get("fine_hz"))
    except agreement.AgreementError as error:
        raise ngspice.BenchError(f"model comparison: {error}") from None


def block_response(corner, presets, blocks, divider_delay, high, errors):
    """model_error_pct of the model on block inputs alone, with ckdiv high for high DCO periods, and its
    trajectory."""
    bands = (presets["coarse"], presets["medium"], presets["fine"])
    try:
        return agreement.compare_blocks(corner.name, corner.temp, bands, blocks["fine_hz"], presets["fine_gain_hz"],
                                        presets["medium_step_hz"], presets["dtc_codes"], presets["dtc_delays"],
                                        divider_delay, high, TARGET_N, errors, presets["table"], blocks["lag_s"],
                                        blocks["reference_s"], blocks["dco_hz"])
    except agreement.AgreementError as error:
        raise ngspice.BenchError(f"model comparison: {error}") from None


def block_figures(presets, blocks, transistor_hz):
    """Printed figures of the block inputs, and the fine bench's preset frequency against the transistor run's
    own, read before its first compared edge."""
    preset = presets["fine"]
    try:
        line = agreement.fine_table(blocks["fine_hz"], preset)
    except agreement.AgreementError as error:
        raise ngspice.BenchError(f"block inputs: {error}") from None
    return {"fine_lag_ps": blocks["lag_s"] * 1e12,
            "fine_bench_gain_khz": (line[preset + 1] - line[preset]) / 1e3,
            "fine_bench_match_khz": (line[preset] - transistor_hz) / 1e3,
            "dco_drift_khz": (blocks["dco_hz"][-1] - blocks["dco_hz"][0]) / 1e3,
            "reference_drift_fs": drift_per_cycle(blocks["reference_s"]) * 1e15,
            "reference_buffer_drift_fs": drift_per_cycle([value for _, value in blocks["offsets"]],
                                                         blocks["compared"],
                                                         [time for time, _ in blocks["offsets"]]) * 1e15,
            "dtc_drift_fs": drift_per_cycle([value for _, value in blocks["delays"]], blocks["compared"],
                                            [time for time, _ in blocks["delays"]]) * 1e15}


def drift_per_cycle(values, compared=None, times=None):
    """Mean change a reference cycle of a drift, over the compared cycles: values at the compared cycles, or
    values at times, fitted over the span of compared."""
    if times is None:
        slope = (values[-1] - values[0]) / (len(values) - 1)
        return slope
    inside = [(time, value) for time, value in zip(times, values) if compared[0] - REFERENCE_PERIOD / 2 <= time
              <= compared[-1] + REFERENCE_PERIOD / 2]
    if len(inside) < 2:
        raise ngspice.BenchError("fewer than two drift points over the compared cycles")
    (first_time, first), (last_time, last) = inside[0], inside[-1]
    return (last - first) / (last_time - first_time) * REFERENCE_PERIOD


def picoseconds(values):
    return " ".join(f"{value * 1e12:.3f}" for value in values)


def parse(argv):
    parser = argparse.ArgumentParser(description="velspur closed loop")
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by stand-ins in the settling run (debugging only): "
                             + ", ".join(name for name in BLOCKS if name != "oscillator"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic sources")
    parser.add_argument("--settling-only", action="store_true", help="skip the oscillator and transistor runs")
    parser.add_argument("--divider-high-periods", type=float,
                        help="ckdiv's high time in DCO periods for a settling run alone, which has no oscillator run "
                             "to measure it")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor loop from the settling run's start error for its 100 cycles")
    options = parser.parse_args(argv)
    names = {name.strip() for name in options.behavioural.split(",") if name.strip()}
    unknown = sorted(name for name in names if name not in BLOCKS or name == "oscillator")
    if unknown:
        parser.error(f"unknown block {', '.join(unknown)}")
    if options.settling_only != (options.divider_high_periods is not None):
        parser.error("--divider-high-periods goes with --settling-only, and only with it")
    if options.divider_high_periods is not None and not 0 < options.divider_high_periods < min(RATIO_CODES.values()):
        parser.error(f"a divider high time of {options.divider_high_periods} DCO periods")
    options.blocks = frozenset(names)
    return options


def block_inputs(corner, presets, bench, first_edge, shift, cycles):
    """The model's inputs from block benches at the corner: the fine codes' frequencies and the fine lag from the
    fine bench, and the start-up drifts of the DCO and of the reference path over the compared cycles, each
    against its value at the first compared ckdtc edge."""
    import dtc
    bands = (presets["coarse"], presets["medium"], presets["fine"])
    compared = [first_edge + cycle * REFERENCE_PERIOD for cycle in range(cycles + BLOCK_SPARE_CYCLES)]
    stop = compared[-1] + REFERENCE_PERIOD
    curve = fine.startup(corner, corner.folder / "loop_startup", *bands, stop)
    code = presets["table"][len(presets["table"]) // 2]
    offsets, delays = dtc.reference_drift(corner, corner.folder / "loop_drift", code, stop, REFERENCE_DELAY + shift)
    try:
        fine_hz = fine.anchored(bench["frequencies"], bench["middles"], curve, compared[0])
        dco_hz = fine.at(curve, compared)
        launched = [(edge + delay, offset + delay) for (_, offset), (edge, delay) in zip(offsets, delays)]
        reference_s = fine.at(launched, compared)
    except fine.FineError as error:
        raise ngspice.BenchError(f"block inputs: {error}") from None
    return {"fine_hz": fine_hz, "lag_s": bench["lag_s"], "lags": bench["lags"], "dco_hz": list(dco_hz),
            "reference_s": list(reference_s), "offsets": offsets, "delays": delays, "compared": compared,
            "measured_hz": bench["frequencies"]}


def block_lines(blocks):
    return {"fine_bench_hz": " ".join(f"{code}:{hz:.1f}" for code, hz in sorted(blocks["fine_hz"].items())),
            "fine_bench_measured_hz": " ".join(f"{code}:{hz:.1f}" for code, hz in sorted(blocks["measured_hz"].items())),
            "fine_bench_lag_ps": f"{blocks['lag_s'] * 1e12:.1f}",
            "fine_bench_lags_ps": picoseconds(blocks["lags"]),
            "reference_drift_ps": picoseconds(blocks["reference_s"]),
            "dco_drift_hz": " ".join(f"{value:.1f}" for value in blocks["dco_hz"]),
            "first_edge_s": f"{blocks['compared'][0]:.6e}"}


def figures(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    corner = ngspice.Corner()
    presets = measured_presets(corner, options.blocks)
    cpu = {"presets": ngspice.cpu_seconds()}
    target = presets["frequency"]
    # the logic's inputs as the runs below wire them to velspur_top
    missing = unwired_inputs(wrapper(presets)[0], top_instance(), module_inputs(Path(options.rtl) / LOGIC_SOURCE.name),
                             subckt_ports(TOP_NETLIST, "velspur_top"))
    if missing:
        print(f"loop: the logic takes {', '.join(missing)} from no port of velspur_top", file=sys.stderr)
    result = {"unwired_inputs": len(missing)}

    # the dco of the transistor run, measured with its own devices and step, moves the fine preset
    edges = DEFAULT_EDGES
    divider_delay = 0.0
    high = options.divider_high_periods
    # the fine bench runs beside the settling run, and the block inputs beside the transistor run, because
    # neither needs the other's result and the bench's wall time sets the sign-off's
    side = ThreadPoolExecutor(max_workers=1)
    bench = None
    if not options.settling_only:
        oscillator = oscillator_run(corner, presets, options.rtl)
        correction = round((target - oscillator["frequency"]) / presets["fine_gain_hz"])
        presets["dco_hz"] = oscillator["frequency"] + fine_step(corner, presets, correction)
        presets["fine"] += correction
        cpu["oscillator"] = ngspice.cpu_seconds() - sum(cpu.values())
        bench = side.submit(fine.measure, corner, corner.folder / "loop_fine", presets["coarse"], presets["medium"],
                            presets["fine"])
        result["dco_error_khz"] = (presets["dco_hz"] - target) / 1e3
        edges = {key: oscillator[key] for key in DEFAULT_EDGES}
        divider_delay = oscillator["delay"]
        high = oscillator["high_periods"]
        result.update({"divider_skew_ps": edges["skew"] * 1e12, "divider_rise_ps": edges["out_rise"] * 1e12})
    settling = settling_run(corner, options.blocks | {"oscillator"}, presets, edges, high, options.rtl)
    result["lock_error_ps"] = lock_error(settling["errors"]) * 1e12
    if bench is not None:
        bench = bench.result()
    cpu["settling_and_fine"] = ngspice.cpu_seconds() - sum(cpu.values())

    # the phase model runs at exactly the preset frequency and fine gain
    settling_pct, settling_model = model_response(corner, presets, presets["dco_hz"], divider_delay, high,
                                                  settling["errors"])
    result["settling_model_error_pct"] = settling_pct
    record = {"corner": corner.name, "temperature_c": f"{corner.temp:g}", "word": f"{TARGET_N:.6f}",
              "divider_high_periods": f"{high:.6f}",
              "settling_errors_ps": picoseconds(settling["errors"]),
              "settling_model_errors_ps": picoseconds(settling_model),
              "settling_first_cycles": f"{settling['first_cycles']:.6f}"}

    if not options.settling_only:
        scale = oscillator["frequency"] / presets["dco_hz"]
        horizon = settling["dtc_edges"][START_EDGE] - oscillator["release"]
        start_error, cycles = (SETTLING_START, RUN_CYCLES) if options.full else (TRANSISTOR_START, TRANSISTOR_CYCLES)
        release, shift = predict_start(corner, oscillator, settling, scale, horizon, start_error)
        blocks = side.submit(block_inputs, corner, presets, bench, settling["dtc_edges"][START_EDGE] + shift, shift,
                             cycles)
        transistor = transistor_run(corner, presets, options.rtl, release, shift, settling["dtc_edges"][START_EDGE],
                                    cycles, oscillator["window"])
        blocks = blocks.result()
        cpu["transistor_and_blocks"] = ngspice.cpu_seconds() - sum(cpu.values())
        errors = transistor["errors"]
        # a run whose error never crosses zero is judged by its largest error, which the rows on its
        # corrections then explain
        settled = after_first_crossing(errors)
        if settled is None:
            settled = max(abs(error) for error in errors)
        result.update({"miscounts": transistor["miscounts"], "wrong_corrections": transistor["wrong_corrections"],
                       "counter_misses": transistor["counter_misses"],
                       "transistor_start_ps": errors[0] * 1e12, "transistor_error_ps": settled * 1e12,
                       "dco_match_khz": (transistor["window_hz"] - presets["dco_hz"]) / 1e3,
                       "transistor_cycles": transistor["cycles"],
                       "power_mw": sum(transistor["power"].values())})
        result.update({f"power_{name}_mw": value for name, value in transistor["power"].items()})
        if options.full:
            result["full_lock_error_ps"] = lock_error(errors) * 1e12
        record.update(block_lines(blocks))
        record.update({"transistor_errors_ps": picoseconds(errors), "transistor_dco_hz": f"{transistor['dco_hz']:.1f}",
                       "oscillator_window_hz": f"{transistor['window_hz']:.1f}",
                       "divider_delay_s": f"{divider_delay:.6e}", "divider_release_s": f"{release:.6e}",
                       "reference_shift_s": f"{shift:.4e}",
                       "transistor_fine_steps_ps": picoseconds(transistor["fine_steps"]),
                       "transistor_ckdtc_hz": f"{transistor['ckdtc_hz']:.3f}",
                       "transistor_fine_hz": " ".join(f"{code}:{hz:.1f}"
                                                      for code, hz in sorted(transistor["fine_hz"].items()))})

        # the record is written first, so that a failed comparison leaves its inputs behind
        write_record(corner, record, presets, options, cpu)
        result.update(block_figures(presets, blocks, transistor["dco_hz"]))
        # a run that missed its start still counts its cycles and corrections, but gives no model comparison,
        # so the row on model_error_pct fails for want of its figure
        problem = None if options.full else start_problem(errors[0])
        if problem:
            print(f"loop: {problem}; model_error_pct is not given", file=sys.stderr)
            record["model_comparison"] = f"not made: {problem}"
        else:
            model_pct, model = block_response(corner, presets, blocks, divider_delay, high, errors)
            result["model_error_pct"] = model_pct
            result["model_decision_margin_ps"] = agreement.decision_margin(model) * 1e12
            record["model_errors_ps"] = picoseconds(model)
            fitted_pct, fitted = model_response(corner, presets, transistor["dco_hz"], divider_delay, high, errors,
                                                transistor)
            result["model_error_fitted_pct"] = fitted_pct
            record["model_fitted_errors_ps"] = picoseconds(fitted)

    side.shutdown()
    write_record(corner, record, presets, options, cpu)
    result["cpu_s"] = ngspice.cpu_seconds()
    return result


def write_record(corner, record, presets, options, cpu):
    """The run record beside the waveforms: every input of the model comparison, and no figure."""
    record = dict(record)
    record.update({f"cpu_{name}_s": f"{value:.1f}" for name, value in cpu.items()})
    record.update({key: presets[key] for key in ("coarse", "medium", "fine", "fine_gain_hz", "dco_hz",
                                                 "medium_step_hz")})
    record["table"] = " ".join(str(entry) for entry in presets["table"])
    record["dtc_codes"] = " ".join(str(code) for code in presets["dtc_codes"])
    record["dtc_delays_ps"] = picoseconds(presets["dtc_delays"])
    record["stand_ins"] = ",".join(sorted(options.blocks | {"oscillator"}))
    (corner.folder / "loop_record.txt").write_text("".join(f"{key} {value}\n" for key, value in record.items()))


if __name__ == "__main__":
    ngspice.main(figures)
