"""Edge testbench for the reference buffer, the bang-bang detector and the output buffer."""


import math
import re
import sys

import div
import ngspice

REF_PERIOD = 10e-9
REF_CYCLES = 12
REF_MEASURED = 4

DCO_FREQUENCY = 3.125e9
DCO_CYCLES = 30
DCO_MEASURED = 12
OUT_LOAD = 40e-15

# detector, driven by the divider's own output stage
# one divider run records the output flop's clock and data, and the search replays windows of it into the stage
TEST_RATIOS = [31, 30, 31, 32]
REPLAY_FROM = 2
# the tail holds the whole output pulse after the last edge, about 18 periods at ss, and the latest early read
RECORD_TAIL = 8e-9
RECORDED = ("cko", "ckob", "dn")
OUTPUT_INPUTS = RECORDED + ("rstb",)
OUTPUT_PINS = ("out", "outb")
SLOT_PERIODS = 16
SLOT_BEFORE = 9
SLOT_MATCH = 100e-12
PULSE_MARGIN = 150e-12
READ_MARGIN = 300e-12
JOIN_STEP = 0.05
COARSE_POINTS = 9
FINE_POINTS = 4
COARSE_SPAN_PS = 160.0
MARGIN_PS = 3.0
RESOLUTION_PS = 0.3
INTERLEAVE_PS = 0.5
MAX_RUNS = 6
CLOCK_HIGH = 1.2e-9
CLOCK_RISE = 30e-12
PRESET_LATE = 2.6e-9
PRESET_HIGH = 0.4e-9
PROBE_CLOCK = 1e-9
DECISION_TIME = 1e-9
DECISION_MARGIN_PS = 1.0
SOURCE_OHM = 100
DETECTOR_STEP = ngspice.MAX_STEP

# early divider edges, each read once per ratio class
EARLY_LEADS = (3.0e-9, 1.5e-9, 0.6e-9)
EARLY_MATCH_PS = 50.0


def cell(name, a, y, supply):
    return f"{a} 0 0 {supply} {supply} {y} sky130_fd_sc_hd__{name}"


def duty(times, values, level, start):
    rising = [t for t in ngspice.crossings(times, values, level, True) if t >= start]
    falling = [t for t in ngspice.crossings(times, values, level, False) if t >= start]
    if len(rising) < 3:
        raise ngspice.BenchError("too few edges to measure duty cycle")
    highs, periods = [], []
    for first, second in zip(rising, rising[1:]):
        fall = [t for t in falling if first < t < second]
        if len(fall) != 1:
            raise ngspice.BenchError("output is not a clean square wave")
        highs.append(fall[0] - first)
        periods.append(second - first)
    mean = sum(periods) / len(periods)
    if any(abs(period - mean) > 0.1 * mean for period in periods):
        raise ngspice.BenchError("output period is irregular")
    return 100.0 * sum(highs) / sum(periods)


def rise_time(times, values, low, high, start):
    lows = [t for t in ngspice.crossings(times, values, low, True) if t >= start]
    highs = [t for t in ngspice.crossings(times, values, high, True) if t >= start]
    if not lows or not highs:
        raise ngspice.BenchError("no rising edge found")
    later = [t for t in highs if t > lows[0]]
    if not later:
        raise ngspice.BenchError("rising edge does not complete")
    return later[0] - lows[0]


# reference buffer

