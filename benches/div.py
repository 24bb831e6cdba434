import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import ngspice  # noqa: E402

CODES = {30: (0, 0), 31: (1, 0), 32: (1, 1)}

# every change between 30, 31 and 32, from a 32 and from a 30 or 31
SEQUENCE = [31, 31, 32, 32, 31, 30, 30, 32, 30, 31]
FREQUENCY = 3.125e9
RELEASE = 3e-9
RATIO_DELAY = 5e-9
TAIL = 2e-9

# short upward chirp for the speed search
SWEEP_LOW = 3.2e9
SWEEP_HIGH = 4.4e9
SWEEP_TIME = 60e-9
SWEEP_PATTERN = [31, 32]

# counting needs edges, not frequency accuracy, so both runs take twice the shared step
COUNT_STEP = 2 * ngspice.MAX_STEP
SWEEP_STEP = 2 * ngspice.MAX_STEP
SLACK = 0.2
# the output latency spans a changing number of input periods in the chirp
SWEEP_SLACK = 0.4

# tank level, read from the loaded DCO at a mid code
TANK_CODE = ((dco.COARSE_TOP + 1) // 2, (dco.MEDIUM_TOP + 1) // 2, dco.FINE_MID)
TANK_RUN = 7e-9
TANK_SETTLE = 4e-9
TANK_MIN_SWING = 0.2
DRIVER_OHM = 700
SERIALIZER_MIM_UM = 4.3

# feed from the tank to the divider, as in the DCO
FEED = "sky130_fd_pr__res_generic_m4 w=2 l=60"
FEED_WIRE = "8f"


def output_loads(out, outb, supply):
    """Deck lines of what velspur_top hangs on the divider's outputs besides the detector: the wires, the logic's
    clock buffer on out and its match on outb."""
    return f"""cw_{out} {out} 0 15f
cw_{outb} {outb} 0 15f
xbuf_{out} {out} 0 0 {supply} {supply} {out}_logic sky130_fd_sc_hd__clkbuf_2
xload_{outb} {outb} 0 0 {supply} {supply} {outb}_load sky130_fd_sc_hd__clkbuf_2
cw_{out}_logic {out}_logic 0 20f
cw_{outb}_load {outb}_load 0 20f"""


class Level:
    """Common mode and amplitude in volts of the DCO output node that feeds the divider."""

    def __init__(self, common, amplitude, frequency=None):
        self.common = common
        self.amplitude = amplitude
        self.frequency = frequency


def tank_deck(corner, name):
    bits = dco.code_bits(*TANK_CODE)
    codes = ["code_hi" if bit else "code_lo" for bit in bits]
    lines = [f"* tank level at coarse {TANK_CODE[0]} medium {TANK_CODE[1]} fine {TANK_CODE[2]}",
             corner.includes("velspur_div"), "",
             "vbench bench_vdd 0 {vdd}",
             "vdco dco_vdd 0 {vdd}",
             f"rcode_hi code_hi bench_vdd {DRIVER_OHM}",
             f"rcode_lo code_lo 0 {DRIVER_OHM}",
             "xbias ib ib_dtc ib_ref ib_out bench_vdd 0 velspur_bias", ""]
    lines += dco.dco_lines("tank", codes, "outp", "outn", "ib", "dco_vdd", "0", corner.vdd)
    # the divider is held in restart, so its input stage loads the tank while its cells rest
    lines += ["", "xdiv outp code_hi code_lo code_hi ckdiv ckdivb bench_vdd 0 velspur_div",
              "xoutbuf outp outn ckout bench_vdd 0 velspur_outbuf",
              f"xpin ckout 0 sky130_fd_pr__cap_mim_m3_1 w={SERIALIZER_MIM_UM} l={SERIALIZER_MIM_UM}", "",
              ".save v(outp)", ngspice.TRANSIENT_OPTIONS,
              ".control", "set num_threads=1",
              f"tran {ngspice.MAX_STEP:g} {TANK_RUN:g} 0 {ngspice.MAX_STEP:g}",
              f"wrdata {name}.txt v(outp)", ".endc", ".end"]
    return "\n".join(lines)


def level_of(times, values, settle=TANK_SETTLE):
    """Level of a periodic waveform over the whole periods after settle, between rising mean crossings."""
    window = [(time, value) for time, value in zip(times, values) if time >= settle]
    if len(window) < 10:
        raise ngspice.BenchError("the tank run ends before the oscillator settles")
    times, values = [pair[0] for pair in window], [pair[1] for pair in window]
    middle = (max(values) + min(values)) / 2
    edges = ngspice.crossings(times, values, middle, True)
    if len(edges) < 3:
        raise ngspice.BenchError(f"the tank does not oscillate ({len(edges)} rising crossings)")
    first, last = edges[0], edges[-1]
    middle_edge = edges[len(edges) // 2]
    area = 0.0
    halves = [[], []]
    for index in range(1, len(times)):
        start, end = max(times[index - 1], first), min(times[index], last)
        if end > start:
            area += (values[index - 1] + values[index]) / 2 * (end - start)
        if first <= times[index] <= last:
            halves[times[index] > middle_edge].append(values[index])
    swings = [(max(half) - min(half)) / 2 for half in halves if half]
    if len(swings) < 2:
        raise ngspice.BenchError("the tank run holds too few periods to judge its swing")
    amplitude = max(swings)
    if amplitude < TANK_MIN_SWING:
        raise ngspice.BenchError(f"the tank swings only {amplitude:.3f} V")
    if abs(swings[1] - swings[0]) > dco.MAX_DRIFT * amplitude:
        raise ngspice.BenchError(f"the tank swing still moves from {swings[0]:.3f} to {swings[1]:.3f} V")
    return Level(area / (last - first), amplitude, (len(edges) - 1) / (last - first))


def tank_level(corner):
    folder = corner.folder
    ngspice.run(tank_deck(corner, "tank"), "tank", folder)
    times, values = ngspice.table(folder / "tank.txt", 1)
    return level_of(times, values)


class Phase:
    """Input phase in periods against time, for a sine or the chirp."""

    def __init__(self, low, high=None, span=None):
        self.low = low
        self.high = low if high is None else high
        self.span = span

    def modulation(self):
        # sffm takes no negative index, so the modulation starts at 180 degrees to sweep upward
        if self.high == self.low:
            return None
        carrier = (self.low + self.high) / 2
        rate = 1 / (2 * self.span)
        index = (self.high - self.low) / 2 / rate
        return carrier, index, rate

    def periods(self, time):
        modulation = self.modulation()
        if modulation is None:
            return self.low * time
        carrier, index, rate = modulation
        return carrier * time - index * math.sin(2 * math.pi * rate * time) / (2 * math.pi)

    def frequency(self, time):
        modulation = self.modulation()
        if modulation is None:
            return self.low
        carrier, index, rate = modulation
        return carrier - index * rate * math.cos(2 * math.pi * rate * time)

    def time(self, periods):
        low, high = 0.0, 1e-6
        for _ in range(80):
            middle = (low + high) / 2
            if self.periods(middle) < periods:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def schedule(phase, ratios, delay=None, release=RELEASE, run_in=True):
    """Predicted divider edges and the times at which the ratio lines change.

    With a run-in the first cycle after release is an extra one of the first ratio. Without it that cycle is
    the first ratio's own, and edges[0] is the time from which it counts, where the output does not switch."""
    start = math.ceil(phase.periods(release)) + 4 + (ratios[0] if run_in else 0)
    edges = [phase.time(start)]
    for ratio in ratios:
        start += ratio
        edges.append(phase.time(start))
    changes = []
    for index in range(1, len(ratios)):
        if delay is None:
            changes.append((edges[index - 1] + edges[index]) / 2)
        else:
            changes.append(edges[index - 1] + delay)
    return edges, changes


def pwl(levels, changes, vdd, rise=100e-12):
    points = [(0.0, levels[0] * vdd)]
    for level, time in zip(levels[1:], changes):
        previous = points[-1][1]
        if level * vdd != previous:
            points += [(time, previous), (time + rise, level * vdd)]
    return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)


def deck(corner, name, phase, ratios, changes, stop, step, level, saves=(), release=RELEASE, restart=None):
    """The divider count deck. restart, when given, holds the deck lines that drive restart_drive in place of
    the step at release."""
    vdd = corner.vdd
    if restart is None:
        restart = f"vrestart restart_drive 0 pwl(0 {vdd:.4g} {release:.4e} {vdd:.4g} {release + 100e-12:.4e} 0)"
    line0 = pwl([CODES[ratio][0] for ratio in ratios], changes, vdd)
    line1 = pwl([CODES[ratio][1] for ratio in ratios], changes, vdd)
    modulation = phase.modulation()
    if modulation is None:
        tank = f"vtank tank common sin(0 {level.amplitude:.4g} {phase.low:.6g})"
    else:
        carrier, index, rate = modulation
        tank = f"vtank tank common sffm(0 {level.amplitude:.4g} {rate:.6g} {index:.6g} {carrier:.6g} 0 180)"
    return f"""* divider count, {name}
{corner.includes("velspur_div")}
.include "{ngspice.standard_cell_netlist()}"

vdiv vdd_div 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* tank level through the feed
* the common mode is a source of its own because ngspice starts an sffm source at 0 V whatever its offset
vcommon common 0 {level.common:.4g}
{tank}
rfeed tank in {FEED}
cw_feed in 0 {FEED_WIRE}

* controls from the logic
{restart}
vratio0 ratio0_drive 0 pwl({line0})
vratio1 ratio1_drive 0 pwl({line1})
xbuf_restart restart_drive 0 0 vdd_logic vdd_logic restart sky130_fd_sc_hd__buf_2
xbuf_ratio0 ratio0_drive 0 0 vdd_logic vdd_logic ratio0 sky130_fd_sc_hd__buf_2
xbuf_ratio1 ratio1_drive 0 0 vdd_logic vdd_logic ratio1 sky130_fd_sc_hd__buf_2
cw_restart restart 0 5f
cw_ratio0 ratio0 0 5f
cw_ratio1 ratio1 0 5f

xdiv in ratio0 ratio1 restart out outb vdd_div 0 velspur_div

* detector and the logic's clock buffer
vclk detector_clk 0 0
xdetector detector_clk outb out late lateb vdd_logic 0 velspur_bbpd
{output_loads("out", "outb", "vdd_logic")}

{ngspice.TRANSIENT_OPTIONS}
* in the model bench's divider run at tt_sample_1, KLU gave the waveforms of the default solver to the digits
* written, in a quarter less CPU time
.option klu
.control
set num_threads=1
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata {name}.txt v(out) v(outb) i(vdiv){"".join(" " + node for node in saves)}
.endc
.end
"""


def simulate(corner, name, phase, ratios, delay, step, level, saves=(), release=RELEASE, run_in=True, tail=TAIL):
    """Output edges after release, the ratio changes and (times, supply current, outb). The deck writes the
    nodes in saves after those three."""
    edges, changes = schedule(phase, ratios, delay, release, run_in)
    stop = edges[-1] + tail
    text = deck(corner, name, phase, ratios, changes, stop, step, level, saves, release)
    ngspice.run(text, name, corner.folder)
    times, out, outb, current, *_ = ngspice.table(corner.folder / f"{name}.txt", 3 + len(saves))
    middle = corner.vdd / 2
    rising = [time for time in ngspice.crossings(times, out, middle, True) if time > release]
    falling = [time for time in ngspice.crossings(times, outb, middle, False) if time > release]
    return rising, falling, changes, (times, current, outb)


def loaded(ratios, changes, time):
    """Ratio on the lines at a divider edge, or None when the lines move within 200 ps of it."""
    index = 0
    for change in changes:
        if abs(change - time) < 200e-12:
            return None
        if change < time:
            index += 1
    return ratios[min(index, len(ratios) - 1)]


def count(phase, ratios, changes, rising, falling, slack=SLACK):
    """Cycles checked and the start time of each wrong one."""
    checked, wrong = 0, []
    for edges in (rising, falling):
        for start, end in zip(edges, edges[1:]):
            want = loaded(ratios, changes, start)
            length = phase.periods(end) - phase.periods(start)
            checked += 1
            if want is None or abs(length - round(length)) > slack or round(length) != want:
                wrong.append(start)
    return checked, wrong


def power(trace, start, end, vdd):
    times, current = trace
    energy = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], end)
        if high > low:
            energy += (current[index - 1] + current[index]) / 2 * (high - low)
    return abs(energy) / (end - start) * vdd


