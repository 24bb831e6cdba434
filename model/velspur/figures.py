"""The model's figures for one parameter set, printed as name = value."""

import argparse
import math
import sys
import time
from dataclasses import dataclass

from . import jitter, logic, loop, params, spur

MODES = (("dpd", False), ("fallback", True))

# cold starts: the sweep's words and the top of the range, in both modes, at every seed
LOCK_WORDS = spur.SWEEP_WORDS + (32.0,)
LOCK_SEEDS = tuple(range(1, 9))
LOCK_LIMIT_US = 10.0
# the rates the PHY runs at, whose cold starts are counted on their own
LANE_WORDS = (30.72, 31.25)


@dataclass(frozen=True)
class Start:
    word: float
    fallback: bool
    seed: int
    cycle: object

    def time_us(self, reference_hz):
        """Enable to lock; a start without lock within the run counts as the run's length."""
        cycles = loop.LOCK_LIMIT_CYCLES if self.cycle is None else self.cycle
        return cycles / reference_hz * 1e6


def quantized(word):
    integer, fraction = logic.word_fields(word)
    return integer + fraction / logic.FRACTION_ONE


def worst_point(points):
    """The point with the highest tone; the first of equals."""
    if not points:
        raise spur.SpurError("no sweep point")
    return max(points, key=lambda point: point.tone.level_dbc)


def worst_start(starts, reference_hz):
    if not starts:
        raise loop.LoopError("no cold start")
    return max(starts, key=lambda start: start.time_us(reference_hz))


def sweeps_with_forks(parameters, words=spur.SWEEP_WORDS, cycles=spur.TRAIN_CYCLES):
    """Each mode's sweep, and the calibration forks of its worst point's run (spur.sweep_word)."""
    sweeps, kept = {}, {}
    for name, fallback in MODES:
        points, worst, worst_forks = [], None, None
        for word in words:
            forks = []
            point = spur.sweep_word(parameters, word, fallback, cycles=cycles, forks=forks)
            points.append(point)

            # the worst so far, the first of equals as worst_point() takes it
            if worst is None or point.tone.level_dbc > worst.tone.level_dbc:
                worst, worst_forks = point, forks
        if worst is not worst_point(points):
            raise spur.SpurError(f"the {name} sweep's worst point is not the one whose forks were kept")
        sweeps[name], kept[name] = points, worst_forks
    return sweeps, kept


def spur_values(sweeps):
    values = {}
    for name, _ in MODES:
        points = sweeps[name]
        worst = worst_point(points)
        values[f"spur_{name}_dbc"] = worst.tone.level_dbc
        values[f"spur_{name}_word"] = worst.word
        values[f"spur_{name}_unlocked"] = sum(not point.locked for point in points)

        # diagnostic over the words whose continuation held lock, an easier case than the row's
        held = [point for point in points if point.locked]
        if held and math.isfinite(worst_point(held).tone.level_dbc):
            values[f"spur_{name}_locked_dbc"] = worst_point(held).tone.level_dbc
            values[f"spur_{name}_locked_word"] = worst_point(held).word
    return values


def spur_figures(parameters, words=spur.SWEEP_WORDS, cycles=spur.TRAIN_CYCLES):
    """The worst in-band tone of each mode's sweep over words, and the sweeps."""
    sweeps = {name: spur.sweep(parameters, fallback, words, cycles=cycles) for name, fallback in MODES}
    return spur_values(sweeps), sweeps


def lock_starts(parameters, sweeps, words=LOCK_WORDS, seeds=LOCK_SEEDS):
    """Cold starts over words, both modes and seeds; a sweep's own run stands for its seed."""
    known = {(quantized(point.word), point.fallback, spur.SWEEP_SEED): point.start_cycle
             for points in sweeps.values() for point in points}
    slow = slow_cycle(parameters.reference_hz)
    starts = []
    for word in words:
        for _, fallback in MODES:
            for seed in seeds:
                key = (quantized(word), fallback, seed)
                if key in known:
                    cycle = known[key]
                else:
                    # Once an earlier start never locked, a start still out of lock when it turns slow stops
                    # there, as None, because it counts as slow and cannot pass the earlier one as the worst.
                    limit = slow if any(start.cycle is None for start in starts) else loop.LOCK_LIMIT_CYCLES
                    lock_s, model = loop.lock_time(parameters, word, fallback=fallback, seed=seed, limit=limit)
                    cycle = None if lock_s is None else model.lock_cycle
                starts.append(Start(quantized(word), fallback, seed, cycle))
    return starts