def reference_buffer(corner, cells):
    stop = REF_CYCLES * REF_PERIOD
    start = stop - REF_MEASURED * REF_PERIOD
    data = corner.folder / "refbuf.dat"
    deck = f"""* velspur_refbuf duty and edge
{corner.includes()}
{cells}
{ngspice.TRANSIENT_OPTIONS}

* 0.8 vpp sine through 50 ohm
vsine source 0 sin(0 0.4 {1 / REF_PERIOD:g})
rsource source in 50
cpad in 0 100f

vsupply vdd 0 {{vdd}}
vlogic vdd_load 0 {{vdd}}
xrefbuf in ckref vdd 0 velspur_refbuf

* dtc input and logic clock buffer
xdtc {cell("inv_4", "ckref", "ckdtc_in", "vdd_load")}
xclock {cell("clkbuf_4", "ckref", "ckref_tree", "vdd_load")}
cw_ckref ckref 0 10f
cw_dtc ckdtc_in 0 10f
cw_tree ckref_tree 0 20f

.control
tran 2p {stop:g} 0 {ngspice.MAX_STEP:g}
meas tran supply avg i(vsupply) from={start:g} to={stop:g}
wrdata {data} v(ckref)
.endc
.end
"""
    log = ngspice.run(deck, "refbuf", corner.folder)
    supply = ngspice.measures(log, "supply")["supply"]
    times, values = ngspice.table(data, 1)
    return {
        "refbuf_duty_pct": duty(times, values, corner.vdd / 2, start),
        "refbuf_rise_ps": rise_time(times, values, 0.2 * corner.vdd, 0.8 * corner.vdd, start) * 1e12,
        "refbuf_power_mw": -supply * corner.vdd * 1e3,
    }


# detector

def pulses(starts, widths, vdd, rise=CLOCK_RISE):
    """PWL text for pulses that start rising at each start time, with widths measured from that time."""
    points = [(0.0, 0.0)]
    for start, width in sorted(zip(starts, widths)):
        if start <= points[-1][0] + rise:
            raise ngspice.BenchError(f"clock pulses overlap at {start * 1e9:.3f} ns")
        points += [(start, 0.0), (start + rise, vdd), (start + width, vdd), (start + width + rise, 0.0)]
    return " ".join(f"{time:.10e} {level:g}" for time, level in points)


def pwl_lines(points, per_line=6):
    """PWL pairs as deck continuation lines."""
    words = [f"{time:.6e} {value:.5g}" for time, value in points]
    return "\n".join("+ " + " ".join(words[index:index + per_line]) for index in range(0, len(words), per_line))


def mos_lines(text, cell):
    """Transistor and wire-load lines of one subcircuit, as (line, nodes, gate) with gate None for a capacitor."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            return lines
        if words[0].startswith("+"):
            raise ngspice.BenchError(f"{cell}: continuation lines are not read")
        name = words[0].lower()
        if name.startswith("x") and len(words) > 5 and re.match(r"sky130_fd_pr__[np]fet", words[5]):
            drain, gate, source = words[1:4]
            lines.append((" ".join(words), {drain, source}, gate))
        elif name.startswith("cw_") and len(words) == 4:
            lines.append((" ".join(words), {words[1], words[2]}, None))
    raise ngspice.BenchError(f"no subcircuit {cell} ending in .ends")


def output_stage(text, outputs=OUTPUT_PINS, inputs=OUTPUT_INPUTS, supplies=("vdd", "vss")):
    """The divider's output stage as its own subcircuit: every transistor whose channel reaches out or outb
    back to the output flop's clock and data, and every gate load on those nodes."""
    devices = mos_lines(text, "velspur_div")
    nodes, chosen = set(outputs), []
    growing = True
    while growing:
        growing = False
        for device in devices:
            _, channel, gate = device
            if device in chosen or gate is None or not channel & nodes:
                continue
            chosen.append(device)
            for node in channel | {gate}:
                if node not in inputs and node not in supplies and node not in nodes:
                    nodes.add(node)
                    growing = True
    loads = [device for device in devices if device not in chosen and device[2] in nodes]
    wires = [device for device in devices if device[2] is None and device[1] <= nodes | set(supplies)]
    driven = {node for _, channel, _ in chosen + loads for node in channel}
    gates = {gate for _, _, gate in chosen + loads}
    loose = gates - driven - set(inputs) - set(supplies)
    if loose:
        raise ngspice.BenchError(f"the divider's output stage has gates outside it: {', '.join(sorted(loose))}")
    reached = gates | {node for _, channel, _ in chosen for node in channel}
    if not set(inputs) <= reached:
        raise ngspice.BenchError(f"the divider's output stage does not take {', '.join(sorted(set(inputs) - reached))}")
    if not any(device[2] is None for device in wires):
        raise ngspice.BenchError("the divider's output stage has no wire load on its outputs")
    ports = " ".join(list(inputs) + list(outputs) + list(supplies))
    body = "\n".join(line for line, _, _ in chosen + loads + wires)
    return f".subckt divider_output {ports}\n{body}\n.ends divider_output"


