"""Plots for the datasheet, drawn from a sign-off build folder and the model."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from velspur import jitter, loop, noise, params, spur  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "velspur" / "spec"
DEFAULT_OUT = ROOT / "doc" / "img"

COARSE_CODES = range(params.COARSE_TOP + 1)
MEDIUM_ENDS = (0, params.MEDIUM_TOP)
LOCK_CYCLES = 20
LIMITS = ROOT / "signoff" / "velspur.limits.toml"
BINS_PER_DECADE = 8
PLOT_LOW_HZ = 10e3
DPI = 100

SOURCE_LABELS = {"reference": "reference buffer", "dtc": "DTC", "detector": "detector", "divider": "divider",
                 "output": "output buffer", "dco": "DCO"}


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    folder: Path
    commit: str

    def name(self, bench, corner):
        return f"sign-off run of {self.commit}, {bench} bench, {corner}"


def git_commit(folder):
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True)
    if result.returncode != 0:
        return None
    return result.stdout.strip()


def checked_commit(text):
    if not re.fullmatch(r"[0-9a-f]{7,40}", text or ""):
        raise PlotError(f"{text!r} is not a commit")
    return text[:7]


def run_of(folder, commit=None):
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"no build folder {folder}")
    if commit is None:
        commit = git_commit(folder)
        if commit is None:
            raise PlotError(f"no git checkout holds {folder}, so give the run's commit with --commit")
    return Run(folder, checked_commit(commit))


def model_commit():
    """Commit of the model package, which must have no uncommitted change, because the plots name it."""
    commit = git_commit(ROOT)
    if commit is None:
        raise PlotError(f"{ROOT} is no git checkout, so no commit names the model")
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "model"], capture_output=True,
                            text=True)
    if status.returncode != 0 or status.stdout.strip():
        raise PlotError("model/ has uncommitted changes, so no commit names the model's plots")
    return checked_commit(commit)


# inputs

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise PlotError(f"{path} has no columns {', '.join(columns)}")
        rows = [{key: number(row[key], f"{path}:{reader.line_num}") for key in columns} for row in reader]
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def read_tuning(path):
    """Frequency (Hz) of every coarse code at both medium ends, as {(coarse, medium): frequency}."""
    bands = {}
    for row in read_table(path, ("coarse", "medium", "frequency_hz")):
        bands[int(row["coarse"]), int(row["medium"])] = row["frequency_hz"]
    missing = [(coarse, medium) for coarse in COARSE_CODES for medium in MEDIUM_ENDS if (coarse, medium) not in bands]
    if missing:
        raise PlotError(f"{path} lacks coarse {missing[0][0]} at medium {missing[0][1]}")
    if any(frequency <= 0 for frequency in bands.values()):
        raise PlotError(f"{path} holds a frequency that is not positive")
    return bands


def read_carries(path):
    """Fine step (Hz) at each carry, as [(code after the carry, step)]."""
    steps = []
    for row in read_table(path, ("from", "to", "step_hz")):
        if row["to"] != row["from"] + 1:
            raise PlotError(f"{path}: step from {row['from']:g} to {row['to']:g} is not one code")
        steps.append((int(row["to"]), row["step_hz"]))
    return sorted(steps)


def dco_points(run):
    """Every temperature point of the dco bench: (corner, temperature, tuning, carries), coldest first."""
    points = []
    for folder in sorted(Path(run.folder, "dco").glob("*/dco_*")):
        found = re.fullmatch(r"dco_([a-z]+)_(-?\d+)", folder.name)
        if not found:
            raise PlotError(f"cannot read corner and temperature from {folder}")
        points.append((found[1], int(found[2]), read_tuning(folder / "tuning.csv"),
                       read_carries(folder / "carries.csv")))
    if not points:
        raise PlotError(f"no dco bench results under {run.folder / 'dco'}")
    return sorted(points, key=lambda point: (("ss", "tt", "ff").index(point[0]) if point[0] in ("ss", "tt", "ff")
                                             else 3, point[1]))


def read_record(path):
    """A loop bench run record, one key and its value a line."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing run record {path}")
    record = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.partition(" ")
        if not key or not value.strip():
            raise PlotError(f"{path}:{line_number} holds no key and value")
        record[key] = value
    return record


def errors_of(record, key, path):
    if key not in record:
        raise PlotError(f"{path} holds no {key}")
    errors = [number(word, f"{path} {key}") for word in record[key].split()]
    if not errors:
        raise PlotError(f"{path}: {key} is empty")
    return errors


