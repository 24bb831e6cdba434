import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import logic  # noqa: E402

# the mirror is proved against the repository's RTL; VELSPUR_MIRROR_RTL names another copy to compare with
RTL_FOLDER = Path(os.environ.get("VELSPUR_MIRROR_RTL", ROOT / "rtl"))
RTL = sorted(RTL_FOLDER.glob("velspur_*.sv"))
BENCH = ROOT / "tests" / "cases" / "model" / "tb_mirror.sv"
OUTPUTS = ("coarse", "medium", "fine", "dtc_code", "ratio", "restart", "divider_restart", "lock", "status",
           "reg_read_data")

RESTART, LOCK, STATUS = (OUTPUTS.index(name) for name in ("restart", "lock", "status"))

# the testbench's dco: 2.85 GHz, 40 MHz a coarse step, 2.5 MHz a medium step, 30 kHz a fine step at 512
BASE_HZ, COARSE_HZ, MEDIUM_HZ, FINE_HZ = 2.85e9, 40e6, 2.5e6, 30e3


def preset_codes(word):
    target = word * 100e6
    coarse, medium = min(((c, m) for c in range(16) for m in range(32)),
                         key=lambda codes: abs(BASE_HZ + codes[0] * COARSE_HZ + codes[1] * MEDIUM_HZ - target))
    fine = 512 + round((target - BASE_HZ - coarse * COARSE_HZ - medium * MEDIUM_HZ) / FINE_HZ)
    return coarse, medium, fine


def straight_table(gain):
    return [logic.Logic.TABLE_BASE + (gain * index + 8) // 16 for index in range(17)]


class Case:
    def __init__(self, word, fallback=False, cold=True, dtc_gain=780, cycles=1300, dead_from=-1,
                 table_gain=780, events=()):
        self.word, self.fallback, self.cold, self.dtc_gain = word, fallback, cold, dtc_gain
        self.cycles, self.dead_from, self.table_gain, self.events = cycles, dead_from, table_gain, events

    def stimulus(self):
        """(preset_start, write, address, data) for each edge after the first; reads cycle through every address."""
        integer, fraction = logic.word_fields(self.word)
        writes = [(logic.FRACTION, fraction), (logic.INTEGER, integer)]
        if self.cold:
            writes.append((logic.CONTROL, 1 | (self.fallback << 1)))
        else:
            writes += [(logic.CONTROL, self.fallback << 1), (logic.FAST_STEPS, logic.steps_field(12, 192)),
                       (logic.TRACK_STEPS, logic.steps_field(2, 16)), (logic.FAST_LENGTH, 100)]
        rows = [(0, 0, index % 16, 0) for index in range(self.cycles)]
        for index, (address, data) in enumerate(writes):
            rows[3 + index] = (0, 1, address, data)
        if not self.cold:
            start = 3 + len(writes)
            rows[start:] = [(1,) + row[1:] for row in rows[start:]]
        for index, address, data in self.events:
            rows[index] = (rows[index][0], 1, address, data)
        return rows


# a dtc too short for one period drives the gain to its guard during acquisition and halts after 7 us
SHORT_WORD = 6500
SHORT_CYCLES = 6800

CASES = {
    "31.25 cold": Case(31.25),
    "31.25 cold fallback": Case(31.25, fallback=True),
    "30.72 cold": Case(30.72, dtc_gain=1635),
    "30.72 cold fallback": Case(30.72, fallback=True, dtc_gain=1635),
    "31.01 cold": Case(31.01, dtc_gain=372),
    "31.01 cold fallback": Case(31.01, fallback=True, dtc_gain=372),
    "31.25 preset": Case(31.25, cold=False, dtc_gain=700, cycles=700),
    "31.25 preset fallback": Case(31.25, fallback=True, cold=False, dtc_gain=700, cycles=700),
    "30.72 preset": Case(30.72, cold=False, dtc_gain=860, cycles=700),
    "30.72 preset fallback": Case(30.72, fallback=True, cold=False, dtc_gain=860, cycles=700),
    "31.01 preset": Case(31.01, cold=False, dtc_gain=700, cycles=700),
    "31.01 preset fallback": Case(31.01, fallback=True, cold=False, dtc_gain=700, cycles=700),
    # a short dtc halts with the gain at its limit; a refused word keeps the halt and a good one leaves it
    "short dtc": Case(31.25, dtc_gain=3000, cycles=SHORT_CYCLES,
                      events=[(SHORT_WORD, logic.FRACTION, 0x1000), (SHORT_WORD + 1, logic.INTEGER, 30),
                              (SHORT_WORD + 50, logic.INTEGER, 31)]),
    "gain floor": Case(31.25, cold=False, dtc_gain=250, table_gain=345, cycles=3000),
    "gain ceiling": Case(30.72, cold=False, dtc_gain=2100, table_gain=1985, cycles=3000),
    "stopped divider": Case(31.25, cycles=1100, dead_from=950),
}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on the PATH"
    folder = tmp_path_factory.mktemp("mirror")
    path = folder / "tb_mirror.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", str(path), *map(str, RTL), str(BENCH)],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    return path