def detector_clock(source):
    """Deck lines of the ckdtc stand-in: a kit buffer into copies of the dtc's last two stages and their wire,
    so that the clock edge into the detector is as slow as in the loop."""
    return f"""vclock clock_source 0 pwl({source})
rclock clock_source clock_in {SOURCE_OHM}
xclock {cell("buf_2", "clock_in", "clock_buffered", "vdd_logic")}
xgain2n gain2 clock_buffered 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain2p gain2 clock_buffered vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn ckdtc gain2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutp ckdtc gain2 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_gain2 gain2 0 1f
cw_ckdtc ckdtc 0 15f"""


DETECTOR_LOADS = f"""xbbpd ckdtc ckdivb ckdiv q qb vdd_bbpd 0 velspur_bbpd

* the logic's clock buffer on ckdtc, as in velspur_top
xbuf_ckdtc {cell("clkbuf_2", "ckdtc", "ckdtc_logic", "vdd_logic")}
cw_ckdtc_logic ckdtc_logic 0 10f

* logic input and the matching load
xlate {cell("buf_2", "q", "late", "vdd_logic")}
xload_qb {cell("buf_2", "qb", "qb_load", "vdd_logic")}
cw_late late 0 10f
cw_qb_load qb_load 0 2f"""


def recording_deck(corner, cells, name, ratios, level, stop):
    vdd = corner.vdd
    phase = div.Phase(div.FREQUENCY)
    _, changes = div.schedule(phase, ratios, div.RATIO_DELAY)
    line0 = div.pwl([div.CODES[ratio][0] for ratio in ratios], changes, vdd)
    line1 = div.pwl([div.CODES[ratio][1] for ratio in ratios], changes, vdd)
    recorded = " ".join(f"v(xdiv.{node})" for node in RECORDED)
    return f"""* divider output stage inputs for the detector replay
{corner.includes("velspur_div")}
{cells}
{ngspice.TRANSIENT_OPTIONS}

vdivider vdd_div 0 {{vdd}}
vdetector vdd_bbpd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* tank level through the feed
vtank tank 0 sin({level.common:.4g} {level.amplitude:.4g} {div.FREQUENCY:.6g})
rfeed tank in {div.FEED}
cw_feed in 0 {div.FEED_WIRE}

* divider controls from the logic
vrestart restart_drive 0 pwl(0 {vdd:.4g} {div.RELEASE:.4e} {vdd:.4g} {div.RELEASE + 100e-12:.4e} 0)
vratio0 ratio0_drive 0 pwl({line0})
vratio1 ratio1_drive 0 pwl({line1})
xbuf_restart {cell("buf_2", "restart_drive", "restart", "vdd_logic")}
xbuf_ratio0 {cell("buf_2", "ratio0_drive", "ratio0", "vdd_logic")}
xbuf_ratio1 {cell("buf_2", "ratio1_drive", "ratio1", "vdd_logic")}
cw_restart restart 0 5f
cw_ratio0 ratio0 0 5f
cw_ratio1 ratio1 0 5f

xdiv in ratio0 ratio1 restart ckdiv ckdivb vdd_div 0 velspur_div
{div.output_loads("ckdiv", "ckdivb", "vdd_logic")}

* one clock pulse while the divider rests gives the clock buffer's delay
{detector_clock(pulses([PROBE_CLOCK], [CLOCK_HIGH], vdd))}
{DETECTOR_LOADS}

.control
tran 1p {stop:.6e} 0 {DETECTOR_STEP:g}
wrdata {name}.dat {recorded} v(ckdiv) v(ckdtc)
.endc
.end
"""


