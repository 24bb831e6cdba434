import itertools
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import logic, loop, noise, params, steady  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model" / "tt.json"


@pytest.fixture(scope="module")
def typical():
    return params.Parameters.load(EXAMPLE)


def test_band_tried_at_the_start_code_reads_its_table_value(typical):
    start = logic.Logic.FINE_START
    analog = loop.Analog(typical, 31.25)
    untabled = analog.frequency(3, 7, start, 40.0, 1e3)
    assert (3, 7) not in analog.fine_tables
    assert analog.frequency(3, 7, start + 1, 40.0, 1e3) != untabled
    assert (3, 7) in analog.fine_tables
    assert analog.frequency(3, 7, start, 40.0, 1e3) == untabled

    # a measured band is read from its table at every code
    plain = analog.fine_table(3, 7)[start]
    measured = loop.Analog(typical, 31.25, measured_fine=(3, 7, {start: plain + 50e3}))
    assert measured.frequency(3, 7, start, typical.temperature_c) == pytest.approx(plain + 50e3, abs=1e-3)


def test_phase_finds_a_crossing_afresh_after_a_change_or_a_move():
    phase = loop.Phase(0.0, 0.0, 3e9)
    before = phase.time_of(10.0)
    assert before == pytest.approx(10 / 3e9)
    assert phase.time_of(10.0) == before

    phase.change(1e-9, 3.3e9)
    fresh = loop.Phase(0.0, 0.0, 3e9)
    fresh.change(1e-9, 3.3e9)
    assert phase.time_of(10.0) == fresh.time_of(10.0) != before

    # after a move the crossing is found from the new state, as a phase started there finds it
    moved = phase.time_of(4.0)
    phase.move(moved, 4.0)
    assert moved > 1e-9
    again = loop.Phase(moved, 4.0, 3.3e9)
    assert phase.time_of(10.0) == again.time_of(10.0) == pytest.approx(1e-9 + 7 / 3.3e9)


def test_sequencer_outputs_equal_its_ports():
    sequencer = logic.Sequencer()
    for state, settle, pulling, settling, failures, cycles, fast in itertools.product(
            range(6), (0, 0xF, 0x1F), (0, 1), (0, 1), (0, 2), (0, 239, 240), (0, 1)):
        sequencer.state, sequencer.settle, sequencer.pulling, sequencer.settling = state, settle, pulling, settling
        sequencer.failures, sequencer.cycles = failures, cycles
        assert sequencer.outputs(fast) == (sequencer.searching(), sequencer.loop_on(), sequencer.pull_next(),
                                           sequencer.train(), sequencer.step_mode(fast), sequencer.tracking(),
                                           sequencer.halt(), sequencer.retry())


@pytest.mark.parametrize("preset_start", [0, 1])
def test_bank_codes_and_lock_equal_their_ports(preset_start):
    mirror = logic.Logic(preset_start, 5, 17, 700)
    mirror.release_reset()
    for cycle in range(12):
        mirror.rise()
        mirror.fall(cycle % 3 == 0)
        assert mirror.dco_codes() == (mirror.coarse, mirror.medium, mirror.fine)
    mirror.lockdetect.lock = 1
    for state in range(6):
        mirror.sequencer.state = state
        assert mirror.lock_output() == mirror.lock == int(state != logic.Sequencer.HALTED)


def registers(model):
    mirror = model.logic
    found = {name: {key: (list(value) if key == "tags" else value) for key, value in vars(module).items()}
             for name, module in (("regs", mirror.regs), ("freqcount", mirror.freqcount),
                                  ("sequencer", mirror.sequencer), ("bandsearch", mirror.bandsearch),
                                  ("filter", mirror.filter), ("modulator", mirror.modulator), ("dpd", mirror.dpd),
                                  ("lockdetect", mirror.lockdetect))}
    found["logic"] = (mirror.late_fall, mirror.late_rise, mirror.dtc_code, mirror.ratio, mirror.reset_sync,
                      mirror.restart_fall, mirror.divider_restart, mirror.trim_left, mirror.aligning, mirror.align_wait,
                      mirror.align_trims)
    analog = model.analog
    found["analog"] = (analog.divider_running, analog.divider_target, analog.virtual_target, analog.loaded_ratio,
                       analog.ckdiv_edges, list(analog.last_ckdiv), analog.virtual_time, analog.dco.time,
                       analog.dco.phase, analog.dco.frequency, list(analog.dco.pending), analog.held, analog.stop_target)
    found["loop"] = (model.cycle, model.lock_cycle, model.lock_bands, model.lock_gain)
    return repr(found)


@pytest.mark.parametrize("case, word, options", [
    ("tt", 31.25, dict(cold=True, sources=noise.SOURCES, seed=7)),
    ("tt", 30.5005, dict(cold=True, fallback=True, sources=noise.SOURCES, seed=2)),
    ("dtc_gain_0p45", 30.99, dict(cold=True, sources=noise.SOURCES, seed=7)),
    ("tt", 31.37, dict(start_error_s=0.0, sources=noise.SOURCES, seed=1))])
def test_steady_cycles_equal_the_modules_cycle_for_cycle(monkeypatch, case, word, options):
    parameters = params.Parameters.load(ROOT / "tests" / "cases" / "model" / f"{case}.json")
    modules, written = loop.Loop(parameters, word, **options), loop.Loop(parameters, word, **options)
    ready, entered = steady.ready, []

    def counted(model):
        entered.append(ready(model))
        return entered[-1]

    for cycles in (150, 1000, 1, 850):
        monkeypatch.setattr(steady, "ready", lambda model: False)
        first = modules.step(cycles)
        monkeypatch.setattr(steady, "ready", counted)
        second = written.step(cycles)
        for name in loop.Record.__dataclass_fields__:
            assert numpy.array_equal(getattr(first, name), getattr(second, name), equal_nan=True), name
            assert getattr(first, name).dtype == getattr(second, name).dtype, name
        assert registers(modules) == registers(written)
    assert any(entered)