def slow_cycle(reference_hz):
    """The first lock cycle that makes a start slow."""
    cycle = math.floor(LOCK_LIMIT_US * 1e-6 * reference_hz)
    while not Start(0.0, False, 0, cycle).time_us(reference_hz) > LOCK_LIMIT_US:
        cycle += 1
    return min(cycle, loop.LOCK_LIMIT_CYCLES)


def slow_start(start, reference_hz):
    return start.cycle is None or start.time_us(reference_hz) > LOCK_LIMIT_US


def start_figures(starts, reference_hz):
    """The worst start and the slow ones, over any set of starts."""
    worst = worst_start(starts, reference_hz)
    slow = sum(slow_start(start, reference_hz) for start in starts)
    return {"lock_time_us": worst.time_us(reference_hz), "lock_time_word": worst.word,
            "lock_time_fallback": int(worst.fallback), "lock_time_seed": worst.seed, "lock_slow_starts": slow,
            "lock_starts": len(starts)}


def lane_slow_starts(starts, reference_hz):
    """Starts at the lane words, in both modes at every seed, that do not lock within LOCK_LIMIT_US. The starts
    must hold each of them exactly once."""
    words = {quantized(word) for word in LOCK_WORDS}
    absent = [word for word in LANE_WORDS if quantized(word) not in words]
    if absent:
        raise loop.LoopError(f"the lane words {absent} are not among the cold start words")
    wanted = {(quantized(word), fallback, seed) for word in LANE_WORDS for _, fallback in MODES
              for seed in LOCK_SEEDS}
    found = [start for start in starts if (quantized(start.word), start.fallback, start.seed) in wanted]
    keys = {(quantized(start.word), start.fallback, start.seed) for start in found}
    if len(keys) != len(found):
        raise loop.LoopError("a lane start is given twice")
    if keys != wanted:
        raise loop.LoopError(f"{len(wanted - keys)} of the {len(wanted)} lane starts are missing")
    return sum(slow_start(start, reference_hz) for start in found)


def band_misses(parameters, seeds=LOCK_SEEDS):
    """First band searches of the lane starts that end off the medium band of the rule (the highest band still
    slow at the trial's fine code), except one band off where the band misjudged lies within the medium trial's
    resolution of the target, one DCO period over the trial; and the largest distance in bands from the rule."""
    misses, distance = 0, 0
    for word in LANE_WORDS:
        for _, fallback in MODES:
            for seed in seeds:
                model = loop.first_search(parameters, word, fallback=fallback, seed=seed)
                _, coarse, medium = model.searches[0]
                rule = loop.rule_medium(model, coarse)
                misjudged = max(medium, rule)
                error = model.analog.frequency(coarse, misjudged, logic.Logic.FINE_START, model.temperature_c) \
                    / model.target_hz - 1
                resolution = 1 / (logic.BandSearch.MEDIUM_CYCLES * model.word)
                if abs(medium - rule) > 1 or (medium != rule and abs(error) > resolution):
                    misses += 1
                distance = max(distance, abs(medium - rule))
    return {"band_misses": misses, "band_distance": distance}


def lock_figures(starts, reference_hz):
    values = start_figures(starts, reference_hz)
    values["lane_slow_starts"] = lane_slow_starts(starts, reference_hz)
    return values