class Recording:
    """The output stage's inputs over a divider run, and around each test edge a window start on the period grid
    with the edge and the fall of the output pulse after it, both timed from that start."""

    def __init__(self, times, inputs, divider, clock, vdd, ratios):
        self.times, self.inputs, self.vdd = times, inputs, vdd
        clocks = ngspice.crossings(times, clock, vdd / 2, True)
        if len(clocks) != 1:
            raise ngspice.BenchError(f"the recording's clock probe gave {len(clocks)} edges, 1 expected")
        self.buffer_delay = clocks[0] - PROBE_CLOCK
        rising = [t for t in ngspice.crossings(times, divider, vdd / 2, True) if t > div.RELEASE]
        falling = [t for t in ngspice.crossings(times, divider, vdd / 2, False) if t > div.RELEASE]
        if len(rising) < len(ratios) + 1:
            raise ngspice.BenchError(f"the divider gave {len(rising)} edges, {len(ratios) + 1} expected")
        period = 1 / div.FREQUENCY
        self.windows = {}
        for index in range(REPLAY_FROM, len(ratios) + 1):
            ratio, edge = ratios[index - 1], rising[index]
            start = (round(edge / period) - SLOT_BEFORE) * period
            fall = next((t for t in falling if t > edge), None)
            if start < times[0] or fall is None or max(start + SLOT_PERIODS * period, fall + PULSE_MARGIN) > times[-1]:
                raise ngspice.BenchError(f"the recording does not hold the window of the edge ending a {ratio}")
            self.windows.setdefault(ratio, (start, edge - start, fall - start))

    def replay(self, slots, placed):
        """PWL points of each input for the recorded windows of slots, each at its (begin, span) in the replay.

        Each join must find the inputs where the window before it left them, so that no input steps there."""
        points = [[] for _ in self.inputs]
        left = None
        for ratio, (begin, span) in zip(slots, placed):
            start = self.windows[ratio][0]
            if start + span > self.times[-1]:
                raise ngspice.BenchError(f"the recording ends within the {span * div.FREQUENCY:.0f}-period window "
                                         f"of the edge ending a {ratio}")
            opening = [ngspice.sample(self.times, values, start) for values in self.inputs]
            if left is not None:
                step = max(abs(after - before) for after, before in zip(opening, left))
                if step > JOIN_STEP * self.vdd:
                    raise ngspice.BenchError(f"the replay steps by {step:.2f} V at {begin * 1e9:.3f} ns, where the "
                                             f"window of the edge ending a {ratio} begins")
            for values, out, level in zip(self.inputs, points, opening):
                out.append((begin, level))
                out += [(time - start + begin, value) for time, value in zip(self.times, values)
                        if start < time < start + span]
            left = [ngspice.sample(self.times, values, start + span) for values in self.inputs]
        for out, level in zip(points, left):
            out.append((begin + span, level))
        return points


def window_periods(edge, fall, lead, period):
    """Whole periods of a slot whose window holds its edge, the output pulse until out has fallen, and a test
    clock lead seconds after the edge until that clock has fallen, all timed from the window start."""
    ends = (fall + PULSE_MARGIN, edge + max(lead, 0.0) + CLOCK_HIGH + CLOCK_RISE + READ_MARGIN)
    return max(SLOT_PERIODS, math.ceil(max(ends) / period - 1e-6))


def layout(windows, slots, leads, period):
    """(begin, span) of each slot in the replay, back to back, for slots named by ratio class."""
    placed, begin = [], 0.0
    for ratio, lead in zip(slots, leads):
        _, edge, fall = windows[ratio]
        span = window_periods(edge, fall, lead, period) * period
        placed.append((begin, span))
        begin += span
    return placed