def high_time(phase, rising, falling):
    """Shortest time out stays high, in input periods."""
    spans = []
    for start in rising:
        after = [time for time in falling if time > start]
        if after:
            spans.append(phase.periods(after[0]) - phase.periods(start))
    if not spans:
        raise ngspice.BenchError("count: out never fell after a rising edge")
    return min(spans)


def delays(phase, ratios, changes, rising, wrong=()):
    """Delay in seconds of each output edge after the input edge that clocks it, keyed by the ratio of the cycle
    that ends there. Delays are taken modulo the input period, around the first one."""
    found = {}
    reference = None
    for start, end in zip(rising, rising[1:]):
        want = loaded(ratios, changes, start)
        if want is None or start in wrong:
            continue
        share = phase.periods(end) % 1
        if reference is None:
            reference = share
        share = reference + (share - reference + 0.5) % 1 - 0.5
        found.setdefault(want, []).append(share / phase.frequency(end))
    return found


def delay_shift(found):
    """Largest movement of the output delay between cycles of different ratios."""
    if len(found) < 2:
        raise ngspice.BenchError("count: fewer than two ratios gave a right cycle, so no delay shift")
    every = [delay for group in found.values() for delay in group]
    return max(every) - min(every)


def skew(rising, falling, period):
    """Largest time of out rising after outb falling, over each pair within half a period, signed."""
    worst = None
    for edge in rising:
        nearest = min(falling, key=lambda time: abs(time - edge), default=None)
        if nearest is None or abs(nearest - edge) > period / 2:
            raise ngspice.BenchError("count: an out edge has no outb edge within half a period")
        difference = edge - nearest
        if worst is None or abs(difference) > abs(worst):
            worst = difference
    if worst is None:
        raise ngspice.BenchError("count: no out edge to pair with outb")
    return worst