def held_figures(points):
    """Loss-of-lock events over every training run, and the least share of cycles in lock after the first lock."""
    if not points:
        raise spur.SpurError("no sweep point")
    lossy = max(points, key=lambda point: point.losses)
    loose = min(points, key=lambda point: point.held)
    return {"lock_losses": sum(point.losses for point in points), "lock_losses_word": lossy.word,
            "lock_held_min_pct": 100 * loose.held, "lock_held_word": loose.word,
            "lock_held_cycles": min(point.observed_cycles for point in points)}


def gain_figures(points):
    if not points:
        raise spur.SpurError("no sweep point")
    worst = max(points, key=lambda point: abs(point.gain_error))
    return {"gain_error_pct": 100 * abs(worst.gain_error), "gain_error_word": worst.word,
            "gain_error_fallback": int(worst.fallback)}


def calibration_figures(parameters, sweeps, cycles=spur.TRAIN_CYCLES, forks=None):
    values = {}
    for name, _ in MODES:
        found, _ = spur.calibration(parameters, worst_point(sweeps[name]), cycles=cycles,
                                    forks=None if forks is None else forks[name])
        values[f"calibration_time_{name}_us"] = found / parameters.reference_hz * 1e6
    values["calibration_time_us"] = max(values[f"calibration_time_{name}_us"] for name, _ in MODES)
    return values


def floor_figures(parameters, sweeps):
    """The ideal table's noiseless tone at each mode's worst word; left out where no tone stands above the
    finder's floor."""
    values = {}
    for name, fallback in MODES:
        worst = worst_point(sweeps[name])
        level = spur.floor(parameters, worst.word, fallback, worst.band_hz).level_dbc
        if math.isfinite(level):
            values[f"spur_{name}_floor_dbc"] = level
    return values


def figures(parameters, words=spur.SWEEP_WORDS, cycles=spur.TRAIN_CYCLES, lock_words=LOCK_WORDS):
    """Every figure, the sweeps, and the CPU seconds of each part."""
    cpu = {}

    def timed(name, function, *arguments):
        start = time.process_time()
        result = function(*arguments)
        cpu[name] = time.process_time() - start
        return result

    budget = timed("rj", jitter.budget, parameters)
    values = {"rj_ps": budget.total_s * 1e12, "limit_cycle_ps": budget.quiet_s * 1e12,
              "bandwidth_mhz": budget.bandwidth_hz / 1e6}
    values.update({f"rj_{source}_ps": share * 1e12 for source, share in budget.shares_s.items()})

    sweeps, forks = timed("sweep", sweeps_with_forks, parameters, words, cycles)
    values.update(spur_values(sweeps))
    points = [point for name, _ in MODES for point in sweeps[name]]
    values.update(held_figures(points))
    values.update(gain_figures(points))
    values.update(timed("floor", floor_figures, parameters, sweeps))
    values.update(timed("calibration", calibration_figures, parameters, sweeps, cycles, forks))
    starts = timed("lock", lock_starts, parameters, sweeps, lock_words)
    values.update(lock_figures(starts, parameters.reference_hz))
    values.update(timed("bands", band_misses, parameters))
    return values, sweeps, cpu


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m velspur.figures")
    parser.add_argument("parameters", help="parameter set (JSON)")
    parser.add_argument("--sweep", action="store_true", help="print every word of both sweeps")
    options = parser.parse_args(arguments)
    try:
        parameters = params.Parameters.load(options.parameters)
        values, sweeps, cpu = figures(parameters)
    except (params.ParameterError, spur.SpurError, loop.LoopError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if options.sweep:
        for name, points in sweeps.items():
            for point in points:
                start = ("none" if point.start_cycle is None
                         else f"{point.start_cycle / parameters.reference_hz * 1e6:.2f}")
                print(f"# {name} {point.word:.6f} {point.tone.offset_hz / 1e6:.4f} MHz {point.tone.level_dbc:.2f} dBc "
                      f"band {point.band_hz / 1e6:.2f} MHz {'locked' if point.locked else 'no lock'} lock_us {start} "
                      f"losses {point.losses} held {100 * point.held:.1f}% gain_error {100 * point.gain_error:+.2f}%")
    if not all(math.isfinite(value) for value in values.values()):
        print("model: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