def replay_deck(corner, cells, name, stage, points, starts, widths, stop):
    vdd = corner.vdd
    sources = "\n".join(f"v{node} {node} 0 pwl(\n{pwl_lines(trace)})" for node, trace in zip(RECORDED, points))
    return f"""* velspur_bbpd on the divider output stage
{corner.includes()}
{cells}
{stage}
{ngspice.TRANSIENT_OPTIONS}

vdivider vdd_div 0 {{vdd}}
vdetector vdd_bbpd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* output flop clock and data as the divider drove them
* They are replayed at the nodes themselves, whose waveforms already carry their real drivers and loads.
{sources}
xout cko ckob dn vdd_div ckdiv ckdivb vdd_div 0 divider_output
{div.output_loads("ckdiv", "ckdivb", "vdd_logic")}

{detector_clock(pulses(starts, widths, vdd))}
{DETECTOR_LOADS}

.control
tran 1p {stop:.6e} 0 {DETECTOR_STEP:g}
wrdata {name}.dat v(ckdtc) v(ckdiv) v(ckdivb) v(late) i(vdetector)
.endc
.end
"""


class Waves:
    """Detector pins of one run, and the edges on them."""

    def __init__(self, times, clock, divider, dividerb, late, current, vdd):
        self.times, self.late, self.current, self.vdd = times, late, current, vdd
        middle = vdd / 2
        self.clocks = ngspice.crossings(times, clock, middle, True)
        self.rising = ngspice.crossings(times, divider, middle, True)
        self.falling = ngspice.crossings(times, dividerb, middle, False)


def settle_time(times, values, edge, end, high, vdd):
    """Time from the clock edge until q last enters its final 10% band."""
    level = 0.9 * vdd if high else 0.1 * vdd
    window = [(t, v) for t, v in zip(times, values) if edge <= t <= end]
    outside = [t for t, v in window if (v < level if high else v > level)]
    return (outside[-1] - edge) if outside else 0.0


def nearest(edges, when, within, what):
    found = min(edges, key=lambda edge: abs(edge - when), default=None)
    if found is None or abs(found - when) > within:
        raise ngspice.BenchError(f"no {what} edge within {within * 1e12:.0f} ps of {when * 1e9:.3f} ns")
    return found


def threshold(results, name):
    """Time differences that bracket the flip from early to late decisions, either one None while unseen.

    Decisions may interleave over INTERLEAVE_PS, which the simulator's time resolution allows, and the
    bracket then spans the interleave. A wider interleave fails."""
    early = [delay for delay, decision in results if not decision]
    late = [delay for delay, decision in results if decision]
    low = max(early) if early else None
    high = min(late) if late else None
    if low is not None and high is not None:
        if low - high > INTERLEAVE_PS:
            raise ngspice.BenchError(f"{name}: decisions are not monotonic in the time difference")
        low, high = min(low, high), max(low, high)
    return low, high


def targets(tests, slots):
    """Time differences for the next run's slots, each slot named by its ratio class, from the tests so far."""
    early = [delay for _, delay, decision in tests if not decision]
    late = [delay for _, delay, decision in tests if decision]
    if not early or not late:
        raise ngspice.BenchError(f"the detector did not flip within {COARSE_SPAN_PS / 2:g} ps of the divider edge")
    low, high = min(max(early), min(late)), max(max(early), min(late))
    placed = {}
    for ratio in sorted(set(slots)):
        own_low, own_high = threshold([(delay, decision) for tested, delay, decision in tests if tested == ratio],
                                      f"ratio {ratio}")
        # a class bracket stays within the margin of the bracket of every class together
        own_low = low - MARGIN_PS if own_low is None else max(own_low, low - MARGIN_PS)
        own_high = high + MARGIN_PS if own_high is None else min(own_high, high + MARGIN_PS)
        count = slots.count(ratio)
        placed[ratio] = [own_low + (own_high - own_low) * (index + 1) / (count + 1) for index in range(count)]
    return [placed[ratio].pop(0) for ratio in slots]