def spur_limits(path=LIMITS):
    """The maximum of the rows spur_dpd and spur_fallback, as {"dpd": dBc, "fallback": dBc}."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        return {name: number(rows[f"spur_{name}"]["max"], f"{path} spur_{name}") for name in ("dpd", "fallback")}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PlotError(f"no spur limits in {path} ({error!r})") from None


def parameters_of(run, corner="tt"):
    path = Path(run.folder, "model", corner, "model", "parameters.json")
    try:
        return params.Parameters.load(path)
    except params.ParameterError as error:
        raise PlotError(str(error)) from None


# spectra

def density(error_s, rate_hz):
    """One-sided density (s^2/Hz) of a time error sampled at rate_hz, with the mean and trend removed and a Hann
    window whose power is restored, as jitter.band_rms reads it; the DC bin is left out."""
    error = numpy.asarray(error_s, dtype=float)
    if error.ndim != 1 or error.size < spur.MIN_EDGES or not numpy.all(numpy.isfinite(error)):
        raise PlotError(f"need at least {spur.MIN_EDGES} finite time errors")
    index = numpy.arange(error.size)
    error = error - numpy.polyval(numpy.polyfit(index, error, 1), index)
    weights = numpy.hanning(error.size)
    power = numpy.abs(numpy.fft.rfft(error * weights)) ** 2
    frequencies = numpy.fft.rfftfreq(error.size, 1 / rate_hz)
    return frequencies[1:], 2 * power[1:] / (rate_hz * numpy.sum(weights ** 2))


def log_average(frequencies, values, low_hz, high_hz, per_decade=BINS_PER_DECADE):
    """Mean of values in bins of equal width on a log axis, at each bin's geometric centre; empty bins dropped."""
    decades = math.log10(high_hz / low_hz)
    edges = numpy.logspace(math.log10(low_hz), math.log10(high_hz), max(1, round(decades * per_decade)) + 1)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequencies >= low) & (frequencies < high)
        if inside.any():
            centres.append(math.sqrt(low * high))
            means.append(float(numpy.mean(values[inside])))
    return numpy.array(centres), numpy.array(means)


def phase_noise_dbc(time_density, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) of a carrier whose time error has the one-sided density given."""
    with numpy.errstate(divide="ignore"):
        return 10 * numpy.log10(0.5 * (2 * numpy.pi * carrier_hz) ** 2 * numpy.asarray(time_density))


@dataclass
class NoiseRun:
    frequencies: numpy.ndarray
    density: numpy.ndarray
    rms_s: float


def noise_run(parameters, sources):
    """The model's output time error density with the sources given, the output buffer's jitter folded at the
    carrier's edge rate, as jitter.run adds it to the rms."""
    rms, model, record = jitter.run(parameters, sources)
    ideal = record.edges_s[0] + numpy.arange(record.edges_s.size) / parameters.reference_hz
    frequencies, values = density(record.edges_s - ideal, parameters.reference_hz)
    if "output" in sources:
        values = values + noise.fold(parameters.noise.output, model.target_hz, frequencies)
    return NoiseRun(frequencies, values, rms), model.target_hz


def estimated(parameters, source):
    if source == "dco":
        return parameters.noise.dco_dbc_hz > params.Noise().dco_dbc_hz
    return getattr(parameters.noise, source).rms_s > 0


# plots

def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def tuning_plot(run, path, points):
    figure, (bands_axes, fine_axes) = plt.subplots(1, 2, figsize=(9, 3.6), gridspec_kw={"width_ratios": (3, 2)})
    width = 0.8 / len(points)
    for index, (corner, temperature, bands, carries) in enumerate(points):
        label = f"{corner}, {temperature} C"
        offsets = [coarse - 0.4 + width * (index + 0.5) for coarse in COARSE_CODES]
        low = [bands[coarse, 0] / 1e9 for coarse in COARSE_CODES]
        high = [bands[coarse, params.MEDIUM_TOP] / 1e9 for coarse in COARSE_CODES]
        bands_axes.vlines(offsets, low, high, linewidth=2, color=f"C{index}", label=label)
        codes, steps = zip(*carries)
        fine_axes.plot(codes, [step / 1e3 for step in steps], "o-", markersize=3, linewidth=1, color=f"C{index}",
                       label=label)
    bands_axes.axhspan(3.05, 3.20, color="0.88", zorder=0, label="3.05 to 3.20 GHz")
    bands_axes.set_xticks(list(COARSE_CODES))
    bands_axes.set_xlabel("coarse code (each bar runs from medium 0 to medium 31)")
    bands_axes.set_ylabel("frequency (GHz)")
    bands_axes.legend(fontsize=6.5, ncol=2, loc="upper left")
    bands_axes.set_title("Coarse and medium banks", fontsize=9)
    fine_axes.set_xscale("log", base=2)
    fine_axes.set_ylim(bottom=0)
    fine_axes.set_xlabel("fine code after the carry")
    fine_axes.set_ylabel("fine step (kHz)")
    fine_axes.set_title("Fine steps at every carry", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"Schematic, {run.name('dco', 'six corner and temperature points')}.")
    save(figure, path)