def counting(corner, level):
    phase = Phase(FREQUENCY)
    rising, falling, changes, trace = simulate(corner, "count", phase, SEQUENCE, RATIO_DELAY, COUNT_STEP, level)
    if len(rising) < 2 or not falling:
        raise ngspice.BenchError("count: the divider output never switched")
    checked, wrong = count(phase, SEQUENCE, changes, rising, falling)
    missing = max(0, 2 * len(SEQUENCE) - checked)
    times, _, outb = trace
    lows = [time for time in ngspice.crossings(times, outb, corner.vdd / 2, True) if time > RELEASE]
    return {"miscounts": len(wrong) + missing, "cycles_checked": checked + missing,
            "high_periods": high_time(phase, rising, lows),
            "delay_shift_ps": delay_shift(delays(phase, SEQUENCE, changes, rising, wrong)) * 1e12,
            "skew_ps": skew(rising, falling, 1 / FREQUENCY) * 1e12,
            "power_mw": power(trace[:2], rising[0], rising[-1], corner.vdd) * 1e3}


def sweeping(corner, level):
    phase = Phase(SWEEP_LOW, SWEEP_HIGH, SWEEP_TIME)
    ratios = []
    while sum(ratios) < phase.periods(SWEEP_TIME) - phase.periods(RELEASE) - 40:
        ratios.append(SWEEP_PATTERN[len(ratios) % len(SWEEP_PATTERN)])
    rising, _, changes, _ = simulate(corner, "sweep", phase, ratios, None, SWEEP_STEP, level)
    if len(rising) < 2:
        return 0.0
    # outb lags by a skew that moves with the chirp, so only the timing edges are checked here
    _, wrong = count(phase, ratios, changes, rising, [], SWEEP_SLACK)
    end = min(wrong) if wrong else rising[-1]
    good = [edge for edge in rising if edge <= end]
    # frequency at the end of the last cycle that counted right
    return phase.frequency(good[-1]) / 1e9 if len(good) > 1 else 0.0


def figures(mode):
    corner = ngspice.Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    level = tank_level(corner)
    result = {"tank_common_v": level.common, "tank_amplitude_v": level.amplitude}
    if mode == "count":
        result.update(counting(corner, level))
    else:
        result["fmax_ghz"] = sweeping(corner, level)
    return result


if __name__ == "__main__":
    # the count runs at every corner and temperature end, the sweep only where the divider is slowest
    if len(sys.argv) != 2 or sys.argv[1] not in ("count", "sweep"):
        sys.exit("usage: div.py count|sweep")
    ngspice.main(lambda: figures(sys.argv[1]))