def brackets(tests, ratios):
    """Closed bracket of each ratio class, or None while a side is unseen or wider than RESOLUTION_PS."""
    found = {}
    for ratio in ratios:
        low, high = threshold([(delay, decision) for tested, delay, decision in tests if tested == ratio],
                              f"ratio {ratio}")
        if low is None or high is None or high - low > RESOLUTION_PS:
            return None
        found[ratio] = (low, high)
    return found


def offsets(found):
    """Offset as the bracket centre of the class farthest from zero, the spread between classes, the resolution."""
    centres = {ratio: (low + high) / 2 for ratio, (low, high) in found.items()}
    worst = max(centres.values(), key=abs)
    return worst, max(centres.values()) - min(centres.values()), max(high - low for low, high in found.values())


def clock_plan(edges, wanted, presets, buffer_delay):
    """Clock pulse starts and widths for test edges 1 to n at the wanted time differences (ps).

    A preset clocks the detector well before the divider edge, so that q starts high. A test without one
    starts from the decision before it, which may be either."""
    starts, widths = [], []
    for slot, (difference, preset) in enumerate(zip(wanted, presets), 1):
        if preset:
            starts.append(edges[slot] - PRESET_LATE - buffer_delay)
            widths.append(PRESET_HIGH)
        starts.append(edges[slot] - difference * 1e-12 - buffer_delay)
        widths.append(CLOCK_HIGH)
    return starts, widths


def decisions(waves, name, slot_edges, ratios, presets):
    """(ratio, time difference in ps, late, settling time in s) for each test slot of a run, with late and the
    settling time None where q is still between the levels at the read.

    slot_edges holds the predicted divider edge of every slot, the lead-in first."""
    found, vdd = [], waves.vdd
    position = 0
    for slot, preset in enumerate(presets, 1):
        edge = nearest(waves.rising, slot_edges[slot], SLOT_MATCH, f"{name}: ckdiv")
        if preset:
            preset_clock = waves.clocks[position]
            position += 1
        clock = waves.clocks[position]
        position += 1
        if preset:
            before = ngspice.sample(waves.times, waves.late, clock - 20e-12)
            if before < 0.8 * vdd:
                raise ngspice.BenchError(f"{name}: the preset at {preset_clock * 1e9:.3f} ns left q at {before:.2f} V")
        read = clock + DECISION_TIME
        level = ngspice.sample(waves.times, waves.late, read)
        if 0.2 * vdd < level < 0.8 * vdd:
            found.append((ratios[slot - 1], (edge - clock) * 1e12, None, None))
            continue
        decision = level > vdd / 2
        settled = settle_time(waves.times, waves.late, clock, read, decision, vdd)
        found.append((ratios[slot - 1], (edge - clock) * 1e12, decision, settled))
    return found


def supply_power(waves, start, end, period=None):
    """Mean supply power between two times, or the energy between them over period when it is given."""
    times, current = waves.times, waves.current
    energy = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], end)
        if high > low:
            energy += (current[index - 1] + current[index]) / 2 * (high - low)
    return -energy / (period or (end - start)) * waves.vdd


def misreads(found, cases, name):
    """Number of early-edge cases read late, from the decisions of their slots in case order.

    Every case must have its own decision at its own time difference, so that a missing or undecided read
    fails the bench rather than passing as early."""
    if len(found) != len(cases):
        raise ngspice.BenchError(f"{name}: {len(found)} reads for {len(cases)} early-edge cases")
    count = 0
    for (ratio, difference, decision, _), (wanted_ratio, wanted) in zip(found, cases):
        if ratio != wanted_ratio or abs(difference - wanted) > EARLY_MATCH_PS:
            raise ngspice.BenchError(f"{name}: a ratio {ratio} edge was read at {difference:.0f} ps, "
                                     f"ratio {wanted_ratio} at {wanted:.0f} ps expected")
        if decision is None:
            raise ngspice.BenchError(f"{name}: no decision on the ratio {ratio} edge {-difference:.0f} ps early")
        count += decision
    return count