def rtl_rows(image, folder, case):
    """Per cycle: (preset_start, write, address, data, rise_edges, late, fall_edges) and the outputs."""
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{(start << 21) | (write << 20) | (address << 16) | data:06x}\n"
                                for start, write, address, data in case.stimulus()))
    coarse, medium, fine = preset_codes(case.word)
    table = "".join(f"{entry:03x}" for entry in reversed(straight_table(case.table_gain)))
    arguments = [f"+cycles={case.cycles}", f"+stimulus={stimulus}", f"+table={table}", f"+coarse={coarse}",
                 f"+medium={medium}", f"+fine={fine}", f"+dtc_gain={case.dtc_gain}", f"+dead_from={case.dead_from}"]
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300,
                         cwd=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "DONE tb_mirror" in run.stdout, run.stdout
    rows = [line.split()[2:] for line in run.stdout.splitlines() if line.startswith("cycle ")]
    assert len(rows) == case.cycles
    assert all(len(row) == 7 + len(OUTPUTS) and all(field.isdigit() for field in row) for row in rows), \
        "unknown or missing field"
    return [(tuple(map(int, row[:7])), tuple(map(int, row[7:]))) for row in rows]


def mirror_rows(case, inputs):
    coarse, medium, fine = preset_codes(case.word)
    mirror = logic.Logic(preset_coarse=coarse, preset_medium=medium, preset_fine=fine,
                         preset_table=straight_table(case.table_gain))
    for _ in range(3):
        mirror.rise()
        mirror.fall(0)
    mirror.release_reset()
    rows = []
    for start, write, address, data, rise_edges, late, fall_edges in inputs:
        mirror.preset_start = start
        mirror.rise(rise_edges, write, address, data)
        mirror.ckdtc()
        mirror.fall(late, fall_edges)
        rows.append(tuple(getattr(mirror, name) for name in OUTPUTS))
    return rows, mirror


def compare(image, folder, name):
    case = CASES[name]
    rows = rtl_rows(image, folder, case)
    found, mirror = mirror_rows(case, [row[0] for row in rows])
    expected = [row[1] for row in rows]
    mismatches = [(cycle, dict((key, (want, got)) for key, want, got in zip(OUTPUTS, wanted, seen) if want != got))
                  for cycle, (wanted, seen) in enumerate(zip(expected, found)) if wanted != seen]
    return rows, expected, mirror, mismatches


@pytest.mark.parametrize("name", CASES)
def test_mirror_matches_rtl(name, image, tmp_path):
    rows, expected, mirror, mismatches = compare(image, tmp_path, name)
    assert not mismatches, f"{len(mismatches)} cycles differ, first (cycle, {{output: (rtl, mirror)}}): {mismatches[:3]}"

    # the case must exercise the loop: codes move, both of the word's ratios appear, and the ckdiv train runs
    codes = {row[3] for row in expected}
    assert len(codes) > 8
    assert len({row[4] for row in expected}) >= 2
    assert rows[-1][0][4] > 100


def status_bits(row):
    return {bit for bit in range(7) if row[STATUS] >> bit & 1}


