import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import logic  # noqa: E402

# the mirror is proved against the repository's RTL; VELSPUR_MIRROR_RTL names another copy to compare with
RTL_FOLDER = Path(os.environ.get("VELSPUR_MIRROR_RTL", ROOT / "rtl"))
RTL = sorted(RTL_FOLDER.glob("velspur_*.sv"))
BENCH = ROOT / "tests" / "cases" / "model" / "tb_mirror.sv"
CYCLES = 1200
SEED = 20261220


def decisions(seed, count):
    """Late with a probability that steps through 0.5, 0.85, 0.15 and 0.5, so that the table trains both ways."""
    rng = numpy.random.default_rng(seed)
    chance = numpy.repeat([0.5, 0.85, 0.15, 0.5], -(-count // 4))[:count]
    return [int(value) for value in rng.random(count) < chance]


def gain_table(gain, base=40):
    return [base + round(gain * index / 16) for index in range(17)]


CASES = {
    "31.25": (31.25, False, gain_table(833)),
    "31.25 fallback": (31.25, True, gain_table(833)),
    "30.72": (30.72, False, gain_table(1200)),
    "30.72 fallback": (30.72, True, gain_table(1200)),
    "31.01": (31.01, False, gain_table(600)),
    "31.01 fallback": (31.01, True, gain_table(600)),
    "31.01 gain floor": (31.01, True, gain_table(452)),
    "31.25 gain ceiling": (31.25, False, gain_table(1798, base=10)),
}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on the PATH"
    folder = tmp_path_factory.mktemp("mirror")
    path = folder / "tb_mirror.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, RTL), str(BENCH)],
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    return path


def rtl_trace(image, folder, settings, late):
    (folder / "decisions.txt").write_text("".join(f"{bit}\n" for bit in late))
    table = "".join(f"{entry:03x}" for entry in reversed(settings.preset_table))
    gears = settings.gears
    arguments = [f"+cycles={len(late)}", f"+decisions={folder / 'decisions.txt'}",
                 f"+integer={settings.word_integer}", f"+fraction={settings.word_fraction}",
                 f"+fallback={int(settings.fallback)}", f"+hold={int(settings.hold_lms)}",
                 f"+fine={settings.preset_fine}", f"+fast={gears.fast_cycles}",
                 f"+beta_fast={gears.beta_fast}", f"+beta_track={gears.beta_track}",
                 f"+alpha_fast={gears.alpha_fast}", f"+alpha_track={gears.alpha_track}", f"+table={table}"]
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300,
                         cwd=folder)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "DONE tb_mirror" in run.stdout, run.stdout
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("cycle ")]
    assert len(rows) == len(late)
    assert all(len(row) == 5 and all(field.isdigit() for field in row) for row in rows), "unknown output"
    return [tuple(int(field) for field in row[1:]) for row in rows]


def mirror_trace(settings, late):
    mirror = logic.Logic(settings)
    for _ in range(3):
        mirror.rise()
        mirror.fall(0)
    mirror.release_reset()
    rows = []
    for bit in late:
        mirror.rise()
        mirror.fall(bit)
        rows.append((mirror.dtc_code, mirror.ratio, mirror.fine, mirror.dpd.gain_limit))
    return rows


@pytest.mark.parametrize("case", CASES)
def test_mirror_matches_rtl(case, image, tmp_path):
    word, fallback, table = CASES[case]
    settings = logic.Settings.for_word(word, fallback=fallback, preset_table=table, preset_fine=500,
                                       gears=logic.Gears(40, 12, 2, 192, 16))
    late = decisions(SEED + len(case), CYCLES)
    expected = rtl_trace(image, tmp_path, settings, late)
    found = mirror_trace(settings, late)
    mismatches = [(cycle, want, got) for cycle, (want, got) in enumerate(zip(expected, found)) if want != got]
    assert not mismatches, f"{len(mismatches)} cycles differ, first (cycle, rtl, mirror): {mismatches[:3]}"

    # the case must exercise the table: codes move and both ratios appear
    codes = {row[0] for row in expected[10:]}
    assert len(codes) > 20
    assert len({row[1] for row in expected[10:]}) == 2


def test_gain_limit_cases_reach_the_limit(image, tmp_path):
    for case in ("31.01 gain floor", "31.25 gain ceiling"):
        word, fallback, table = CASES[case]
        settings = logic.Settings.for_word(word, fallback=fallback, preset_table=table,
                                           gears=logic.Gears(40, 12, 2, 192, 16))
        found = mirror_trace(settings, decisions(SEED + len(case), CYCLES))
        assert found[-1][3] == 1, case


def test_mirror_fails_on_a_changed_latency(image, tmp_path):
    word, fallback, table = CASES["31.25"]
    settings = logic.Settings.for_word(word, fallback=fallback, preset_table=table,
                                       gears=logic.Gears(40, 12, 2, 192, 16))
    late = decisions(SEED, 300)
    expected = rtl_trace(image, tmp_path, settings, late)
    shifted = mirror_trace(settings, [0] + late[:-1])
    assert expected != shifted


def lead_steps(decisions):
    """Change of entry 8 at each edge, the residue held where entry 8 takes the whole step."""
    table = gain_table(800)
    dpd = logic.Dpd(table, rule=logic.LEAD_RULE)
    dpd.rise(0x8000, False, True, False, 0, True, table)
    steps = []
    for late in decisions:
        before = dpd.value[8]
        dpd.rise(0x8000, False, True, False, late, False, table)
        steps.append(dpd.value[8] - before)
    return steps


def test_lead_rule_steps_against_the_newer_decision():
    settle = logic.INDEX_DELAYS + 4
    steps = lead_steps([0] * settle + [1, 1, 0, 0])
    small = 1 << logic.MU_TRACK
    assert steps[:settle - 1] == [0] * (settle - 1)
    assert steps[settle - 1:] == [small, -(small << logic.LEAD_CHANGE_SHIFT), -small,
                                  small << logic.LEAD_CHANGE_SHIFT, small]


def test_lead_rule_keeps_the_code_path_of_the_sign_rule():
    table = gain_table(833)
    sign = logic.Dpd(table)
    lead = logic.Dpd(table, rule=logic.LEAD_RULE)
    assert lead.entry == sign.entry
    assert lead.table_codes() == sign.table_codes()
    with pytest.raises(ValueError):
        logic.Dpd(table, rule="filtered")