def replay_run(corner, cells, name, stage, recording, ratios, wanted, presets, buffer_delay, moves):
    """One run of replayed slots. moves holds each class's measured edge time against the recording's."""
    slots = [ratios[0]] + list(ratios)
    leads = [0.0] + [-difference * 1e-12 for difference in wanted]
    placed = layout(recording.windows, slots, leads, 1 / div.FREQUENCY)
    slot_edges = [begin + recording.windows[ratio][1] + moves.get(ratio, 0.0)
                  for ratio, (begin, _) in zip(slots, placed)]
    starts, widths = clock_plan(slot_edges, wanted, presets, buffer_delay)
    points = recording.replay(slots, placed)
    stop = sum(span for _, span in placed)
    ngspice.run(replay_deck(corner, cells, name, stage, points, starts, widths, stop), name, corner.folder)
    waves = Waves(*ngspice.table(corner.folder / f"{name}.dat", 5), corner.vdd)
    if len(waves.clocks) != len(starts):
        raise ngspice.BenchError(f"{name}: {len(starts)} clock pulses went in, {len(waves.clocks)} came out")
    if len(waves.rising) != len(slots):
        raise ngspice.BenchError(f"{name}: the output stage gave {len(waves.rising)} edges in {len(slots)} slots")
    delay = sum(clock - start for clock, start in zip(waves.clocks, starts)) / len(starts)
    found = {}
    for index, ratio in enumerate(slots[1:], 1):
        edge = nearest(waves.rising, slot_edges[index], SLOT_MATCH, f"{name}: ckdiv")
        found.setdefault(ratio, []).append(edge - slot_edges[index] + moves.get(ratio, 0.0))
    return waves, slot_edges, placed, delay, {ratio: sum(times) / len(times) for ratio, times in found.items()}


def early_edges(corner, cells, stage, recording, buffer_delay, moves):
    """Early-edge cases as (ratio, time difference in ps), and how many of them the detector read late."""
    cases = [(ratio, -lead * 1e12) for ratio in sorted(recording.windows) for lead in EARLY_LEADS]
    ratios = [ratio for ratio, _ in cases]
    presets = [True] * len(cases)
    name = "bbpd_early"
    waves, slot_edges, _, _, _ = replay_run(corner, cells, name, stage, recording, ratios,
                                            [wanted for _, wanted in cases], presets, buffer_delay, moves)
    return cases, misreads(decisions(waves, name, slot_edges, ratios, presets), cases, name)


