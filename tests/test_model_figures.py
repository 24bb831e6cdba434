import copy
import dataclasses
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import figures, loop, noise, params, spur  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
REFERENCE_HZ = 100e6
LSB_S = 0.384e-12


@pytest.fixture(scope="module")
def typical():
    return params.Parameters.load(CASES / "tt.json")


def point(word=31.25, level=-60.0, fallback=False, locked=True, start=874, losses=0, held=1.0, observed=31894,
          gain_error=0.001, band_hz=2.5e6):
    return spur.SweepPoint(word, fallback, spur.Tone(1e6, 1e-13, level), band_hz, locked, start, start, losses, held,
                           observed, gain_error)


# table gain

def test_ideal_gain_of_a_linear_dtc():
    delays = 0.5e-9 + LSB_S * numpy.arange(2048)
    assert spur.ideal_gain(delays, 32, 320e-12) == pytest.approx(320e-12 / LSB_S, abs=1e-6)
    assert spur.ideal_gain(delays, 100.5, 320e-12) == pytest.approx(320e-12 / LSB_S, abs=1e-6)


def test_ideal_gain_follows_the_curve():
    # the lsb doubles above code 1000, so 100 codes take 100 lsb and the rest of the period takes half as many
    steps = numpy.where(numpy.arange(2047) < 1000, LSB_S, 2 * LSB_S)
    delays = numpy.concatenate([[0.5e-9], 0.5e-9 + numpy.cumsum(steps)])
    period = 300 * LSB_S
    assert spur.ideal_gain(delays, 900, period) == pytest.approx(100 + 100, abs=1e-6)


def test_ideal_gain_takes_the_first_crossing_past_a_carry_that_steps_back():
    delays = 0.5e-9 + LSB_S * numpy.arange(2048)
    delays[1024:] -= 2 * LSB_S
    period = 800 * LSB_S
    assert spur.ideal_gain(delays, 500, period) == pytest.approx(802, abs=1e-6)

    # a delay that the curve meets on both sides of the carry is taken at its first crossing
    assert spur.ideal_gain(delays, 222.5, period) == pytest.approx(800, abs=1e-6)


def test_ideal_gain_refuses_a_short_or_garbled_curve():
    delays = 0.5e-9 + LSB_S * numpy.arange(2048)
    with pytest.raises(spur.SpurError):
        spur.ideal_gain(delays[:500], 32, 320e-12)
    with pytest.raises(spur.SpurError):
        spur.ideal_gain(delays[::-1], 32, 320e-12)
    garbled = delays.copy()
    garbled[7] = numpy.nan
    with pytest.raises(spur.SpurError):
        spur.ideal_gain(garbled, 32, 320e-12)


def test_gain_error_sign():
    delays = 0.5e-9 + LSB_S * numpy.arange(2048)
    ideal = 320e-12 / LSB_S
    for scale in (1.02, 0.95):
        table = [32 + scale * ideal * index / 16 for index in range(17)]
        model = SimpleNamespace(table=lambda table=table: table, delay=SimpleNamespace(delays_s=delays),
                                target_hz=1 / 320e-12)
        assert spur.gain_error(model) == pytest.approx(scale - 1, abs=1e-9)


# lock held

def test_lock_held_counts_falls_after_the_first_lock():
    lock = [0, 1, 0, 0, 1, 1, 0, 1, 1, 1, 0]
    assert spur.lock_held(lock, 4) == (2, pytest.approx(5 / 7))
    assert spur.lock_held(lock, 1) == (3, pytest.approx(6 / 10))
    assert spur.lock_held([1] * 10, 0) == (0, 1.0)


def test_lock_held_without_lock():
    assert spur.lock_held([0] * 10, None) == (0, 0.0)


def test_held_figures_in_both_orders():
    steady = point(31.25, held=1.0, observed=31000)
    loose = point(30.5005, losses=3, held=0.4, observed=30000)
    for points in ([steady, loose], [loose, steady]):
        values = figures.held_figures(points)
        assert values["lock_losses"] == 3 and values["lock_losses_word"] == 30.5005
        assert values["lock_held_min_pct"] == pytest.approx(40.0) and values["lock_held_word"] == 30.5005
        assert values["lock_held_cycles"] == 30000


