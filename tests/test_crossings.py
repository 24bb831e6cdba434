import sys
from pathlib import Path

import pytest

import crossings

KIT = "/kit"


def crossing(name):
    return next(item for item in crossings.CROSSINGS if item.name == name)


def includes(text):
    return [line.split(None, 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_slow_cold_header():
    text = crossings.header(crossing("slow_cold"), KIT)
    models = "/kit/sky130A/libs.tech/combined"
    assert text.splitlines()[0] == "* ss temp=-40"
    assert f"{models}/continuous/parameters_fet_ss.spice" in includes(text)
    assert f"{models}/continuous/parameters_res_high.spice" in includes(text)
    assert f"{models}/continuous/parameters_cap_high.spice" in includes(text)
    assert f"{models}/corners/ss.spice" in includes(text)
    assert f"{models}/rescap/res_high__cap_high__lin.spice" in includes(text)
    assert ".temp -40\n" in text
    assert ".param vdd=1.71\n" in text


def test_passives_cross_the_transistors():
    slow = crossings.header(crossing("ss_passives_low"), KIT)
    fast = crossings.header(crossing("ff_passives_high"), KIT)
    assert any(path.endswith("parameters_fet_ss.spice") for path in includes(slow))
    assert any(path.endswith("rescap/res_low__cap_low.spice") for path in includes(slow))
    assert ".temp 125\n" in slow and ".param vdd=1.71\n" in slow
    assert any(path.endswith("parameters_fet_ff.spice") for path in includes(fast))
    assert any(path.endswith("parameters_res_high.spice") for path in includes(fast))
    assert ".temp -40\n" in fast and ".param vdd=1.89\n" in fast


def test_fast_hot_low_supply():
    text = crossings.header(crossing("fast_hot_low"), KIT)
    assert any(path.endswith("corners/ff.spice") for path in includes(text))
    assert any(path.endswith("parameters_cap_low.spice") for path in includes(text))
    assert ".temp 125\n" in text and ".param vdd=1.71\n" in text


def test_models_follow_the_continuous_parameters():
    paths = includes(crossings.header(crossing("slow_cold"), KIT))
    assert paths.index(next(path for path in paths if "parameters_fet" in path)) < \
        paths.index(next(path for path in paths if path.endswith("models_fet.spice")))
    assert paths[-1].endswith("__lin.spice")


def test_unknown_passive_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.header(crossings.Crossing("odd", "ss", 1.71, 27, "medium", "high", ""), KIT)


def test_figures_skip_notes():
    text = "dtc bench: 132 codes, 223 CPU seconds in ngspice\nrange_ps = 1205.04\nlsb_ps = -0.5887\n"
    assert crossings.figures(text) == {"range_ps": 1205.04, "lsb_ps": -0.5887}


@pytest.mark.parametrize("line", ["inl_ps = nan", "inl_ps = 1.2.3", "inl_ps = failed"])
def test_garbled_figure_fails(line):
    with pytest.raises(crossings.CrossingError):
        crossings.figures(f"range_ps = 400\n{line}\n")


def test_netlist_concatenates_cells(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "velspur_a.sp").write_text(".subckt velspur_a x\n.ends\n")
    (tmp_path / "circuits" / "velspur_b.sp").write_text(".subckt velspur_b y\n.ends\n")
    text = crossings.netlist("pair", ["velspur_b", "velspur_a"], tmp_path)
    assert text.index(".subckt velspur_b") < text.index(".subckt velspur_a")
    with pytest.raises(crossings.CrossingError):
        crossings.netlist("pair", ["velspur_c"], tmp_path)


def fake_kit(tmp_path, name):
    paths = includes(crossings.header(crossing(name), tmp_path))
    for path in map(Path, paths):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* model\n")
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "velspur_a.sp").write_text(".subckt velspur_a x\n.ends\n")


def bench(tmp_path, script):
    fake_kit(tmp_path, "fast_hot_low")
    (tmp_path / "bench.py").write_text(script)
    return crossings.run_bench(crossing("fast_hot_low"), "fake", f"{sys.executable} bench.py", ["velspur_a"],
                               tmp_path, tmp_path / "run", tmp_path)


def test_bench_sees_the_crossing(tmp_path):
    script = ("import os\n"
              "print('vdd =', os.environ['SIGNOFF_VDD'])\n"
              "print('temp =', os.environ['SIGNOFF_TEMP'])\n"
              "print('ff =', int(os.environ['SIGNOFF_PROCESS'] == 'ff'))\n"
              "print('header =', int('.temp 125' in open(os.environ['SIGNOFF_HEADER']).read()))\n")
    record = bench(tmp_path, script)
    assert record["status"] == "ran"
    assert record["figures"] == {"vdd": 1.71, "temp": 125, "ff": 1, "header": 1}


def test_failed_bench_is_reported(tmp_path):
    script = "import sys\nprint('inl_ps = 0.5')\nprint('bench failed: the measure t1 failed', file=sys.stderr)\n" \
             "sys.exit(1)\n"
    record = bench(tmp_path, script)
    assert record["status"] == "failed"
    assert record["message"] == "bench failed: the measure t1 failed"
    assert record["figures"] == {}


def test_silent_bench_is_reported(tmp_path):
    record = bench(tmp_path, "pass\n")
    assert record["status"] == "failed"
    assert "no figure" in record["message"]


def test_missing_model_is_reported(tmp_path):
    (tmp_path / "circuits").mkdir()
    record = crossings.run_bench(crossing("slow_cold"), "fake", "true", [], tmp_path, tmp_path / "run", tmp_path)
    assert record["status"] == "failed"
    assert "missing model file" in record["message"]


ROWS = [{"name": "window", "figure": "edges.duty_pct", "min": 45, "max": 55, "unit": "%"},
        {"name": "ceiling", "figure": "dtc.inl_ps", "max": 1.5, "unit": "ps"},
        {"name": "floor", "figure": "div.fmax_ghz", "min": 3.6, "corners": ["ss"]},
        {"name": "goal", "figure": "dtc.inl_ps", "max": 1.0, "stretch": True}]


def record(bench, **values):
    return {"crossing": "slow_cold", "bench": bench, "status": "ran", "message": "", "figures": values}


def test_judge_both_sides_of_a_window():
    low = crossings.judge([record("edges", duty_pct=44.9)], ROWS)
    high = crossings.judge([record("edges", duty_pct=55.1)], ROWS)
    inside = crossings.judge([record("edges", duty_pct=50.0)], ROWS)
    assert [line["verdict"] for line in low + high + inside] == ["missed", "missed", "met"]


def test_judge_ceiling_floor_and_stretch():
    lines = crossings.judge([record("dtc", inl_ps=1.2), record("div", fmax_ghz=3.5)], ROWS)
    assert [(line["row"], line["verdict"]) for line in lines] == [("ceiling", "met"), ("floor", "missed")]
    assert lines[1]["note"] == "row binds at ss only"
    assert lines[0]["limit"] == "<= 1.5 ps"


def test_judge_keeps_a_failed_bench():
    failed = {"crossing": "slow_cold", "bench": "dtc", "status": "failed", "message": "bench failed: x",
              "figures": {}}
    lines = crossings.judge([failed], ROWS)
    assert [(line["verdict"], line["note"]) for line in lines] == [("failed", "bench failed: x")]


def test_configuration_follows_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.toml").write_text(
        'include = "signoff/b.toml"\n[[bench]]\nname = "dtc"\ncommand = "run"\ncell = ["x"]\n'
        '[[spec]]\nname = "one"\nfigure = "dtc.inl_ps"\nmax = 1\n')
    (tmp_path / "signoff" / "b.toml").write_text('[[spec]]\nname = "two"\nfigure = "dtc.lsb_ps"\nmin = 0.1\n')
    benches, rows = crossings.configuration(tmp_path / "signoff" / "a.toml", tmp_path)
    assert benches["dtc"]["command"] == "run"
    assert [row["name"] for row in rows] == ["one", "two"]
    (tmp_path / "signoff" / "b.toml").write_text("[[spec]\n")
    with pytest.raises(crossings.CrossingError):
        crossings.configuration(tmp_path / "signoff" / "a.toml", tmp_path)


def test_slots_never_exceed_the_limit():
    slots = crossings.Slots(2)
    assert slots.take(2) == 2
    assert slots.free == 0
    slots.give(2)
    single = crossings.Slots(1)
    assert single.take(2) == 1


def test_a_rerun_replaces_only_its_own_records():
    old = [{"crossing": "slow_cold", "bench": "div", "status": "failed"},
           {"crossing": "slow_cold", "bench": "dtc", "status": "ran"}]
    new = [{"crossing": "slow_cold", "bench": "div", "status": "ran"}]
    kept = crossings.merged(old, new)
    assert sorted((record["bench"], record["status"]) for record in kept) == [("div", "ran"), ("dtc", "ran")]