def detector(corner, cells, level):
    phase = div.Phase(div.FREQUENCY)
    predicted, _ = div.schedule(phase, TEST_RATIOS, div.RATIO_DELAY)
    stage = output_stage((ngspice.ROOT / "circuits" / "velspur_div.sp").read_text())

    # one divider run gives the output flop's clock and data around an edge after each ratio
    stop = predicted[-1] + RECORD_TAIL
    ngspice.run(recording_deck(corner, cells, "bbpd_record", TEST_RATIOS, level, stop), "bbpd_record", corner.folder)
    times, *inputs, divider, clock = ngspice.table(corner.folder / "bbpd_record.dat", len(RECORDED) + 2)
    recording = Recording(times, inputs, divider, clock, corner.vdd, TEST_RATIOS)
    classes = sorted(recording.windows)

    # coarse run over the whole span with the classes in turn, then each class bracket split again
    ratios = [classes[index % len(classes)] for index in range(COARSE_POINTS)]
    wanted = [COARSE_SPAN_PS * (index / (COARSE_POINTS - 1) - 0.5) for index in range(COARSE_POINTS)]
    tests, settling, skews = [], [], []
    buffer_delay, moves, power = recording.buffer_delay, {}, None
    for run in range(MAX_RUNS):
        presets = [(slot + run) % 2 == 0 for slot in range(len(ratios))]
        name = f"bbpd_run{run}"
        waves, slot_edges, placed, buffer_delay, moves = replay_run(corner, cells, name, stage, recording, ratios,
                                                                    wanted, presets, buffer_delay, moves)
        for ratio, difference, decision, settled in decisions(waves, name, slot_edges, ratios, presets):
            if decision is None:
                continue
            tests.append((ratio, difference, decision))
            settling.append((ratio, difference, settled))
        skews += [nearest(waves.falling, edge, 0.5 / div.FREQUENCY, "ckdivb") - edge for edge in waves.rising[1:]]
        if power is None:
            begin, span = placed[presets.index(False) + 1]
            power = supply_power(waves, begin, begin + span, REF_PERIOD)
        found = brackets(tests, classes)
        if found:
            break
        ratios = [ratio for _ in range(FINE_POINTS) for ratio in classes]
        wanted = targets(tests, ratios)
    else:
        raise ngspice.BenchError(f"the offset search did not close to {RESOLUTION_PS} ps in {MAX_RUNS} runs")

    # early divider edges, each class at each lead, every slot preset late
    cases, early = early_edges(corner, cells, stage, recording, buffer_delay, moves)

    offset, shift, resolution = offsets(found)
    centres = {ratio: (low + high) / 2 for ratio, (low, high) in found.items()}
    clear = [settled for ratio, difference, settled in settling
             if abs(difference - centres[ratio]) >= DECISION_MARGIN_PS]
    if not clear:
        raise ngspice.BenchError("no test was clear of the threshold, so no settling time")
    return {
        "bbpd_offset_ps": offset,
        "bbpd_offset_shift_ps": shift,
        "bbpd_resolution_ps": resolution,
        "bbpd_input_skew_ps": sum(skews) / len(skews) * 1e12,
        "bbpd_decision_ns": max(clear) * 1e9,
        "bbpd_power_mw": power * 1e3,
        "bbpd_early_misreads": early,
        "bbpd_early_cases": len(cases),
        "bbpd_runs": run + 3,
    }


# output buffer

def output_buffer(corner, cells):
    period = 1 / DCO_FREQUENCY
    stop = DCO_CYCLES * period
    start = stop - DCO_MEASURED * period
    data = corner.folder / "outbuf.dat"
    deck = f"""* velspur_outbuf duty
{corner.includes()}
{cells}
{ngspice.TRANSIENT_OPTIONS}

* tank nodes, 0.5 v per side around mid-supply
vtankp sourcep 0 sin({{vdd/2}} 0.5 {DCO_FREQUENCY:g} 0 0 0)
vtankn sourcen 0 sin({{vdd/2}} 0.5 {DCO_FREQUENCY:g} 0 0 180)
rtankp sourcep outp 50
rtankn sourcen outn 50

vsupply vdd 0 {{vdd}}
xoutbuf outp outn ck_out vdd 0 velspur_outbuf
cload ck_out 0 {OUT_LOAD:g}

.control
tran 1p {stop:g} 0 {ngspice.MAX_STEP:g}
meas tran supply avg i(vsupply) from={start:g} to={stop:g}
wrdata {data} v(ck_out)
.endc
.end
"""
    log = ngspice.run(deck, "outbuf", corner.folder)
    supply = ngspice.measures(log, "supply")["supply"]
    times, values = ngspice.table(data, 1)
    return {
        "outbuf_duty_pct": duty(times, values, corner.vdd / 2, start),
        "outbuf_power_mw": -supply * corner.vdd * 1e3,
    }


def figures(part):
    corner = ngspice.Corner()
    cells = f'.include "{ngspice.standard_cell_netlist()}"'
    corner.folder.mkdir(parents=True, exist_ok=True)
    if part == "detector":
        return detector(corner, cells, div.tank_level(corner))
    result = reference_buffer(corner, cells)
    result.update(output_buffer(corner, cells))
    return result


if __name__ == "__main__":
    parts = ("buffers", "detector")
    if len(sys.argv) != 2 or sys.argv[1] not in parts:
        print(f"usage: edges.py {'|'.join(parts)}", file=sys.stderr)
        sys.exit(2)
    ngspice.main(lambda: figures(sys.argv[1]))