def test_gain_figures_in_both_orders():
    low = point(31.001, gain_error=-0.012, fallback=True)
    high = point(31.25, gain_error=0.004)
    for points in ([low, high], [high, low]):
        values = figures.gain_figures(points)
        assert values["gain_error_pct"] == pytest.approx(1.2)
        assert values["gain_error_word"] == 31.001 and values["gain_error_fallback"] == 1


# calibration time

def test_calibration_cycles_known_answer():
    levels = [(1024, None), (2048, -40.0), (3072, -45.5), (4096, -44.2), (8192, -45.0)]
    assert spur.calibration_cycles(levels, -45.0) == 3072


def test_calibration_cycles_restart_after_a_later_excursion():
    levels = [(1024, -45.0), (2048, -43.0), (3072, None), (4096, -45.2), (8192, -45.0)]
    assert spur.calibration_cycles(levels, -45.0) == 4096


def test_calibration_cycles_with_no_tone_at_the_end():
    levels = [(1024, -50.0), (2048, -numpy.inf), (4096, -numpy.inf)]
    assert spur.calibration_cycles(levels, -numpy.inf) == 2048


def test_calibration_cycles_without_a_final_lock():
    assert spur.calibration_cycles([(1024, -45.0), (2048, None)], None) is None
    with pytest.raises(spur.SpurError):
        spur.calibration_cycles([], -45.0)


# worst of a sweep and of the cold starts

def test_worst_point_in_both_orders():
    quiet, loud = point(31.25, -62.0), point(30.5005, -44.0)
    assert figures.worst_point([quiet, loud]) is loud
    assert figures.worst_point([loud, quiet]) is loud
    with pytest.raises(spur.SpurError):
        figures.worst_point([])


def test_an_unlocked_word_is_the_worst():
    unlocked = point(30.99, spur.UNLOCKED_DBC, locked=False)
    assert figures.worst_point([point(31.25, -30.0), unlocked]) is unlocked


def test_worst_start_in_both_orders_and_no_lock_counts_as_the_run():
    quick = figures.Start(31.25, False, 1, 874)
    slow = figures.Start(30.72, True, 5, 1001)
    never = figures.Start(30.99, False, 3, None)
    assert never.time_us(REFERENCE_HZ) == pytest.approx(loop.LOCK_LIMIT_CYCLES / REFERENCE_HZ * 1e6)
    for starts in ([quick, slow], [slow, quick]):
        values = figures.start_figures(starts, REFERENCE_HZ)
        assert values["lock_time_us"] == pytest.approx(10.01)
        assert (values["lock_time_word"], values["lock_time_fallback"], values["lock_time_seed"]) == (30.72, 1, 5)
        assert values["lock_slow_starts"] == 1 and values["lock_starts"] == 2
    for starts in ([quick, slow, never], [never, slow, quick]):
        values = figures.start_figures(starts, REFERENCE_HZ)
        assert values["lock_time_seed"] == 3 and values["lock_slow_starts"] == 2
    with pytest.raises(loop.LoopError):
        figures.start_figures([], REFERENCE_HZ)


def test_a_start_of_exactly_10_us_is_not_slow():
    values = figures.start_figures([figures.Start(31.25, False, 1, 1000)], REFERENCE_HZ)
    assert values["lock_time_us"] == pytest.approx(10.0) and values["lock_slow_starts"] == 0


def test_lock_starts_reuse_the_sweeps_own_seed(monkeypatch, typical):
    asked = []

    def fake(parameters, word, fallback=False, seed=1, **options):
        asked.append((word, fallback, seed))
        cycle = None if word == 30.99 and seed == 2 else 800 + seed
        return (None if cycle is None else cycle / REFERENCE_HZ), SimpleNamespace(lock_cycle=cycle)

    monkeypatch.setattr(loop, "lock_time", fake)
    sweeps = {"dpd": [point(31.25, start=1200)], "fallback": [point(31.25, fallback=True, start=None)]}
    starts = figures.lock_starts(typical, sweeps, words=(31.25, 30.99), seeds=(1, 2, spur.SWEEP_SEED))
    assert len(starts) == 12 and len(asked) == 10
    assert (31.25, False, spur.SWEEP_SEED) not in asked
    values = figures.start_figures(starts, REFERENCE_HZ)
    assert values["lock_slow_starts"] == 4
    assert values["lock_time_us"] == pytest.approx(15.0)


def lane_starts(cycle=874):
    return [figures.Start(figures.quantized(word), fallback, seed, cycle) for word in figures.LANE_WORDS
            for _, fallback in figures.MODES for seed in figures.LOCK_SEEDS]


