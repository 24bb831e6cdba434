"""Cold starts over words and modes, one line each: lock time, table gain at the end, status and bands."""

import argparse
import sys

from . import loop, noise, params

WORDS = (31.25, 30.72, 31.01, 30.5005, 31.99)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m velspur.coldstart")
    parser.add_argument("parameters", nargs="+", help="parameter sets (JSON)")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(arguments)
    try:
        sets = [(path, params.Parameters.load(path)) for path in options.parameters]
    except params.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for path, parameters in sets:
        for word in WORDS:
            for fallback in (False, True):
                lock_s, model = loop.lock_time(parameters, word, fallback=fallback, seed=options.seed,
                                               sources=noise.SOURCES)
                lock = "none" if lock_s is None else f"{lock_s * 1e6:.2f}"
                print(f"{path} {word} {'fallback' if fallback else 'dpd'} lock_us {lock} "
                      f"gain {model.logic.dpd.table_gain():.1f} status {model.logic.status:06b} "
                      f"bands {model.logic.coarse} {model.logic.medium}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
