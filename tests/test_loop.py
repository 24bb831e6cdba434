import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import ngspice  # noqa: E402


def square(times, edges, width, vdd=1.8):
    """Samples of a square wave that rises at each edge and stays high for width."""
    return [vdd if any(edge <= time < edge + width for edge in edges) else 0.0 for time in times]


def write_table(path, times, *columns):
    lines = []
    for index, time in enumerate(times):
        lines.append(" ".join(f"{time:.9e} {column[index]:.6e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


# edge pairing

def test_errors_take_the_nearest_divider_edge_with_sign():
    dtc = [10e-9, 20e-9, 30e-9]
    divider = [10.03e-9, 19.98e-9, 30e-9, 39e-9]
    errors = loop.detector_errors(dtc, divider)
    assert errors == pytest.approx([30e-12, -20e-12, 0.0], abs=1e-15)


def test_errors_need_a_divider_edge():
    with pytest.raises(ngspice.BenchError):
        loop.detector_errors([10e-9], [])


def test_lock_error_is_the_worst_of_the_last_cycles_in_either_order():
    early = [100e-12] + [1e-12] * 19 + [-7e-12]
    assert loop.lock_error(early) == pytest.approx(7e-12)
    late = [100e-12] + [-7e-12] + [1e-12] * 19
    assert loop.lock_error(late) == pytest.approx(7e-12)
    assert loop.lock_error([0.0] * 20 + [2e-12, -3e-12], cycles=2) == pytest.approx(3e-12)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(ngspice.BenchError):
        loop.lock_error([1e-12] * 19)


# waveform files

def test_compared_edges_start_after_restart():
    step = 5e-12
    times = [index * step for index in range(int(80e-9 / step))]
    dtc = square(times, [10e-9 + k * 10e-9 for k in range(7)], 2e-9)
    divider = square(times, [5e-9, 30.05e-9, 40.05e-9, 50.05e-9, 60.05e-9, 70.05e-9], 3e-9)
    restart = [1.8 if time < 22e-9 else 0.0 for time in times]
    dtc_edges, divider_edges = loop.compared_edges(times, dtc, divider, restart, 0.9)
    assert dtc_edges[0] == pytest.approx(30e-9, abs=step)
    assert divider_edges[0] == pytest.approx(30.05e-9, abs=step)
    errors = loop.detector_errors(dtc_edges, divider_edges)
    assert errors == pytest.approx([50e-12] * len(errors), abs=6e-12)


def test_compared_edges_fail_without_restart_or_edges():
    times = [index * 1e-11 for index in range(1000)]
    with pytest.raises(ngspice.BenchError):
        loop.compared_edges(times, [0.0] * 1000, [0.0] * 1000, [1.8] * 1000, 0.9)
    restart = [1.8] * 10 + [0.0] * 990
    with pytest.raises(ngspice.BenchError):
        loop.compared_edges(times, [0.0] * 1000, [0.0] * 1000, restart, 0.9)


def test_tables_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ngspice.BenchError):
        ngspice.table(tmp_path / "absent.dat", 3)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0 0 0 0 0\n1e-9 nonsense 1e-9 0 1e-9 0\n")
    with pytest.raises(ngspice.BenchError):
        ngspice.table(garbled, 3)
    short = tmp_path / "short.dat"
    short.write_text("0 0 0 0\n")
    with pytest.raises(ngspice.BenchError):
        ngspice.table(short, 3)


# transistor run counts

def test_ratio_and_code_from_their_lines():
    times = [0.0, 1.0]
    high, low = [1.8, 1.8], [0.0, 0.0]
    assert loop.ratio_at(times, low, low, 0.5, 0.9) == 30
    assert loop.ratio_at(times, high, low, 0.5, 0.9) == 31
    assert loop.ratio_at(times, high, high, 0.5, 0.9) == 32
    assert loop.code_at(times, [high, low, high, high], 0.5, 0.9) == 13
    assert loop.code_at(times, [low, high], 0.5, 0.9) == 2


def test_dco_phase_counts_periods_between_edges():
    edges = [index * 320e-12 for index in range(100)]
    assert loop.dco_phase(edges, 3.2e-9 + 80e-12) == pytest.approx(10.25)
    with pytest.raises(ngspice.BenchError):
        loop.dco_phase(edges, 40e-9)


def test_high_time_is_the_shortest_pulse_in_dco_periods():
    edges = [index * 320e-12 for index in range(200)]
    rising = [2e-9, 12e-9, 22e-9]
    falling = [rising[0] + 15.25 * 320e-12, rising[1] + 15.1 * 320e-12]
    assert loop.high_periods(edges, rising, falling) == pytest.approx(15.1)
    # a pulse that the run ends inside is left out, and a run without a whole pulse gives none
    assert loop.high_periods(edges, rising[1:], falling[1:]) == pytest.approx(15.1)
    with pytest.raises(ngspice.BenchError):
        loop.high_periods(edges, rising[2:], falling)


def test_a_settling_run_alone_needs_the_divider_high_time():
    assert loop.parse(["--settling-only", "--divider-high-periods", "15.1"]).divider_high_periods == 15.1
    assert loop.parse([]).divider_high_periods is None
    for arguments in (["--settling-only"], ["--divider-high-periods", "15.1"],
                      ["--settling-only", "--divider-high-periods", "0"]):
        with pytest.raises(SystemExit):
            loop.parse(arguments)


def test_miscounts_find_a_cycle_one_period_long_or_short():
    period = 320e-12
    edges = [index * period for index in range(400)]
    ratios = [31, 32, 30, 31]
    divider = [5 * period + 100e-12]
    for ratio in ratios:
        divider.append(divider[-1] + ratio * period)
    assert loop.miscounts(edges, divider, ratios) == 0
    assert loop.miscounts(edges, divider, [31, 31, 30, 31]) == 1
    late = divider[:2] + [edge + period for edge in divider[2:]]
    assert loop.miscounts(edges, late, ratios) == 1
    with pytest.raises(ngspice.BenchError):
        loop.miscounts(edges, divider, ratios[:-1])


def test_wrong_corrections_judge_decisions_and_steps_outside_the_band():
    errors = [10e-12, 6e-12, -5e-12, 1e-12]
    right = [True, True, False, False]
    assert loop.wrong_corrections(errors, right, [500, 513, 526, 513, 500]) == 0
    assert loop.wrong_corrections(errors, [True, False, False, False], [500, 513, 487, 474, 461]) == 1
    assert loop.wrong_corrections(errors, [True, True, False, True], [500, 513, 526, 513, 526]) == 0
    assert loop.wrong_corrections(errors, right, [500, 487, 526, 513, 500]) == 1
    assert loop.wrong_corrections(errors, right, [500, 500, 501, 488, 500]) == 0
    assert loop.wrong_corrections(errors, right, [500, 513, 526, 539, 500]) == 1
    with pytest.raises(ngspice.BenchError):
        loop.wrong_corrections(errors, right, [500, 513])
    with pytest.raises(ngspice.BenchError):
        loop.wrong_corrections(errors, right[:2], [500, 513, 526, 513, 500])


def test_error_after_the_first_zero_crossing_in_either_order():
    assert loop.after_first_crossing([5e-12, 3e-12, -1e-12, 2e-12, -4e-12]) == pytest.approx(4e-12)
    assert loop.after_first_crossing([-5e-12, -3e-12, 1e-12, -2e-12, 0.5e-12]) == pytest.approx(2e-12)
    assert loop.after_first_crossing([5e-12, 4e-12, 3e-12]) is None


def test_power_comes_from_every_supply_and_fails_on_a_failed_measure():
    log = "\n".join(f"supply_{name} = -{index + 1}e-3" for index, name in enumerate(loop.SUPPLIES))
    powers = loop.supply_power(log, 1.8)
    assert powers["ref"] == pytest.approx(1.8)
    assert powers["dco"] == pytest.approx(4 * 1.8)
    broken = log.replace("supply_dco = -4e-3", "meas tran supply_dco avg i(vdco) failed!")
    with pytest.raises(ngspice.BenchError):
        loop.supply_power(broken, 1.8)


# frequency counter

def counter_record(rises, edges, lost=(), doubled=()):
    """(rise, count_rise) as the logic holds them: after rising edge k, the edges before rising edge k - 1, with
    the edges of the cycles in lost not counted and those in doubled counted twice."""
    record = []
    for index, rise in enumerate(rises):
        count = 0
        for cycle, (start, end) in enumerate(zip([0.0] + rises, rises[:index])):
            came = sum(1 for edge in edges if start <= edge < end)
            count += 0 if cycle in lost else 2 * came if cycle in doubled else came
        record.append((rise, count % 256))
    return record


RISES = [index * 10e-9 for index in range(1, 40)]
EDGES = [rise + 1.2e-9 for rise in RISES]


def test_counter_that_counts_every_divider_edge_misses_none():
    misses, compared = loop.counter_misses(counter_record(RISES, EDGES), EDGES, 100e-9)
    assert (misses, compared) == (0, 28)
    # a cycle with no edge and one with two are counted as they came
    uneven = EDGES[:10] + EDGES[11:20] + [RISES[20] + 4e-9] + EDGES[20:]
    assert loop.counter_misses(counter_record(RISES, uneven), uneven, 10e-9)[0] == 0


def test_counter_misses_a_stuck_or_doubling_counter_and_wraps():
    stuck = [(rise, 0) for rise in RISES]
    assert loop.counter_misses(stuck, EDGES, 100e-9) == (28, 28)
    assert loop.counter_misses(stuck, [], 100e-9) == (0, 28)
    assert loop.counter_misses(counter_record(RISES, EDGES, lost={20}), EDGES, 100e-9)[0] == 1
    assert loop.counter_misses(counter_record(RISES, EDGES, doubled={15, 30}), EDGES, 100e-9)[0] == 2
    wrapped = [(rise, (count + 250) % 256) for rise, count in counter_record(RISES, EDGES)]
    assert loop.counter_misses(wrapped, EDGES, 100e-9)[0] == 0


def test_counter_refuses_an_edge_at_a_clock_edge():
    edges = EDGES[:20] + [RISES[20] + 0.1e-9] + EDGES[21:]
    with pytest.raises(ngspice.BenchError):
        loop.counter_misses(counter_record(RISES, edges), edges, 100e-9)


def test_counter_record_is_read_in_picoseconds_and_fails_when_missing_or_garbled(tmp_path):
    record = tmp_path / "counts.txt"
    record.write_text("10037.500 0\n20037.499 1\n")
    assert loop.logic_counts(record) == [(pytest.approx(10.0375e-9), 0), (pytest.approx(20.037499e-9), 1)]
    with pytest.raises(ngspice.BenchError):
        loop.logic_counts(tmp_path / "absent.txt")
    for text in ("", "10037.500 0\n20037.499\n", "10037.500 x\n"):
        record.write_text(text)
        with pytest.raises(ngspice.BenchError):
            loop.logic_counts(record)


def test_wrapper_writes_the_counter_only_when_asked():
    text, _ = loop.wrapper(PRESETS, counts="/run/transistor_counts.txt")
    assert '$fopen("/run/transistor_counts.txt", "w")' in text
    assert "core.count_rise" in text
    assert "count_rise" not in loop.wrapper(PRESETS)[0]


# presets

def test_gears_at_thirty_kilohertz():
    steps = loop.gears(30e3, 3.125e9)
    assert steps["beta_fast"] == 13
    assert steps["beta_track"] == 2
    assert steps["beta_fast"] * 30e3 / 3.125e9 * 10e-9 >= 1.2e-12
    assert loop.gears(15e3, 3.125e9)["beta_fast"] == 25


def test_gears_refuse_a_bad_gain():
    with pytest.raises(ngspice.BenchError):
        loop.gears(0.0, 3.125e9)
    with pytest.raises(ngspice.BenchError):
        loop.gears(1e3, 3.125e9)


def test_table_spans_one_dco_period():
    entries = loop.table_entries(320e-12, 0.3e-12)
    assert len(entries) == 17
    assert entries[0] == 0
    assert entries[8] == round(160 / 0.3)
    assert entries[16] == round(320 / 0.3)
    with pytest.raises(ngspice.BenchError):
        loop.table_entries(320e-12, 0.1e-12)


def test_spice_numbers():
    assert loop.spice_number("0.3p") == pytest.approx(0.3e-12)
    assert loop.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert loop.spice_number("10m") == pytest.approx(10e-3)
    assert loop.spice_number("2.85e9") == pytest.approx(2.85e9)
    with pytest.raises(ngspice.BenchError):
        loop.spice_number("fast")


PRESETS = {"coarse": 5, "medium": 24, "fine": 500, "fine_gain_hz": 30e3, "frequency": 3.125e9,
           "table": loop.table_entries(320e-12, 0.3e-12)}


def test_wrapper_puts_the_first_listed_output_at_the_top_bit():
    text, _ = loop.wrapper(PRESETS)
    outputs = loop.logic_outputs()
    assert len(outputs) == 34
    assert "output [17:0] out0, output [15:0] out1" in text
    assert "assign out0[17] = coarse_bits[0];" in text
    assert "assign out1[0] = status_bits[3];" in text
    assert "204'h42b" in text
    assert "wire ckref = in_bits[4];" in text and "wire ckdiv = in_bits[1];" in text
    assert "wire ckdtc = in_bits[0];" in text and ".ckdtc(ckdtc)" in text
    assert ".ckdiv(ckdiv)" in text
    assert "velspur_phase" not in text


def test_wrapper_adds_the_phase_model_for_the_settling_run():
    text, _ = loop.wrapper(PRESETS, {"preset_hz": 3.1251e9, "first_cycles": 32.5, "skew": -12e-12,
                                     "high_periods": 15.14})
    assert "output [17:0] out0, output [17:0] out1" in text
    assert ".PRESET_HZ(3125100000.000000), .PRESET_FINE(500)" in text
    assert ".FIRST_CYCLES(32.500000000)," in text and ".HIGH_PERIODS(15.140000)" in text
    assert "assign out1[1] = phase_out;" in text and "assign out1[0] = phaseb_out;" in text
    assert "assign #(0.000) phaseb_out = ~phase;" in text and "assign #(12.000) phase_out = phase;" in text
    text, _ = loop.wrapper(PRESETS, {"preset_hz": 3.1251e9, "first_cycles": 32.5, "skew": 7e-12,
                                     "high_periods": 15.14})
    assert "assign #(7.000) phaseb_out = ~phase;" in text and "assign #(0.000) phase_out = phase;" in text


# deck

def test_static_controls_hold_each_line_at_its_preset_bit():
    lines = loop.static_controls({"coarse": 5, "medium": 18, "trim": 2}).splitlines()
    assert len(lines) == 11
    assert "xhold_coarse0 vdd_dig 0 0 vdd_dig vdd_dig coarse0 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_coarse1 0 0 0 vdd_dig vdd_dig coarse1 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_medium4 vdd_dig 0 0 vdd_dig vdd_dig medium4 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_medium0 0 0 0 vdd_dig vdd_dig medium0 sky130_fd_sc_hd__buf_2" in lines
    assert "xhold_trim1 vdd_dig 0 0 vdd_dig vdd_dig trim1 sky130_fd_sc_hd__buf_2" in lines


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.vdd = 1.8
        self.header.write_text(".param vdd=1.8\n")
        self.netlist.write_text("* no cells\n.subckt velspur_dco a b\n.ends\n.subckt velspur_bias a\n.ends\n")

    def includes(self, *circuits):
        return "\n".join([f'.include "{self.header}"', f'.include "{self.netlist}"'] + list(circuits))


def test_settling_deck_runs_one_analysis_without_the_dco(tmp_path):
    edges = {"out_rise": 40e-12, "outb_fall": 48e-12, "skew": 0.0}
    text = loop.settling_deck(FakeCorner(tmp_path), frozenset({"oscillator"}), "logic.vvp", PRESETS, edges, 100e-9,
                              tmp_path / "loop.dat")
    cards = [line.split()[0].lower() for line in text.splitlines() if line.strip()]
    assert ".tran" not in cards and ".meas" not in cards and cards.count("tran") == 1
    assert "tran 2e-10 1e-07 0 2e-10" in text
    assert "velspur_oscillator.sp" in text
    cells = (tmp_path / "loop_cells.sp").read_text()
    assert "velspur_dco" not in cells and "velspur_bias" in cells
    assert "sin(0 0.4 1e+08 1.000000e-09 0 0)" in text
    assert "delay=3.925e-10" in text and "rise_delay=1e-11" in text
    assert "divider_out dac_bridge(out_low=0 out_high={vdd} t_rise=5e-11 t_fall=5e-11)" in text
    assert "divider_outb dac_bridge(out_low=0 out_high={vdd} t_rise=6e-11 t_fall=6e-11)" in text


def ramp(times, start, width, rising, vdd=1.8):
    values = []
    for time in times:
        share = min(1.0, max(0.0, (time - start) / width))
        values.append(vdd * (share if rising else 1 - share))
    return values


def test_output_edges_give_rise_fall_and_skew_of_either_sign():
    times = [index * 1e-12 for index in range(2000)]
    out = ramp(times, 1000e-12, 50e-12, True)
    early = ramp(times, 980e-12, 40e-12, False)
    edges = loop.output_edges(times, out, early, 1025e-12, 1.8)
    assert edges["out_rise"] == pytest.approx(40e-12, abs=0.5e-12)
    assert edges["outb_fall"] == pytest.approx(32e-12, abs=0.5e-12)
    assert edges["skew"] == pytest.approx(-25e-12, abs=0.5e-12)
    late = ramp(times, 1030e-12, 40e-12, False)
    assert loop.output_edges(times, out, late, 1025e-12, 1.8)["skew"] == pytest.approx(25e-12, abs=0.5e-12)
    with pytest.raises(ngspice.BenchError):
        loop.output_edges(times, out, [1.8] * len(times), 1025e-12, 1.8)


def test_transistor_deck_releases_the_divider_from_the_bench(tmp_path):
    text = loop.transistor_deck(FakeCorner(tmp_path), "logic.vvp", PRESETS, 20e-12, 40e-9, 100e-9,
                                tmp_path / "loop.dat", 90e-9)
    assert "vrestart_bench restart 0 pwl(0 {vdd} 4.000000e-08 {vdd}" in text
    assert "d_restart_logic" in text and " d_restart " not in text
    assert "sin(0 0.4 1e+08 1.020000e-09 0 0)" in text
    assert text.count("meas tran supply_") == len(loop.SUPPLIES)
    assert "from=9e-08 to=1e-07" in text
    assert ("abridge [ckref_logic reset late ckdiv_logic ckdtc_logic] [d_ckref d_rst_n d_late d_ckdiv d_ckdtc] "
            "logic_in") in text
    assert "restart ckref_logic late ckdiv_logic ckdtc_logic\n+ vdd_ref" in text
    with pytest.raises(ngspice.BenchError):
        loop.transistor_deck(FakeCorner(tmp_path), "logic.vvp", PRESETS, -2e-9, 40e-9, 100e-9,
                             tmp_path / "loop.dat", 90e-9)


def top_ports():
    return loop.subckt_ports(loop.TOP_NETLIST, "velspur_top")


def test_logic_inputs_of_velspur_logic_in_header_order():
    inputs = loop.module_inputs(loop.LOGIC_SOURCE)
    assert inputs[:5] == ["ckref", "rst_n", "late", "ckdiv", "ckdtc"]
    assert "reg_write_data" in inputs and "preset_table" in inputs and "restart" not in inputs


def test_unwired_inputs_need_a_bridge_wire_on_a_port_of_the_top_level():
    inputs = ["ckref", "rst_n", "late", "ckdiv", "ckdtc", "reg_write", "preset_fine"]
    ports = ["ref", "ckref_logic", "late", "ckdiv_logic", "ckdtc_logic", "vss"]
    deck = "xtop ref ckref_logic late\n+ ckdiv_logic ckdtc_logic 0 velspur_top"
    wired = "velspur_logic core (\n  .ckref(ckref), .rst_n(rst_n), .late(late), .ckdiv(ckdiv), .ckdtc(ckdtc),\n" \
            "  .reg_write(reg_write), .preset_fine(10'd5));"
    saved = dict(loop.LOGIC_INPUTS)
    loop.LOGIC_INPUTS["ckdtc"] = "ckdtc_logic"
    try:
        assert loop.unwired_inputs(wired, deck, inputs, ports) == []
        assert loop.unwired_inputs(wired.replace(".ckdtc(ckdtc)", ".ckdtc(1'b0)"), deck, inputs, ports) == ["ckdtc"]
        assert loop.unwired_inputs(wired.replace(".late(late), ", ""), deck, inputs, ports) == ["late"]
        # a node on another port, or a top level without the port, leaves the input unwired
        assert loop.unwired_inputs(wired, deck.replace("ckdiv_logic ckdtc", "ckdtc_logic ckdiv"), inputs,
                                   ports) == ["ckdiv", "ckdtc"]
        assert loop.unwired_inputs(wired, deck.replace(" ckdtc_logic", " 0"), inputs,
                                   ports) == ["ckdtc"]
        with pytest.raises(ngspice.BenchError):
            loop.unwired_inputs(wired, deck, inputs, ports[:-1])
        with pytest.raises(ngspice.BenchError):
            loop.unwired_inputs("", deck, inputs, ports)
    finally:
        loop.LOGIC_INPUTS.clear()
        loop.LOGIC_INPUTS.update(saved)


def test_subckt_ports_and_instance_nodes_fail_when_missing(tmp_path):
    path = tmp_path / "top.sp"
    path.write_text(".subckt top a b\n+ c\n.ends\n")
    assert loop.subckt_ports(path, "top") == ["a", "b", "c"]
    with pytest.raises(ngspice.BenchError):
        loop.subckt_ports(path, "other")
    with pytest.raises(ngspice.BenchError):
        loop.instance_nodes("xother a b top", "xtop")
    with pytest.raises(ngspice.BenchError):
        loop.module_inputs(path)


def test_every_clock_and_data_input_of_the_logic_comes_from_a_top_level_port():
    text, _ = loop.wrapper(PRESETS)
    assert loop.unwired_inputs(text, loop.top_instance(), loop.module_inputs(loop.LOGIC_SOURCE), top_ports()) == []


# transistor run start

class ReadCorner:
    vdd = 1.8


def test_start_prediction_moves_the_divider_by_whole_periods_and_the_reference_by_the_rest():
    period = 320e-12
    oscillator = {"dco_edges": [index * period for index in range(160)], "first": 111, "delay": 170e-12,
                  "frequency": 1 / period, "release": 24e-9}
    times = [0.0, 300e-9]
    high, low = [1.8, 1.8], [0.0, 0.0]
    target = 81.3e-9
    settling = {"dtc_edges": [target - (loop.START_EDGE - index) * 10e-9 for index in range(8)],
                "ratios": (times, high, low)}
    release, shift = loop.predict_start(ReadCorner(), oscillator, settling, 1.0, 80e-9, 5e-12)
    assert abs(shift) <= period / 2
    moves = round((release - 24e-9) / period)
    assert release == pytest.approx(24e-9 + moves * period, abs=1e-15)
    edges = [(111 + moves + 31 * cycle) * period + 170e-12 for cycle in range(20)]
    nearest = min(edges, key=lambda edge: abs(edge - target))
    assert nearest - (target + shift) == pytest.approx(5e-12, abs=1e-15)


def test_start_prediction_releases_only_where_the_ratio_is_31():
    period = 320e-12
    oscillator = {"dco_edges": [index * period for index in range(160)], "first": 111, "delay": 170e-12,
                  "frequency": 1 / period, "release": 24e-9}
    times = [0.0, 300e-9]
    settling = {"dtc_edges": [81.3e-9 + (index - loop.START_EDGE) * 10e-9 for index in range(8)],
                "ratios": (times, [1.8, 1.8], [1.8, 1.8])}
    with pytest.raises(ngspice.BenchError):
        loop.predict_start(ReadCorner(), oscillator, settling, 1.0, 80e-9, 5e-12)


# model comparison

def test_preset_frequency_reads_the_tank_before_the_fine_code_moves():
    step = 50e-12
    times = [index * step for index in range(int(100e-9 / step))]
    slow, fast = 1 / 3.125e9, 1 / 3.1e9
    edges = [index * slow for index in range(int(82e-9 / slow))]
    edges += [edges[-1] + index * fast for index in range(1, int(18e-9 / fast))]
    quiet = [0.0] * len(times)
    moving = [1.8 if time > 81.7e-9 else 0.0 for time in times]
    assert loop.preset_frequency(times, edges, [quiet, moving], 95e-9, 0.9) == pytest.approx(3.125e9, rel=1e-9)
    falling = [1.8 - value for value in moving]
    assert loop.preset_frequency(times, edges, [falling, quiet], 95e-9, 0.9) == pytest.approx(3.125e9, rel=1e-9)
    assert loop.preset_frequency(times, edges, [quiet], 80e-9, 0.9) == pytest.approx(3.125e9, rel=1e-9)
    assert loop.preset_frequency(times, edges, [quiet], 100e-9, 0.9) < 3.125e9


def test_preset_frequency_needs_a_long_enough_quiet_stretch():
    step = 50e-12
    times = [index * step for index in range(int(100e-9 / step))]
    edges = [index * 320e-12 for index in range(300)]
    early = [1.8 if time > 72e-9 else 0.0 for time in times]
    with pytest.raises(ngspice.BenchError):
        loop.preset_frequency(times, edges, [early], 95e-9, 0.9)
    with pytest.raises(ngspice.BenchError):
        loop.preset_frequency(times, edges[:10], [[0.0] * len(times)], 95e-9, 0.9)


def test_model_comparison_fails_as_a_bench_error():
    class Corner:
        name = "tt"
        temp = 27.0
    codes = list(range(0, 2047, 64)) + [2047]
    presets = {"coarse": 8, "medium": 22, "fine": 553, "fine_gain_hz": 31e3, "medium_step_hz": 2.5e6,
               "dtc_codes": codes, "dtc_delays": [0.9e-9 + code * 0.384e-12 for code in codes],
               "table": loop.table_entries(320e-12, 0.384e-12)}
    errors = [8e-12, 8e-12, 6.5e-12, 5e-12, 3.3e-12, 1.7e-12, -0.3e-12, -2e-12, -1.7e-12, -1e-12, -0.3e-12, 0.6e-12]
    pct, model = loop.model_response(Corner(), presets, 3.125e9, 170e-12, 15.14, errors)
    assert 0 <= pct < 100 and len(model) == len(errors)
    with pytest.raises(ngspice.BenchError):
        loop.model_response(Corner(), presets, 3.125e9, 170e-12, 15.14, errors[:11])
    with pytest.raises(ngspice.BenchError):
        loop.model_response(Corner(), presets, float("nan"), 170e-12, 15.14, errors)
    with pytest.raises(ngspice.BenchError):
        loop.model_response(Corner(), presets, 3.125e9, 170e-12, float("nan"), errors)


# oscillator run

def test_start_check_takes_the_window_and_names_a_start_outside_it_on_either_side():
    for error in (5e-12, 3e-12, 8e-12):
        assert loop.start_problem(error) is None
    for error in (2.2e-12, 11.3e-12, -5e-12):
        assert "did not start as designed" in loop.start_problem(error)


def test_window_frequency_reads_only_the_edges_inside_the_window():
    edges = [index * 320e-12 for index in range(100)] + [32e-9 + index * 330e-12 for index in range(100)]
    assert loop.window_frequency(edges, (0.0, 31.7e-9)) == pytest.approx(1 / 320e-12)
    assert loop.window_frequency(edges, (32e-9, 70e-9)) == pytest.approx(1 / 330e-12)
    with pytest.raises(ngspice.BenchError):
        loop.window_frequency(edges, (0.0, 5e-9))


def test_no_fine_correction_needs_no_dco_run():
    assert loop.fine_step(None, PRESETS, 0) == 0.0


def test_drift_per_cycle_over_the_compared_cycles():
    assert loop.drift_per_cycle([0.0, 0.05e-12, 0.1e-12]) == pytest.approx(0.05e-12)
    times = [index * 10e-9 for index in range(30)]
    values = [0.04e-12 * index for index in range(30)]
    compared = [50e-9 + index * 10e-9 for index in range(12)]
    assert loop.drift_per_cycle(values, compared, times) == pytest.approx(0.04e-12)
    with pytest.raises(ngspice.BenchError):
        loop.drift_per_cycle(values[:3], compared, times[:3])


def test_block_comparison_fails_as_a_bench_error():
    class Corner:
        name = "tt"
        temp = 27.0
    codes = list(range(0, 2047, 64)) + [2047]
    presets = {"coarse": 8, "medium": 22, "fine": 553, "fine_gain_hz": 31e3, "medium_step_hz": 2.5e6,
               "dtc_codes": codes, "dtc_delays": [0.9e-9 + code * 0.384e-12 for code in codes],
               "table": loop.table_entries(320e-12, 0.384e-12)}
    errors = [8e-12, 8e-12, 6.5e-12, 5e-12, 3.3e-12, 1.7e-12, -0.3e-12, -2e-12, -1.7e-12, -1e-12, -0.3e-12, 0.6e-12]
    blocks = {"fine_hz": {553 + offset: 3.125e9 + 31e3 * offset for offset in (-40, -20, 0, 20, 40)},
              "lag_s": 0.9e-9, "reference_s": [0.0] * 14, "dco_hz": [3.125e9] * 14}
    pct, model = loop.block_response(Corner(), presets, blocks, 170e-12, 15.14, errors)
    assert 0 <= pct < 100 and len(model) == len(errors)
    with pytest.raises(ngspice.BenchError):
        loop.block_response(Corner(), presets, dict(blocks, reference_s=[0.0] * 5), 170e-12, 15.14, errors)
    with pytest.raises(ngspice.BenchError):
        loop.block_response(Corner(), presets, dict(blocks, fine_hz={553: 3.125e9}), 170e-12, 15.14, errors)


def test_block_inputs_anchor_the_fine_codes_and_sample_the_drifts_at_the_compared_edges(monkeypatch, tmp_path):
    import dtc
    import fine

    class Corner:
        folder = tmp_path

    first = 80e-9
    curve = [(time, 3.125e9 - 1e3 * time * 1e9) for time in [index * 5e-9 for index in range(1, 50)]]
    offsets = [(6e-9 + index * 10e-9, 0.6e-9 + 0.05e-12 * index) for index in range(25)]
    delays = [(6.6e-9 + index * 10e-9, 1.2e-9) for index in range(25)]
    monkeypatch.setattr(fine, "startup", lambda *arguments: curve)
    monkeypatch.setattr(dtc, "reference_drift", lambda *arguments: (offsets, delays))
    bench = {"frequencies": {513: 3.1e9, 553: 3.125e9, 593: 3.15e9}, "middles": {513: 20e-9, 553: 30e-9, 593: 40e-9},
             "lag_s": 0.9e-9, "lags": [0.9e-9, 0.9e-9]}
    presets = {"coarse": 8, "medium": 22, "fine": 553, "table": list(range(17))}
    blocks = loop.block_inputs(Corner(), presets, bench, first, 0.0, 12)
    # the fine codes move by the drift from the middle of their windows to the first compared edge
    assert blocks["fine_hz"][553] == pytest.approx(3.125e9 - 50e3)
    assert blocks["fine_hz"][513] == pytest.approx(3.1e9 - 60e3)
    assert blocks["dco_hz"][1] - blocks["dco_hz"][0] == pytest.approx(-10e3)
    assert blocks["reference_s"][1] - blocks["reference_s"][0] == pytest.approx(0.05e-12)
    assert len(blocks["reference_s"]) == len(blocks["dco_hz"]) == 12 + loop.BLOCK_SPARE_CYCLES
    monkeypatch.setattr(fine, "startup", lambda *arguments: curve[:10])
    with pytest.raises(ngspice.BenchError):
        loop.block_inputs(Corner(), presets, bench, first, 0.0, 12)