def test_lane_slow_starts_count_the_lane_words_alone():
    assert [figures.quantized(word) for word in figures.LANE_WORDS] == pytest.approx([30.72, 31.25], abs=1e-5)
    starts = lane_starts()
    assert len(starts) == 32
    others = [figures.Start(figures.quantized(30.99), False, seed, None) for seed in figures.LOCK_SEEDS]
    starts[3] = dataclasses.replace(starts[3], cycle=None)
    starts[17] = dataclasses.replace(starts[17], cycle=1001)
    starts[30] = dataclasses.replace(starts[30], cycle=1000)
    values = figures.lock_figures(others + starts, REFERENCE_HZ)
    assert values["lane_slow_starts"] == 2
    assert values["lock_slow_starts"] == 10 and values["lock_starts"] == 40
    assert figures.lane_slow_starts(starts[::-1], REFERENCE_HZ) == 2
    assert figures.lane_slow_starts(lane_starts(), REFERENCE_HZ) == 0
    assert figures.lane_slow_starts(lane_starts(None), REFERENCE_HZ) == 32


def test_lane_slow_starts_need_every_lane_start_once():
    starts = lane_starts()
    with pytest.raises(loop.LoopError, match="1 of the 32"):
        figures.lane_slow_starts(starts[1:], REFERENCE_HZ)
    with pytest.raises(loop.LoopError, match="twice"):
        figures.lane_slow_starts(starts + starts[:1], REFERENCE_HZ)
    with pytest.raises(loop.LoopError):
        figures.lock_figures([figures.Start(31.25, False, 1, 874)], REFERENCE_HZ)


def test_lane_slow_starts_need_the_lane_words_among_the_cold_starts(monkeypatch):
    monkeypatch.setattr(figures, "LOCK_WORDS", tuple(word for word in figures.LOCK_WORDS if word != 30.72))
    with pytest.raises(loop.LoopError, match="30.72"):
        figures.lane_slow_starts(lane_starts(), REFERENCE_HZ)


def test_lane_slow_starts_read_the_starts_that_lock_starts_stopped_early(monkeypatch, typical):
    def fake(parameters, word, fallback=False, seed=1, limit=loop.LOCK_LIMIT_CYCLES, **options):
        cycle = None if word == 30.5005 else 900 if limit == loop.LOCK_LIMIT_CYCLES else None
        return (None if cycle is None else cycle / REFERENCE_HZ), SimpleNamespace(lock_cycle=cycle)

    monkeypatch.setattr(loop, "lock_time", fake)
    starts = figures.lock_starts(typical, {"dpd": [], "fallback": []})
    assert len(starts) == len(figures.LOCK_WORDS) * 16
    values = figures.lock_figures(starts, REFERENCE_HZ)
    assert values["lane_slow_starts"] == 32 and values["lock_slow_starts"] == len(starts)


def test_slow_cycle_known_answer():
    assert figures.slow_cycle(REFERENCE_HZ) == 1001
    assert figures.slow_cycle(50e6) == 501


def test_lock_starts_stop_once_slow_after_a_start_without_lock(monkeypatch, typical):
    locks = {(31.25, 1): 800, (31.25, 2): None, (30.99, 1): 1200, (30.99, 2): 900}
    limits = []

    def fake(parameters, word, fallback=False, seed=1, limit=loop.LOCK_LIMIT_CYCLES, **options):
        limits.append(limit)
        cycle = locks[(word, seed)]
        cycle = None if cycle is None or cycle >= limit else cycle
        return (None if cycle is None else cycle / REFERENCE_HZ), SimpleNamespace(lock_cycle=cycle)

    monkeypatch.setattr(loop, "lock_time", fake)
    starts = figures.lock_starts(typical, {"dpd": [], "fallback": []}, words=(31.25, 30.99), seeds=(1, 2))
    assert limits == [loop.LOCK_LIMIT_CYCLES] * 2 + [1001] * 6
    assert [start.cycle for start in starts[4:]] == [None, 900] * 2

    # the figures are those of starts run to the end
    full = [figures.Start(word, fallback, seed, locks[(word, seed)])
            for word in (31.25, 30.99) for fallback in (False, True) for seed in (1, 2)]
    assert figures.start_figures(starts, REFERENCE_HZ) == figures.start_figures(full, REFERENCE_HZ)


