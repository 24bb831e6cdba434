"""Edge testbench for the reference buffer, the bang-bang detector and the output buffer."""


import ngspice

REF_PERIOD = 10e-9
REF_CYCLES = 12
REF_MEASURED = 4

DCO_FREQUENCY = 3.125e9
DCO_CYCLES = 30
DCO_MEASURED = 12
OUT_LOAD = 40e-15

DETECTOR_PERIOD = 10e-9
DIVIDER_HIGH = 1.5e-9
PRESET_PS = 300.0
SEARCH_POINTS = 11
SEARCH_SPAN_PS = 120.0
SEARCH_RUNS = 3
INTERLEAVE_PS = 1.0
DECISION_STEP_PS = 1.0
DETECTOR_STEP = 100e-12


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

def pulses(edges, high, vdd, rise=30e-12, invert=False):
    """PWL text for pulses of width high starting at each edge time."""
    low_level, high_level = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low_level)]
    for edge in edges:
        points += [(edge, low_level), (edge + rise, high_level),
                   (edge + high, high_level), (edge + high + rise, low_level)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def detector_run(corner, cells, name, offsets_ps, presets_ps, period=DETECTOR_PERIOD):
    """One transient with a preset cycle of the opposite sign before each tested cycle.

    Returns the decided test cycles as (programmed delay, late, settling time), the mean difference
    between the measured and the programmed delay, the mean d-to-db skew and the detector power."""
    clocks, dividers = [], []
    cycle = 0
    for offset, preset in zip(offsets_ps, presets_ps):
        for delay in (preset, offset):
            edge = (cycle + 1) * period
            clocks.append(edge)
            dividers.append(edge + delay * 1e-12)
            cycle += 1
    stop = (cycle + 1) * period
    high = period / 2
    vdd = corner.vdd
    data = corner.folder / f"{name}.dat"

    deck = f"""* velspur_bbpd decisions
{corner.includes()}
{cells}
{ngspice.TRANSIENT_OPTIONS}
.option reltol=1e-4

vsupply vdd 0 {{vdd}}
vlogic vdd_drive 0 {{vdd}}

* kit buffers give the edges
vclock clock_source 0 pwl({pulses(clocks, high, vdd)})
vdivider divider_source 0 pwl({pulses(dividers, DIVIDER_HIGH, vdd)})
vdividerb dividerb_source 0 pwl({pulses(dividers, DIVIDER_HIGH, vdd, invert=True)})
rclock clock_source clock_in 100
rdivider divider_source divider_in 100
rdividerb dividerb_source dividerb_in 100
xclock {cell("buf_2", "clock_in", "clk", "vdd_drive")}
xdivider {cell("buf_2", "divider_in", "db", "vdd_drive")}
xdividerb {cell("buf_2", "dividerb_in", "d", "vdd_drive")}
cw_clk clk 0 5f
cw_d d 0 5f
cw_db db 0 5f

xbbpd clk d db q qb vdd 0 velspur_bbpd

* logic inputs
xlate {cell("buf_1", "q", "q_load", "vdd_drive")}
xlateb {cell("buf_1", "qb", "qb_load", "vdd_drive")}
cw_q q 0 5f
cw_qb qb 0 5f

.control
tran 1p {stop:g} 0 {DETECTOR_STEP:g}
meas tran supply avg i(vsupply) from={period:g} to={stop:g}
wrdata {data} v(clk) v(db) v(d) v(q)
.endc
.end
"""
    log = ngspice.run(deck, name, corner.folder)
    supply = ngspice.measures(log, "supply")["supply"]
    times, clock, divider, dividerb, late = ngspice.table(data, 4)

    clock_edges = ngspice.crossings(times, clock, vdd / 2, True)
    divider_edges = ngspice.crossings(times, divider, vdd / 2, True)
    dividerb_edges = ngspice.crossings(times, dividerb, vdd / 2, False)
    if any(len(found) != len(clocks) for found in (clock_edges, divider_edges, dividerb_edges)):
        raise ngspice.BenchError(f"{name}: expected {len(clocks)} edges on clk, db and d, found "
                                 f"{len(clock_edges)}, {len(divider_edges)} and {len(dividerb_edges)}")
    input_skew = sum(fall - rise for fall, rise in zip(dividerb_edges, divider_edges)) / len(clocks) * 1e12

    results, skews = [], []
    for index in range(len(offsets_ps)):
        for kind, position in (("preset", 2 * index), ("test", 2 * index + 1)):
            edge = clock_edges[position]
            programmed = presets_ps[index] if kind == "preset" else offsets_ps[index]
            skews.append((divider_edges[position] - edge) * 1e12 - programmed)
            level = sample_at(times, late, edge + period - 0.2e-9)
            if 0.2 * vdd < level < 0.8 * vdd:
                if kind == "preset":
                    raise ngspice.BenchError(f"{name}: q is at {level:.2f} V after a preset cycle")
                continue
            decision = level > vdd / 2
            if kind == "preset":
                if decision != (programmed > 0):
                    raise ngspice.BenchError(f"{name}: a preset cycle of {programmed:g} ps gave the wrong decision")
                continue
            results.append((programmed, decision, settle_time(times, late, edge, edge + period, decision, vdd)))
    return results, sum(skews) / len(skews), input_skew, -supply * vdd * 1e3


def sample_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ngspice.BenchError("sample time beyond the end of the run")


def settle_time(times, values, edge, end, high, vdd):
    """Time from the clock edge until q last enters its final 10% band."""
    level = 0.9 * vdd if high else 0.1 * vdd
    window = [(t, v) for t, v in zip(times, values) if edge <= t <= end]
    outside = [t for t, v in window if (v < level if high else v > level)]
    return (outside[-1] - edge) if outside else 0.0


def threshold(results, name):
    """Programmed delays that bracket the flip from early to late decisions.

    Decisions are ordered by the programmed delay because the crossing times read from the
    waveforms scatter by a few tenths of a picosecond. The simulator's own time resolution lets
    decisions interleave over about 0.1 ps, so an interleave up to INTERLEAVE_PS widens the
    bracket and a larger one fails."""
    early = [delay for delay, decision, _ in results if not decision]
    late = [delay for delay, decision, _ in results if decision]
    if not early or not late:
        raise ngspice.BenchError(f"{name}: the sweep did not cross the detector threshold")
    if max(early) - min(late) > INTERLEAVE_PS:
        raise ngspice.BenchError(f"{name}: decisions are not monotonic in the time difference")
    return min(max(early), min(late)), max(max(early), min(late))


def detector(corner, cells):
    low, high = -SEARCH_SPAN_PS / 2, SEARCH_SPAN_PS / 2
    for run in range(SEARCH_RUNS):
        step = (high - low) / (SEARCH_POINTS - 1)
        programmed = [low + index * step for index in range(SEARCH_POINTS)]
        presets = [-PRESET_PS if index % 2 else PRESET_PS for index in range(SEARCH_POINTS)]
        name = f"bbpd_search{run}"
        results, skew, _, _ = detector_run(corner, cells, name, programmed, presets)
        low, high = threshold(results, name)
        if run < SEARCH_RUNS - 1:
            margin = (high - low) / 2
            low, high = low - margin, high + margin
    centre = (low + high) / 2

    programmed = [centre + DECISION_STEP_PS, centre - DECISION_STEP_PS]
    results, _, input_skew, power = detector_run(corner, cells, "bbpd_decision", programmed,
                                                 [-PRESET_PS, PRESET_PS])
    if [decision for _, decision, _ in results] != [True, False]:
        raise ngspice.BenchError("a 1 ps time difference was not decided the right way")
    # the mean skew carries the programmed delay over to the pins
    return {
        "bbpd_offset_ps": centre + skew,
        "bbpd_resolution_ps": high - low,
        "bbpd_input_skew_ps": input_skew,
        "bbpd_decision_ns": max(settled for _, _, settled in results) * 1e9,
        "bbpd_power_mw": power,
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


def figures():
    corner = ngspice.Corner()
    cells = f'.include "{ngspice.standard_cell_netlist()}"'
    result = {}
    result.update(reference_buffer(corner, cells))
    result.update(detector(corner, cells))
    result.update(output_buffer(corner, cells))
    return result


if __name__ == "__main__":
    ngspice.main(figures)
