"""Cold starts over words, modes and seeds, one line each, and the lock time figures of each parameter set."""

import argparse
import sys

from . import figures, loop, params, spur


def words_of(text):
    return tuple(float(word) for word in text.split(","))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m velspur.coldstart")
    parser.add_argument("parameters", nargs="+", help="parameter sets (JSON)")
    parser.add_argument("--words", type=words_of, default=figures.LOCK_WORDS, help="comma-separated words")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(figures.LOCK_SEEDS))
    options = parser.parse_args(arguments)
    try:
        sets = [(path, params.Parameters.load(path)) for path in options.parameters]
    except params.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        for path, parameters in sets:
            starts = []
            for word in options.words:
                for name, fallback in figures.MODES:
                    for seed in options.seeds:
                        lock_s, model = loop.lock_time(parameters, word, fallback=fallback, seed=seed)
                        start = figures.Start(model.word, fallback, seed, None if lock_s is None else model.lock_cycle)
                        starts.append(start)
                        lock = "none" if lock_s is None else f"{lock_s * 1e6:.2f}"
                        gain = "none" if model.lock_gain is None else f"{model.lock_gain:.1f}"
                        print(f"{path} {word} {name} seed {seed} lock_us {lock} gain_at_lock {gain} "
                              f"gain_error_pct {100 * spur.gain_error(model):+.2f} "
                              f"status {model.logic.status:07b} bands {model.logic.coarse} {model.logic.medium}")
            # the lane count needs both lane words at every seed, so a run over other words prints the rest first
            for key, value in figures.start_figures(starts, parameters.reference_hz).items():
                print(f"{path} {key} = {value:.6g}")
            print(f"{path} lane_slow_starts = {figures.lane_slow_starts(starts, parameters.reference_hz)}")
    except (spur.SpurError, loop.LoopError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
