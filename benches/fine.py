"""Fine bank in the loop's surroundings: frequency at the fine codes near a preset, and the fine lag."""

import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import div  # noqa: E402
import ngspice  # noqa: E402
from velspur import agreement  # noqa: E402

FINE_BITS = 10
FINE_TOP = (1 << FINE_BITS) - 1

# the logic's clock and the path from it to the fine pins, as in the loop deck. the clock runs faster than the
# reference to keep the deck short, which moves no lag, because each lag counts from its own edge
CLOCK_PERIOD = 7e-9
CLOCK_START = 5e-9
CLOCK_EDGE = 60e-12
CLOCK_LOAD = "50f"
BRIDGE_DELAY = 10e-12
LOGIC_DELAY = 392.5e-12
DRIVE_EDGE = 80e-12

# the divider is released once the tank has started, as the loop bench releases it
DIVIDER_RELEASE = 8e-9
DCO_COMMON_MODE = 0.36
DCO_KICK = 0.3

# codes as offsets from the preset, each held for one clock period from the edge that applies it; the steps
# run both ways and are 20 to 40 codes, larger than the loop's proportional step, so that each step's time
# stands well clear of the edges' scatter
HOLD_EDGES = 1
OFFSETS = (-40, -20, 20, 0, 40)
# a step each way, for a bench that needs the lag alone
LAG_OFFSETS = (-20, 20)

# the tank is read from this long after a code change to the next change, and a step time comes from lines
# through the edges before the change and from 3 to 6 ns after it
SETTLE = 3e-9
BEFORE = (-3.5e-9, -0.3e-9)
AFTER = (3e-9, 6e-9)
MINIMUM_EDGES = 8

# the divider's input level is read at the preset, after the tank has settled from its kick and before the
# divider's release, while its input stage loads the tank as in the tank level run
LEVEL_FROM = 4e-9

# start-up drift of the DCO alone, read in windows from the first
STARTUP_FROM = 5e-9
STARTUP_WINDOW = 5e-9

KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_2")


class FineError(Exception):
    pass


def schedule(preset, offsets=OFFSETS, hold_edges=HOLD_EDGES):
    """(clock edge index, code) for the preset and each code after it."""
    codes = [preset + offset for offset in offsets]
    if any(not 0 <= code <= FINE_TOP for code in [preset] + codes):
        raise FineError(f"fine codes {min(codes)} to {max(codes)} about {preset} leave 0 to {FINE_TOP}")
    return [(0, preset)] + [(hold_edges + index, code) for index, code in enumerate(codes)]


def sequencer(steps):
    """A module that drives the fine code of each step from its clock edge, for the co-simulation."""
    lines = ["`timescale 1ps/1fs", "",
             f"module velspur_fine_bench(input [0:0] in_bits, output reg [{FINE_BITS - 1}:0] out0);",
             "  integer count = -1;", f"  initial out0 = {FINE_BITS}'d{steps[0][1]};", "",
             "  always @(posedge in_bits[0]) begin", "    count = count + 1;", "    case (count)"]
    lines += [f"      {edge}: out0 <= {FINE_BITS}'d{code};" for edge, code in steps[1:]]
    lines += ["      default: ;", "    endcase", "  end", "endmodule", ""]
    return "\n".join(lines)


