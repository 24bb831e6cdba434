"""The model's figures for one parameter set, printed as name = value."""

import argparse
import math
import sys

from . import jitter, loop, params, spur


def spur_figures(parameters, words=spur.SWEEP_WORDS):
    """The worst tone of each mode's sweep over words, and the sweeps."""
    # the spur sweeps run without noise, because near the carrier the loop's phase noise stands above every
    # fractional tone and the finder reports a tone only where it stands clear of its local floor
    values, sweeps = {}, {}
    for name, fallback in (("dpd", False), ("fallback", True)):
        points = spur.sweep(parameters, fallback, words, sources=())
        worst = max(points, key=lambda point: point.tone.level_dbc)
        values[f"spur_{name}_dbc"] = worst.tone.level_dbc
        values[f"spur_{name}_word"] = worst.word
        values[f"spur_{name}_unsettled"] = sum(not point.settled for point in points)
        sweeps[name] = points
    return values, sweeps


def figures(parameters, words=spur.SWEEP_WORDS):
    """Every figure, and the sweeps; lock_time_us is None when the cold start does not lock."""
    lock_s = loop.lock_time(parameters)[0]
    budget = jitter.budget(parameters)
    values = {"rj_ps": budget.total_s * 1e12, "limit_cycle_ps": budget.quiet_s * 1e12,
              "bandwidth_mhz": budget.bandwidth_hz / 1e6, "lock_time_us": None if lock_s is None else lock_s * 1e6}
    values.update({f"rj_{source}_ps": share * 1e12 for source, share in budget.shares_s.items()})
    spurs, sweeps = spur_figures(parameters, words)
    values.update(spurs)
    return values, sweeps


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m velspur.figures")
    parser.add_argument("parameters", help="parameter set (JSON)")
    parser.add_argument("--sweep", action="store_true", help="print every word of both sweeps")
    options = parser.parse_args(arguments)
    try:
        values, sweeps = figures(params.Parameters.load(options.parameters))
    except (params.ParameterError, spur.SpurError, loop.LoopError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if options.sweep:
        for name, points in sweeps.items():
            for point in points:
                print(f"# {name} {point.word:.6f} {point.tone.offset_hz / 1e6:.4f} MHz {point.tone.level_dbc:.2f} dBc "
                      f"band {point.band_hz / 1e6:.2f} MHz settle {point.settle_cycles} "
                      f"{'settled' if point.settled else 'not settled'}")
    if values["lock_time_us"] is None:
        print(f"model: no lock within {loop.LOCK_LIMIT_CYCLES * 1e6 / params.Parameters.reference_hz:.0f} us of enable", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in values.values()):
        print("model: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