def test_cases_reach_their_phases(image, tmp_path):
    """Cold starts reach lock, and the failure cases halt and recover as the logic's document gives."""
    for name in ("31.25 cold", "30.72 cold fallback"):
        rows = rtl_rows(image, tmp_path, CASES[name])
        assert any(row[1][LOCK] for row in rows), name

    rows = rtl_rows(image, tmp_path, CASES["short dtc"])
    halted = [index for index, row in enumerate(rows) if row[1][STATUS] >> logic.STATUS_HALT & 1]
    word = SHORT_WORD
    assert halted and halted[0] < word - 500
    assert status_bits(rows[word - 1][1]) == {logic.STATUS_HALT, logic.STATUS_GAIN_LIMIT,
                                              logic.STATUS_CALIBRATION_FAILED}
    assert not any(row[1][RESTART] or row[1][LOCK] for row in rows[halted[0] + 1:word + 3])
    assert logic.STATUS_WORD_REFUSED in status_bits(rows[word + 5][1])
    assert logic.STATUS_HALT in status_bits(rows[word + 5][1])
    assert status_bits(rows[word + 55][1]) == set()
    assert rows[word + 55][1][RESTART] == 1

    rows = rtl_rows(image, tmp_path, CASES["gain floor"])
    assert status_bits(rows[-1][1]) == {logic.STATUS_HALT, logic.STATUS_GAIN_LIMIT}
    rows = rtl_rows(image, tmp_path, CASES["gain ceiling"])
    assert status_bits(rows[-1][1]) == {logic.STATUS_HALT, logic.STATUS_GAIN_LIMIT, logic.STATUS_CALIBRATION_FAILED}

    rows = rtl_rows(image, tmp_path, CASES["stopped divider"])
    assert rows[949][1][LOCK] == 1
    assert any(row[1][RESTART] for row in rows[950:960])


@pytest.mark.parametrize("module, name, value", [
    (logic.Dpd, "TAG_LAG", logic.Dpd.TAG_LAG + 1),
    (logic.Sequencer, "PULL_CYCLES", logic.Sequencer.PULL_CYCLES - 1),
    (logic.LockDetect, "QUARTER_BOUND", 2),
])
def test_mirror_fails_on_a_changed_latency_or_constant(module, name, value, image, tmp_path, monkeypatch):
    monkeypatch.setattr(module, name, value)
    mismatches = compare(image, tmp_path, "31.25 cold")[3]
    assert mismatches


def test_word_fields_and_steps():
    assert logic.word_fields(31.25) == (31, 0x4000)
    assert logic.word_fields(30.5) == (30, 0x8000)
    assert logic.word_fields(31.9999999) == (32, 0)
    assert logic.steps_field(13, 96) == 0x600D
    assert [logic.binary(logic.gray(value)) for value in range(256)] == list(range(256))


def lead_steps(decisions):
    """Change of entry 8 at each edge in the fast gear, the residue held where entry 8 takes the whole step."""
    dpd = logic.Dpd()
    table = straight_table(800)
    dpd.rise(1, table, 0x8000, 0, 1, logic.Sequencer.FAST, 0)
    steps = []
    for late in decisions:
        before = dpd.value[8]
        dpd.rise(0, table, 0x8000, 0, 1, logic.Sequencer.FAST, late)
        steps.append(dpd.value[8] - before)
    return steps


def test_lead_rule_steps_against_the_newer_decision():
    # a decision moves the table at the next edge, the first one after the extra tag stage has filled
    first = logic.Dpd.TAG_LAG + 3
    steps = lead_steps([0] * (first + 1) + [1, 1, 0, 0])
    small = 1 << logic.Dpd.SHIFT_FAST
    big = small << logic.LEAD_CHANGE_SHIFT
    assert steps[:first] == [0] * first
    assert steps[first:] == [small, small, -big, -small, big]


def test_table_fraction_bits_stay_off_the_code_path():
    dpd = logic.Dpd()
    table = straight_table(833)
    dpd.load(table)
    assert dpd.entry == [entry << logic.Dpd.ENTRY_FRACTION_BITS for entry in table]
    assert dpd.table_codes() == table
    with pytest.raises(ValueError):
        logic.Logic(preset_table=table[:-1])
