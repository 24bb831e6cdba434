"""Edge testbench for the reference buffer, the bang-bang detector and the output buffer."""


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
# every run repeats the same ratios, so the divider edges fall at the same times in each
TEST_RATIOS = [31, 30, 31, 32]
COARSE_RATIOS = TEST_RATIOS * 2
COARSE_SPAN_PS = 160.0
MARGIN_PS = 3.0
RESOLUTION_PS = 0.3
INTERLEAVE_PS = 0.5
MAX_RUNS = 14
CLOCK_HIGH = 1.2e-9
CLOCK_RISE = 30e-12
PRESET_LATE = 5e-9
PRESET_HIGH = 0.6e-9
DECISION_TIME = 1e-9
DECISION_MARGIN_PS = 1.0
SOURCE_OHM = 100
DETECTOR_STEP = ngspice.MAX_STEP
# the divider's own latency, over 1 ns at ss, comes on top of the predicted edge
PLACE_TAIL = 3e-9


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


def detector_deck(corner, cells, name, ratios, starts, widths, level, stop):
    vdd = corner.vdd
    phase = div.Phase(div.FREQUENCY)
    _, changes = div.schedule(phase, ratios, div.RATIO_DELAY)
    line0 = div.pwl([div.CODES[ratio][0] for ratio in ratios], changes, vdd)
    line1 = div.pwl([div.CODES[ratio][1] for ratio in ratios], changes, vdd)
    data = corner.folder / f"{name}.dat"
    return f"""* velspur_bbpd on the divider outputs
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
cw_ckdiv ckdiv 0 15f
cw_ckdivb ckdivb 0 15f

* ckdtc stand-in
* a kit buffer feeds copies of the dtc's last two stages and their wire, so that the clock edge into the
* detector is as slow as in the loop, where it sets the offset
vclock clock_source 0 pwl({pulses(starts, widths, vdd)})
rclock clock_source clock_in {SOURCE_OHM}
xclock {cell("buf_2", "clock_in", "clock_buffered", "vdd_logic")}
xgain2n gain2 clock_buffered 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgain2p gain2 clock_buffered vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn ckdtc gain2 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutp ckdtc gain2 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_gain2 gain2 0 1f
cw_ckdtc ckdtc 0 15f

xbbpd ckdtc ckdivb ckdiv q qb vdd_bbpd 0 velspur_bbpd

* logic input and the matching load
xlate {cell("buf_2", "q", "late", "vdd_logic")}
xload_qb {cell("buf_2", "qb", "qb_load", "vdd_logic")}
cw_late late 0 10f
cw_qb_load qb_load 0 2f

.control
tran 1p {stop:.6e} 0 {DETECTOR_STEP:g}
wrdata {data} v(ckdtc) v(ckdiv) v(ckdivb) v(q) i(vdetector)
.endc
.end
"""


class Waves:
    """Detector pins of one run, and the edges on them."""

    def __init__(self, times, clock, divider, dividerb, late, current, vdd):
        self.times, self.late, self.current, self.vdd = times, late, current, vdd
        middle = vdd / 2
        self.clocks = ngspice.crossings(times, clock, middle, True)
        self.rising = [t for t in ngspice.crossings(times, divider, middle, True) if t > div.RELEASE]
        self.falling = [t for t in ngspice.crossings(times, dividerb, middle, False) if t > div.RELEASE]


def detector_run(corner, cells, name, ratios, starts, widths, level, stop):
    text = detector_deck(corner, cells, name, ratios, starts, widths, level, stop)
    ngspice.run(text, name, corner.folder)
    times, clock, divider, dividerb, late, current = ngspice.table(corner.folder / f"{name}.dat", 5)
    waves = Waves(times, clock, divider, dividerb, late, current, corner.vdd)
    if len(waves.clocks) != len(starts):
        raise ngspice.BenchError(f"{name}: {len(starts)} clock pulses went in, {len(waves.clocks)} came out")
    if len(waves.rising) < len(ratios) + 1:
        raise ngspice.BenchError(f"{name}: the divider gave {len(waves.rising)} edges, {len(ratios) + 1} expected")
    return waves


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
        if own_low is None:
            own_low = min(low, own_high if own_high is not None else low) - MARGIN_PS
        if own_high is None:
            own_high = max(high, own_low) + MARGIN_PS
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


def decisions(waves, name, ratios, presets):
    """(ratio, time difference in ps, late, settling time in s) for each test edge of a run."""
    found, vdd = [], waves.vdd
    position = 0
    for slot, preset in enumerate(presets, 1):
        edge = waves.rising[slot]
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
            continue
        decision = level > vdd / 2
        settled = settle_time(waves.times, waves.late, clock, read, decision, vdd)
        found.append((ratios[slot - 1], (edge - clock) * 1e12, decision, settled))
    return found


def supply_power(waves, start, end):
    times, current = waves.times, waves.current
    energy = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], end)
        if high > low:
            energy += (current[index - 1] + current[index]) / 2 * (high - low)
    return -energy / (end - start) * waves.vdd


def detector(corner, cells, level):
    phase = div.Phase(div.FREQUENCY)
    predicted, _ = div.schedule(phase, COARSE_RATIOS, div.RATIO_DELAY)

    # placement run, one reference-like pulse a cycle
    first = TEST_RATIOS[:2]
    starts = [predicted[slot] - PRESET_LATE for slot in (1, 2)]
    widths = [div.RATIO_DELAY - CLOCK_HIGH] * 2
    waves = detector_run(corner, cells, "bbpd_place", first, starts, widths, level, predicted[2] + PLACE_TAIL)
    buffer_delay = sum(clock - start for clock, start in zip(waves.clocks, starts)) / len(starts)
    latency = waves.rising[0] - predicted[0]
    power = supply_power(waves, waves.clocks[0], waves.clocks[1])
    edges = [edge + latency for edge in predicted]
    edges[:3] = waves.rising[:3]

    # coarse run over the whole span, then each class on its own
    tests, settling, skews = [], [], []
    count = len(COARSE_RATIOS)
    wanted = [COARSE_SPAN_PS * (index / (count - 1) - 0.5) for index in range(count)]
    ratios = COARSE_RATIOS
    for run in range(MAX_RUNS):
        presets = [(slot + run) % 2 == 0 for slot in range(len(ratios))]
        name = f"bbpd_run{run}"
        starts, widths = clock_plan(edges, wanted, presets, buffer_delay)
        waves = detector_run(corner, cells, name, ratios, starts, widths, level,
                             edges[len(ratios)] + DECISION_TIME + 0.2e-9)
        edges[:len(ratios) + 1] = waves.rising[:len(ratios) + 1]
        for ratio, difference, decision, settled in decisions(waves, name, ratios, presets):
            tests.append((ratio, difference, decision))
            settling.append((ratio, difference, settled))
        skews += [nearest(waves.falling, edge, 0.5 / div.FREQUENCY, "ckdivb") - edge
                  for edge in waves.rising[1:len(ratios) + 1]]
        found = brackets(tests, sorted(set(TEST_RATIOS)))
        if found:
            break
        ratios = TEST_RATIOS
        wanted = targets(tests, ratios)
    else:
        raise ngspice.BenchError(f"the offset search did not close to {RESOLUTION_PS} ps in {MAX_RUNS} runs")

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
        "bbpd_runs": run + 2,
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