def compile_sequencer(folder, steps, name="fine_sequencer"):
    path = Path(folder) / f"{name}.sv"
    path.write_text(sequencer(steps))
    command = ["iverilog", "-g2012", "-s", "velspur_fine_bench", "-o", str(Path(folder) / f"{name}.vvp"), str(path)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ngspice.BenchError("iverilog is not on the PATH") from None
    if done.returncode != 0:
        raise ngspice.BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return f"{name}.vvp"


def static_lines(coarse, medium):
    levels = [(f"coarse{bit}", (coarse >> bit) & 1) for bit in range(4)]
    levels += [(f"medium{bit}", (medium >> bit) & 1) for bit in range(5)]
    levels += [("ratio0", 1), ("ratio1", 0)]
    return "\n".join(f"xhold_{name} {'vdd_dig' if level else 0} 0 0 vdd_dig vdd_dig {name} sky130_fd_sc_hd__buf_2"
                     for name, level in levels)


def deck(corner, coarse, medium, vvp, stop, data):
    """The DCO with the loads and step control of the loop deck, its fine lines driven from the logic's clock
    through the loop's bridges, co-simulation delay and kit buffers."""
    vdd = corner.vdd
    middle = DCO_COMMON_MODE * vdd
    fine = " ".join(f"fine_pin{bit}" for bit in range(FINE_BITS))
    digital = " ".join(f"d_fine{bit}" for bit in reversed(range(FINE_BITS)))
    analog = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
    buffers = "\n".join(f"xbuf_fine{bit} fine{bit} 0 0 vdd_dig vdd_dig fine_pin{bit} sky130_fd_sc_hd__buf_2\n"
                        f"cw_fine_pin{bit} fine_pin{bit} 0 5f" for bit in range(FINE_BITS))
    first = CLOCK_START
    return f"""* velspur fine bank in the loop's surroundings
{corner.includes("velspur_div")}
{ngspice.kit_cells(*KIT_CELLS)}
{ngspice.TRANSIENT_OPTIONS}
.option klu

vdco vdd_dco 0 {{vdd}}
vdiv vdd_div 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vout vdd_out 0 {{vdd}}
vbbpd vdd_bbpd 0 {{vdd}}
vdig vdd_dig 0 {{vdd}}

* oscillator, divider, output buffer and detector inputs as the top level places them
xdco lp ln outp outn coarse0 coarse1 coarse2 coarse3 medium0 medium1 medium2 medium3 medium4
+ {fine} ib_dco vdd_dco 0 velspur_dco
xcoil lp ln 0 velspur_coil
xdiv outp ratio_pin0 ratio_pin1 restart_pin ckdiv ckdivb vdd_div 0 velspur_div
xoutbuf outp outn ckout vdd_out 0 velspur_outbuf
xbbpd 0 ckdivb ckdiv q qb vdd_bbpd 0 velspur_bbpd
xbias ib_dco ib_dtc ib_ref ib_out vdd_bias 0 velspur_bias
cw_outp outp 0 10f
cw_outn outn 0 10f
{div.output_loads("ckdiv", "ckdivb", "vdd_dig")}
cw_ckout ckout 0 20f
cserializer ckout 0 20f
.ic v(lp)={middle + DCO_KICK / 2:.4f} v(ln)={middle - DCO_KICK / 2:.4f}

* static controls, ratio 31
{static_lines(coarse, medium)}
xbuf_ratio0 ratio0 0 0 vdd_dig vdd_dig ratio_pin0 sky130_fd_sc_hd__buf_2
xbuf_ratio1 ratio1 0 0 vdd_dig vdd_dig ratio_pin1 sky130_fd_sc_hd__buf_2
xbuf_restart restart 0 0 vdd_dig vdd_dig restart_pin sky130_fd_sc_hd__buf_2
cw_ratio_pin0 ratio_pin0 0 5f
cw_ratio_pin1 ratio_pin1 0 5f
cw_restart_pin restart_pin 0 5f
vrestart restart 0 pwl(0 {{vdd}} {DIVIDER_RELEASE:.6e} {{vdd}} {DIVIDER_RELEASE + DRIVE_EDGE:.6e} 0)

* logic clock through the loop's root buffer, and the fine code through its bridges and buffers
vclock ckref 0 pulse(0 {{vdd}} {first - CLOCK_EDGE / 0.8 / 2:.6e} {CLOCK_EDGE / 0.8:.4e} {CLOCK_EDGE / 0.8:.4e}
+ {CLOCK_PERIOD / 2 - CLOCK_EDGE / 0.8:.6e} {CLOCK_PERIOD:.6e})
xbuf_ckref ckref 0 0 vdd_dig vdd_dig ckref_logic sky130_fd_sc_hd__clkbuf_2
cw_ckref_logic ckref_logic 0 {CLOCK_LOAD}
abridge [ckref_logic] [d_clock] logic_in
alogic [d_clock] [{digital}] logic_core
adrive [{digital}] [{analog}] logic_out
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g})
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={DRIVE_EDGE:g} t_fall={DRIVE_EDGE:g})
.model logic_core d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:g}
{buffers}

.save v(lp) v(ln) v(ckref) v(outp)
.control
tran {ngspice.MAX_STEP:g} {stop:.6e} 0 {ngspice.MAX_STEP:g}
wrdata {data} v(lp) v(ln) v(ckref) v(outp)
.endc
.end
"""


def startup_deck(corner, coarse, medium, fine, stop, data):
    """The DCO alone from the loop deck's start, its loads replaced by MIM capacitors of their input size, for the
    slow drift of its frequency after start-up."""
    import dco
    vdd = corner.vdd
    middle = DCO_COMMON_MODE * vdd
    levels = [(f"coarse{bit}", (coarse >> bit) & 1) for bit in range(4)]
    levels += [(f"medium{bit}", (medium >> bit) & 1) for bit in range(5)]
    levels += [(f"fine_pin{bit}", (fine >> bit) & 1) for bit in range(FINE_BITS)]
    holds = "\n".join(f"xhold_{name} {'vdd_dig' if level else 0} 0 0 vdd_dig vdd_dig {name} sky130_fd_sc_hd__buf_2"
                      for name, level in levels)
    pins = " ".join(name for name, _ in levels)
    return f"""* velspur dco drift after start-up
{corner.includes()}
{ngspice.kit_cells(KIT_CELLS[0])}
{ngspice.TRANSIENT_OPTIONS}
.option klu

vdco vdd_dco 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vdig vdd_dig 0 {{vdd}}
xdco lp ln outp outn {pins} ib_dco vdd_dco 0 velspur_dco
xcoil lp ln 0 velspur_coil
xbias ib_dco ib_dtc ib_ref ib_out vdd_bias 0 velspur_bias
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w={dco.LOAD_P_MIM_UM} l={dco.LOAD_P_MIM_UM}
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w={dco.LOAD_N_MIM_UM} l={dco.LOAD_N_MIM_UM}
{holds}
.ic v(lp)={middle + DCO_KICK / 2:.4f} v(ln)={middle - DCO_KICK / 2:.4f}

.save v(lp) v(ln)
.control
tran {ngspice.MAX_STEP:g} {stop:.6e} 0 {ngspice.MAX_STEP:g}
wrdata {data} v(lp) v(ln)
.endc
.end
"""


# analysis

def numbers(values, what):
    try:
        return agreement.numbers(values, what)
    except agreement.AgreementError as error:
        raise FineError(str(error)) from None


def window_frequency(edges_s, start_s, stop_s):
    """Edges per second over the edges inside a window."""
    edges = numbers(edges_s, "DCO edges")
    inside = edges[(edges >= start_s) & (edges <= stop_s)]
    if len(inside) < MINIMUM_EDGES:
        raise FineError(f"{len(inside)} DCO edges from {start_s * 1e9:.2f} to {stop_s * 1e9:.2f} ns, "
                        f"fewer than {MINIMUM_EDGES}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def step_time(edges_s, change_s, before=BEFORE, after=AFTER):
    try:
        return float(agreement.step_time(edges_s, change_s, before, after))
    except agreement.AgreementError as error:
        raise FineError(str(error)) from None


def clock_edges(times_s, clock, level):
    edges = ngspice.crossings(list(times_s), list(clock), level, True)
    if not edges:
        raise FineError("the logic's clock never rose")
    return edges


def measure_run(times_s, tank, clock, level, steps, period=CLOCK_PERIOD):
    """Frequency at every code that the schedule changes to, the middle of the window it was read in, and the
    lag of each change from its clock edge.

    steps holds (clock edge index, code); edge 0 is the first rising edge of the clock, and the first step is
    the start-up code, which is not read."""
    edges = ngspice.cubic_crossings(list(times_s), list(tank), 0.0)
    clocks = clock_edges(times_s, clock, level)
    if len(clocks) < steps[-1][0] + 1:
        raise FineError(f"the clock rose {len(clocks)} times, fewer than the {steps[-1][0] + 1} the codes need")
    frequencies, middles, lags = {}, {}, []
    for index, (edge, code) in enumerate(steps[1:], 1):
        if code in frequencies:
            raise FineError(f"fine code {code} comes twice in the schedule")
        stop = clocks[steps[index + 1][0]] if index + 1 < len(steps) else clocks[edge] + period
        frequencies[code] = window_frequency(edges, clocks[edge] + SETTLE, stop)
        middles[code] = (clocks[edge] + SETTLE + stop) / 2
        lags.append(step_time(edges, clocks[edge]) - clocks[edge])
    return frequencies, middles, lags


def measure(corner, folder, coarse, medium, preset, offsets=OFFSETS, level=False):
    """The fine codes' frequencies with the middle of each one's window and the fine lag at the corner, and with
    level the level of outp (the divider's input) at the preset while the divider is held in restart."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        steps = schedule(preset, offsets)
    except FineError as error:
        raise ngspice.BenchError(str(error)) from None
    vvp = compile_sequencer(folder, steps)
    stop = CLOCK_START + (steps[-1][0] + 1) * CLOCK_PERIOD
    data = folder / "fine.dat"
    ngspice.run(deck(corner, coarse, medium, vvp, stop, data), "fine", folder)
    times, lp, ln, clock, outp = ngspice.table(data, 4)
    tank = numpy.asarray(lp) - numpy.asarray(ln)
    try:
        frequencies, middles, lags = measure_run(times, tank, clock, corner.vdd / 2, steps)
        found = preset_level(times, outp, clock, corner.vdd / 2) if level else None
    except FineError as error:
        raise ngspice.BenchError(f"fine bench: {error}") from None
    return {"frequencies": frequencies, "middles": middles, "lags": lags, "lag_s": float(numpy.mean(lags)),
            "level": found}


def preset_level(times_s, outp, clock, level, start=LEVEL_FROM, stop=DIVIDER_RELEASE):
    """Level (div.Level) of outp over whole cycles from start to stop or the first code change's clock edge,
    whichever comes first."""
    clocks = clock_edges(times_s, clock, level)
    if len(clocks) < 2:
        raise FineError("the run holds no code change")
    stop = min(stop, clocks[1])
    if stop <= start:
        raise FineError("the run holds no preset window to read the tank's level in")
    window = [(float(time), float(value)) for time, value in zip(times_s, outp) if time <= stop]
    try:
        return div.level_of(*zip(*window), settle=start)
    except ngspice.BenchError as error:
        raise FineError(f"the tank's level at the preset: {error}") from None


def startup(corner, folder, coarse, medium, fine, stop, window=STARTUP_WINDOW):
    """(middle, Hz) of the DCO alone over successive windows from the loop deck's start to stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "startup.dat"
    ngspice.run(startup_deck(corner, coarse, medium, fine, stop, data), "startup", folder)
    times, lp, ln = ngspice.table(data, 2)
    edges = ngspice.cubic_crossings(times, [p - n for p, n in zip(lp, ln)], 0.0)
    try:
        return drift_curve(edges, STARTUP_FROM, stop, window)
    except FineError as error:
        raise ngspice.BenchError(f"start-up run: {error}") from None


def drift_curve(edges_s, start_s, stop_s, window):
    """(middle, Hz) over successive windows of the edges from start_s to stop_s."""
    found = []
    while start_s + window <= stop_s:
        found.append((start_s + window / 2, window_frequency(edges_s, start_s, start_s + window)))
        start_s += window
    if len(found) < 2:
        raise FineError("the run holds fewer than two windows")
    return found


def at(curve, times_s):
    """A (time, value) curve at the given times, interpolated linearly; times outside it fail."""
    if len(curve) < 2:
        raise FineError("a curve needs two points or more")
    known, values = (numbers(column, "curve") for column in zip(*curve))
    times = numbers(times_s, "times")
    if numpy.any(numpy.diff(known) <= 0):
        raise FineError("the curve's times do not rise")
    if times.min() < known[0] or times.max() > known[-1]:
        raise FineError(f"times from {times.min() * 1e9:.2f} to {times.max() * 1e9:.2f} ns leave the curve's "
                        f"{known[0] * 1e9:.2f} to {known[-1] * 1e9:.2f} ns")
    return numpy.interp(times, known, values)


def anchored(frequencies, middles, curve, when):
    """Each fine code's frequency moved from the middle of its window to when, by the DCO's start-up drift."""
    codes = sorted(frequencies)
    if sorted(middles) != codes:
        raise FineError("each fine code needs the middle of its window")
    moves = at(curve, [when] + [middles[code] for code in codes])
    return {code: frequencies[code] + moves[0] - move for code, move in zip(codes, moves[1:])}