def test_floor_is_left_out_without_a_tone(monkeypatch, typical):
    levels = iter([-63.0, -numpy.inf])
    monkeypatch.setattr(spur, "floor", lambda *arguments: spur.Tone(0.0, 0.0, next(levels)))
    values = figures.floor_figures(typical, {"dpd": [point()], "fallback": [point(fallback=True)]})
    assert values == {"spur_dpd_floor_dbc": -63.0}


# the sweep's own run

@pytest.fixture(scope="module")
def short_point(typical):
    return spur.sweep_word(typical, 31.5, False, cycles=2048)


def test_sweep_word_trains_from_enable(typical, short_point):
    assert short_point.locked
    assert short_point.start_cycle == loop.lock_time(typical, 31.5, seed=spur.SWEEP_SEED)[1].lock_cycle
    assert short_point.observed_cycles == 2048 - short_point.start_cycle
    assert abs(short_point.gain_error) < 0.03
    assert 2e6 <= short_point.band_hz < 5e6
    assert short_point.tone.level_dbc < -45.0


def test_calibration_rerun_repeats_the_sweep(typical, short_point):
    cycles, levels = spur.calibration(typical, short_point, cycles=2048)
    assert [cycle for cycle, _ in levels] == [1024, 2048]
    assert levels[-1][1] == short_point.tone.level_dbc
    assert cycles in (1024, 2048)


def test_calibration_from_the_sweeps_forks_equals_the_rerun(typical, short_point):
    forks = []
    point = spur.sweep_word(typical, 31.5, False, cycles=2048, forks=forks)
    assert point == short_point
    assert [cycle for cycle, _ in forks] == [1024, 2048] and forks[-1][1] is None
    rerun, every = spur.calibration(typical, short_point, cycles=2048)
    forked, read = spur.calibration(typical, point, cycles=2048, forks=forks)
    assert forked == rerun and read == every[-len(read):]


def test_calibration_from_forks_reads_back_to_the_first_level_not_settled(monkeypatch, typical):
    levels = {1024: -50.0, 2048: -62.5, 3072: None, 4096: -60.5}
    monkeypatch.setattr(spur, "quiet_tone", lambda fork, band_hz: None if levels[fork] is None
                        else spur.Tone(1e6, 1e-13, levels[fork]))
    forks = [(cycle, cycle) for cycle in sorted(levels)] + [(5120, None)]
    found, read = spur.calibration(typical, point(level=-60.0), cycles=5120, forks=forks)
    assert found == 4096 and read == [(3072, None), (4096, -60.5), (5120, -60.0)]

    # without a final lock nothing is read before the end
    found, read = spur.calibration(typical, point(level=spur.UNLOCKED_DBC, locked=False), cycles=5120, forks=forks)
    assert found == 5120 and read == [(5120, None)]


def test_short_sweep_at_31p25_holds_lock_in_its_continuation(typical):
    assert spur.sweep_word(typical, 31.25, False, cycles=2048).locked


def test_calibration_refuses_a_rerun_that_reads_otherwise(typical, short_point):
    moved = dataclasses.replace(short_point, tone=spur.Tone(1e6, 1e-13, short_point.tone.level_dbc + 0.5))
    with pytest.raises(spur.SpurError, match="rerun"):
        spur.calibration(typical, moved, cycles=2048)


def test_quiet_tone_in_blocks_reads_the_whole_continuation(typical):
    model = loop.Loop(typical, 31.5, sources=noise.SOURCES, seed=spur.SWEEP_SEED, cold=True)
    model.run_to_lock()
    model.step(1024)
    whole = copy.deepcopy(model)
    whole.analog.sources = ()
    whole.step(spur.RESETTLE_CYCLES)
    record = whole.step(spur.SPUR_CYCLES)
    assert record.lock.all()
    assert spur.quiet_tone(model, 3e6) == spur.worst(spur.tones(record.edges_s, whole.target_hz), 3e6)


def test_no_tone_is_read_out_of_lock(typical):
    model = loop.Loop(typical, 31.25, cold=True)
    model.step(200)
    assert not model.logic.lock
    assert spur.quiet_tone(model, 2e6) is None


# the review's cases on the example sets

EXAMPLES = ("tt", "dtc_gain_0p45", "dtc_gain_2")
# the unit tests train for a quarter of the figure's run, which is past every calibration time measured
TEST_TRAIN_CYCLES = 8192


def example(name):
    return params.Parameters.load(CASES / f"{name}.json")