def lock_data(run, full=None):
    """Errors (ps) of the loop bench's settling and transistor runs at tt, and of the whole loop when given."""
    record_path = Path(run.folder, "loop", "tt", "loop_record.txt")
    record = read_record(record_path)
    settling = errors_of(record, "settling_errors_ps", record_path)
    transistor = errors_of(record, "transistor_errors_ps", record_path)
    whole = None
    if full is not None:
        whole = errors_of(read_record(full[1]), "transistor_errors_ps", full[1])
    return settling, transistor, whole


def lock_plot(run, path, data, full=None):
    settling, transistor, whole = data
    figure, axes = plt.subplots(figsize=(7.5, 3.6))
    axes.axvspan(len(settling) - LOCK_CYCLES - 0.5, len(settling) - 0.5, color="0.92", zorder=0,
                 label=f"last {LOCK_CYCLES} cycles, where the lock error is read")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.plot(range(len(settling)), settling, ".-", markersize=3, linewidth=1,
              label="settling run (behavioural DCO and divider)")
    axes.plot(range(len(transistor)), transistor, "s-", markersize=3, linewidth=1,
              label="transistor run (every block)")
    names = [run.name("loop", "tt")]
    if whole is not None:
        axes.plot(range(len(whole)), whole, "-", color="C2", linewidth=1,
                  label="whole transistor loop, 100 cycles")
        names.append(f"whole loop from {full[0].commit}, loop_full bench, tt")
    axes.set_xlabel("reference cycle from the first compared edge")
    axes.set_ylabel("t(ckdiv) - t(ckdtc) (ps)")
    axes.legend(fontsize=7)
    axes.set_title("Lock transient at tt, N = 31.25", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, f"Schematic, {'; '.join(names)}.")
    save(figure, path)


@dataclass
class NoiseData:
    carrier_hz: float
    rate_hz: float
    everything: NoiseRun
    quiet: NoiseRun
    alone: dict


def noise_data(parameters):
    """Runs with every source, with none, and with each estimated source alone."""
    everything, carrier_hz = noise_run(parameters, noise.SOURCES)
    quiet = noise_run(parameters, ())[0]
    alone = {source: noise_run(parameters, (source,))[0] for source in noise.SOURCES
             if estimated(parameters, source)}
    return NoiseData(carrier_hz, parameters.reference_hz, everything, quiet, alone)


def spur_data(parameters):
    return {name: spur.sweep(parameters, fallback) for name, fallback in
            (("dpd", False), ("fallback", True))}


