import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import logic, loop, params  # noqa: E402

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