def start_times(parameters, word, seeds=figures.LOCK_SEEDS):
    starts = []
    for _, fallback in figures.MODES:
        for seed in seeds:
            lock_s, model = loop.lock_time(parameters, word, fallback=fallback, seed=seed)
            starts.append(figures.Start(model.word, fallback, seed, None if lock_s is None else model.lock_cycle))
    return figures.start_figures(starts, parameters.reference_hz)


def miss(name, reason):
    return pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("name", [
    "tt",
    "dtc_gain_0p45",
    miss("dtc_gain_2", "out of lock after 8192 cycles: lock lost 3 times after its first lock at 9.62 us and held "
         "for 21.8% of the cycles after it, the table gain 0.5% high")])
def test_dpd_spur_at_30p5005_from_enable(name):
    found = spur.sweep_word(example(name), 30.5005, False, cycles=TEST_TRAIN_CYCLES)
    assert found.locked
    assert found.tone.level_dbc <= -45.0


NEAR_INTEGER_MISSES = {
    (31.01, "dtc_gain_2"): "no lock in 8192 cycles from enable, the table gain 11.9% low",
    (31.99, "tt"): "no lock in 8192 cycles from enable, the table gain 15.1% low",
    (31.99, "dtc_gain_0p45"): "lock declared at 9.34 us and held, but the tone reads -41.8 dBc",
    (31.99, "dtc_gain_2"): "no lock in 8192 cycles from enable, the table gain 20.8% low",
    (31.001, "tt"): "lock first declared at 9.49 us, lost 4 times and out of lock after 8192 cycles, the table "
                    "gain 38.3% high",
    (31.001, "dtc_gain_0p45"): "lock first declared at 9.55 us, lost 4 times and out of lock after 8192 cycles, "
                               "the table gain 192.2% high",
    (31.001, "dtc_gain_2"): "lock first declared at 9.58 us, lost 4 times and out of lock after 8192 cycles, the "
                            "table gain 71.6% low"}


@pytest.mark.parametrize("word, name", [
    pytest.param(word, name, marks=pytest.mark.xfail(strict=True, reason=NEAR_INTEGER_MISSES[word, name]))
    if (word, name) in NEAR_INTEGER_MISSES else (word, name)
    for word in (31.01, 31.99, 31.001) for name in EXAMPLES])
def test_dpd_spur_near_an_integer_word_from_enable(word, name):
    found = spur.sweep_word(example(name), word, False, cycles=TEST_TRAIN_CYCLES)
    assert found.locked
    assert found.tone.level_dbc <= -45.0


@pytest.mark.parametrize("name", [
    miss(name, reason) for name, reason in (
        ("tt", "7 of the 16 starts at seeds 1 to 8 in both modes never lock within 15 us"),
        ("dtc_gain_0p45", "9 of the 16 starts never lock within 15 us"),
        ("dtc_gain_2", "none of the 16 starts locks within 15 us"))])
def test_30p99_locks_within_10_us_at_every_seed(name):
    assert start_times(example(name), 30.99)["lock_time_us"] <= 10.0


@pytest.mark.parametrize("name", [
    miss("tt", "seed 4 in fallback locks at 11.04 us, a lock window after the others, which lock within 9.80 us"),
    miss("dtc_gain_0p45", "seed 2 with pre-distortion never locks within 15 us, its quarter sums reaching 16 against "
         "a bound of 14, and seeds 1 and 3 in fallback lock at 10.22 and 11.04 us; the others lock within 9.76 us"),
    miss("dtc_gain_2", "seed 7 with pre-distortion locks at 11.04 us, a lock window after the others, which lock "
         "within 9.76 us")])
def test_30p72_locks_within_10_us_at_every_seed(name):
    assert start_times(example(name), 30.72)["lock_time_us"] <= 10.0


@pytest.mark.parametrize("name", [
    miss("tt", "locks at 9.52 us with the table gain 54.1% low"),
    miss("dtc_gain_0p45", "locks at 9.55 us with the table gain 194.3% high"),
    miss("dtc_gain_2", "locks at 9.46 us with the table gain 76.8% low")])
def test_31p001_locks_with_its_gain_and_holds(name):
    parameters = example(name)
    lock_s, model = loop.lock_time(parameters, 31.001)
    assert lock_s is not None and lock_s <= 10e-6
    assert abs(spur.gain_error(model)) < 0.03
    assert model.step(2000).lock.all()