def phase_noise_plot(run, path, model, data):
    high_hz = data.rate_hz / 2

    def averaged(result):
        return log_average(result.frequencies, result.density, PLOT_LOW_HZ, high_hz)

    figure, axes = plt.subplots(figsize=(9, 4))
    centres, values = averaged(data.everything)
    axes.semilogx(centres, phase_noise_dbc(values, data.carrier_hz), color="k", linewidth=1.8,
                  label=f"all sources, {data.everything.rms_s * 1e12:.2f} ps rms")
    quiet_centres, quiet_values = averaged(data.quiet)
    axes.semilogx(quiet_centres, phase_noise_dbc(quiet_values, data.carrier_hz), ":", color="0.5", linewidth=1,
                  label=f"noiseless loop (limit cycle), {data.quiet.rms_s * 1e12:.2f} ps rms")

    # each source's run still carries the noiseless loop's limit cycle, which is taken out bin by bin and in
    # quadrature from the rms, as the jitter budget takes it out
    for index, source in enumerate(noise.SOURCES):
        if source not in data.alone:
            axes.plot([], [], " ", label=f"{SOURCE_LABELS[source]}: not estimated")
            continue
        alone = data.alone[source]
        share = math.sqrt(max(alone.rms_s ** 2 - data.quiet.rms_s ** 2, 0.0))
        source_centres, source_values = averaged(alone)
        if not numpy.array_equal(source_centres, quiet_centres):
            raise PlotError(f"the {source} run and the noiseless run fill different bins")
        excess = source_values - quiet_values
        level = numpy.where(excess > 0, excess, numpy.nan)
        axes.semilogx(source_centres, phase_noise_dbc(level, data.carrier_hz), color=f"C{index}", linewidth=1,
                      label=f"{SOURCE_LABELS[source]}, {share * 1e12:.2f} ps rms")
    axes.axvspan(jitter.LOW_HZ, jitter.HIGH_HZ, color="0.94", zorder=0, label="rj band, 10 kHz to 20 MHz")
    axes.set_xlim(PLOT_LOW_HZ, high_hz)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.set_title(f"Phase noise by source at {data.carrier_hz / 1e9:.3f} GHz, N = {jitter.WORD}, tt (estimate)",
                   fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    footer(figure, f"Model of {model}, an estimate from simulated sensitivities and .noise device noise, with the "
                   f"schematic parameters of the {run.name('model', 'tt')}.\nThe output's time error is sampled "
                   f"at the reference rate, so offsets stop at 50 MHz. A gap means that source stays below the "
                   f"noiseless loop's limit cycle there.")
    save(figure, path)


def worst_point(points):
    return max(points, key=lambda point: point.tone.level_dbc)


def spur_plot(run, path, model, sweeps, limits):
    floor = min((point.tone.level_dbc for points in sweeps.values() for point in points
                 if math.isfinite(point.tone.level_dbc)), default=-60.0)
    bottom = 10 * math.floor(min(floor, -60.0) / 10) - 10

    figure, axes = plt.subplots(figsize=(7.5, 3.8))
    for index, (name, label) in enumerate((("dpd", "pre-distortion"), ("fallback", "fallback (one segment)"))):
        points = sweeps[name]
        words = [point.word for point in points]
        levels = [point.tone.level_dbc if math.isfinite(point.tone.level_dbc) else bottom + 2 for point in points]
        axes.plot(words, levels, "o-" if index == 0 else "s--", markersize=4, linewidth=1, color=f"C{index}",
                  label=label)
        unlocked = [point for point in points if not point.locked]
        if unlocked:
            axes.plot([point.word for point in unlocked],
                      [levels[points.index(point)] for point in unlocked], "x", color="r", markersize=7,
                      label=f"{name}: out of lock, read as 0 dBc")
        axes.axhline(limits[name], color=f"C{index}", linestyle=":", linewidth=1.2,
                     label=f"spur_{name} limit, {limits[name]:g} dBc")
    axes.axhline(bottom + 2, color="0.8", linewidth=0.6)
    axes.text(30.5, bottom + 2.5, "no tone above the finder's floor", fontsize=6.5, color="0.4")
    axes.set_ylim(bottom, 5)
    axes.set_xlabel("N")
    axes.set_ylabel("worst in-band spur (dBc)")
    axes.legend(fontsize=6.5, loc="upper right", ncol=2)
    axes.set_title("Fractional spur sweep at tt, each word trained from enable", fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    footer(figure, f"Model of {model} with the schematic parameters of the {run.name('model', 'tt')}.\n"
                   f"Each word trains from enable with every noise source on for {spur.TRAIN_CYCLES} cycles, and its "
                   f"tone is read from a noiseless continuation.\nIn band means offsets up to the loop bandwidth "
                   f"and never below 2 MHz.")
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN),
                        help="spec folder of a sign-off build (default build/signoff/velspur/spec)")
    parser.add_argument("--commit", help="commit of that run (default: HEAD of the checkout that holds the folder, "
                                         "which is wrong once that checkout has moved on)")
    parser.add_argument("--full", help="run record of make loop-full, drawn on the lock plot")
    parser.add_argument("--full-commit", help="commit that make loop-full ran on")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder for the PNG files")
    options = parser.parse_args(arguments)
    try:
        run = run_of(options.run, options.commit)
        full = None
        if options.full:
            if not options.full_commit:
                raise PlotError("--full needs --full-commit")
            full = (Run(Path(options.full).parent, checked_commit(options.full_commit)), options.full)

        # every input is read and every model run made before the first plot is written
        points = dco_points(run)
        lock = lock_data(run, full)
        parameters = parameters_of(run)
        limits = spur_limits()
        model = model_commit()
        noise_runs = noise_data(parameters)
        sweeps = spur_data(parameters)

        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        tuning_plot(run, out / "dco_tuning.png", points)
        lock_plot(run, out / "lock_transient.png", lock, full)
        phase_noise_plot(run, out / "phase_noise.png", model, noise_runs)
        spur_plot(run, out / "spur_sweep.png", model, sweeps, limits)
    except (PlotError, params.ParameterError, spur.SpurError, loop.LoopError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, points in sweeps.items():
        worst = worst_point(points)
        print(f"spur_{name}: worst {worst.tone.level_dbc:.2f} dBc at N = {worst.word:.6f}")
    print(f"rj: {noise_runs.everything.rms_s * 1e12:.3f} ps, noiseless loop {noise_runs.quiet.rms_s * 1e12:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
