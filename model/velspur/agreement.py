"""The model's response to a phase step beside a transistor run's, from the presets of that run."""

import math

import numpy

from . import loop, params

# the fine pins follow the logic's edge through the co-simulation, a bridge and a kit buffer, as the settling
# run's phase model assumes
FINE_LAG_S = 500e-12

# the loop bench does not search the detector's flip, whose own row holds it within a few ps of zero
DETECTOR_OFFSET_S = 0.0

# the model runs at the corner's own temperature, so the DCO's drift never enters
SLOPE_HZ_PER_C = 0.0

LIMIT_PCT = 20.0
MINIMUM_CYCLES = 12


class AgreementError(Exception):
    pass


def parameters(corner, temperature_c, bands, dco_hz, fine_gain_hz, medium_step_hz, dtc_codes, dtc_delays_s,
               divider_delay_s, detector_offset_s=DETECTOR_OFFSET_S, fine_lag_s=FINE_LAG_S):
    """A parameter set that holds the preset band as measured: dco_hz at the preset codes, fine_gain_hz a fine
    LSB and medium_step_hz a medium LSB, and the DTC's measured delays behind the preset table."""
    coarse, medium, fine = bands
    for name, value in (("DCO frequency", dco_hz), ("fine gain", fine_gain_hz), ("medium step", medium_step_hz),
                        ("divider delay", divider_delay_s)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise AgreementError(f"{name} is not a number: {value!r}")
    if not (dco_hz > 0 and fine_gain_hz > 0 and medium_step_hz > 0):
        raise AgreementError("the DCO's frequency, fine gain and medium step must be positive")
    other = medium + 1 if medium < params.MEDIUM_TOP else medium - 1
    points = [[coarse, medium, fine, dco_hz], [coarse, other, fine, dco_hz + (other - medium) * medium_step_hz]]
    dco = params.Dco(points=points,
                     carries=[[(1 << bit) - 1, 1 << bit, fine_gain_hz] for bit in range(params.FINE_BITS)],
                     carry_band=[coarse, medium], slope_hz_per_c=SLOPE_HZ_PER_C, fine_lag_s=fine_lag_s)
    try:
        dtc = params.Dtc(codes=[int(code) for code in dtc_codes], delays_s=[float(delay) for delay in dtc_delays_s])
    except (TypeError, ValueError) as error:
        raise AgreementError(f"garbled DTC curve ({error})") from None
    result = params.Parameters(corner=corner, temperature_c=temperature_c, dco=dco, dtc=dtc,
                               divider_delay_s={ratio: divider_delay_s for ratio in params.RATIOS},
                               detector_offset_s=detector_offset_s)
    try:
        result.check()
    except params.ParameterError as error:
        raise AgreementError(str(error)) from None
    return result


def measured(errors_s, cycles=MINIMUM_CYCLES):
    """A transistor trajectory as an array, refused when short, garbled or without a response."""
    try:
        values = numpy.asarray(errors_s, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError("the trajectory holds something other than numbers") from None
    if values.ndim != 1 or len(values) < cycles:
        raise AgreementError(f"the trajectory holds {values.size} cycles, fewer than {cycles}")
    if not numpy.all(numpy.isfinite(values)):
        raise AgreementError("the trajectory holds a value that is not finite")
    if not numpy.any(values != 0):
        raise AgreementError("the trajectory is zero throughout")
    return values


def error_pct(model_s, transistor_s):
    """rms of model less transistor over the rms of the transistor run, in percent, over every compared cycle."""
    transistor_s = measured(transistor_s)
    model_s = numpy.asarray(model_s, dtype=float)
    if model_s.shape != transistor_s.shape:
        raise AgreementError(f"the model gives {model_s.size} cycles against {transistor_s.size}")
    if not numpy.all(numpy.isfinite(model_s)):
        raise AgreementError("the model lost the divider edge in a compared cycle")
    difference = numpy.sqrt(numpy.mean((model_s - transistor_s) ** 2))
    return 100 * difference / numpy.sqrt(numpy.mean(transistor_s ** 2))


def response(parameter_set, word, start_error_s, cycles, bands, table, fine_gain_hz):
    """The model's t(ckdiv) - t(ckdtc) from the presets, and the gears that the loop bench writes for fine_gain_hz."""
    reference = parameter_set.reference_hz
    try:
        gear = loop.gears(fine_gain_hz, word * reference, reference)
        return loop.trajectory(parameter_set, word, start_error_s, cycles, preset_table=list(table),
                               bands=tuple(bands), gear=gear)
    except (loop.LoopError, params.ParameterError) as error:
        raise AgreementError(str(error)) from None


def compare(parameter_set, word, transistor_s, bands, table, fine_gain_hz):
    """model_error_pct and the model's trajectory, started from the transistor run's first compared error."""
    transistor_s = measured(transistor_s)
    model_s = response(parameter_set, word, transistor_s[0], len(transistor_s), bands, table, fine_gain_hz)
    return error_pct(model_s, transistor_s), model_s


RECORD_KEYS = ("corner", "temperature_c", "word", "coarse", "medium", "fine", "fine_gain_hz", "medium_step_hz", "table",
               "dtc_codes", "dtc_delays_ps", "divider_delay_s", "transistor_dco_hz", "transistor_errors_ps")


def load(path):
    """The fields of a loop bench record (key, then value), with lines that start with # left out."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise AgreementError(f"{path}: {error.strerror}") from None
    fields = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key, _, value = line.partition(" ")
        fields[key] = value.strip()
    missing = [key for key in RECORD_KEYS if not fields.get(key)]
    if missing:
        raise AgreementError(f"{path}: no {', '.join(missing)}")
    return fields


def from_record(fields):
    """model_error_pct and the model's trajectory for the transistor run of a loop bench record."""
    try:
        bands = tuple(int(fields[key]) for key in ("coarse", "medium", "fine"))
        table = [int(entry) for entry in fields["table"].split()]
        delays = [float(delay) * 1e-12 for delay in fields["dtc_delays_ps"].split()]
        errors = [float(error) * 1e-12 for error in fields["transistor_errors_ps"].split()]
        parameter_set = parameters(fields["corner"], float(fields["temperature_c"]), bands,
                                   float(fields["transistor_dco_hz"]), float(fields["fine_gain_hz"]),
                                   float(fields["medium_step_hz"]), fields["dtc_codes"].split(), delays,
                                   float(fields["divider_delay_s"]))
        word = float(fields["word"])
        gain = float(fields["fine_gain_hz"])
    except (KeyError, ValueError) as error:
        raise AgreementError(f"garbled record ({error})") from None
    return compare(parameter_set, word, errors, bands, table, gain)


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m velspur.agreement",
                                     description="model_error_pct of a loop bench record")
    parser.add_argument("record")
    options = parser.parse_args(argv)
    try:
        pct, _ = from_record(load(options.record))
    except AgreementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {pct:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
