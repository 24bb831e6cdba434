"""Makes the datasheet's DCO tuning and lock plots from a sign-off run folder (default build/signoff/velspur)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ngspice  # noqa: E402


def tuning_files(run):
    files = sorted(Path(run, "spec", "dco").glob("*/dco_*/tuning.csv"))
    if not files:
        raise ngspice.BenchError(f"no tuning.csv under {run}/spec/dco")
    return files


def read_tuning(path):
    bands = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            coarse, medium = int(row["coarse"]), int(row["medium"])
            if medium in (0, 31):
                bands.setdefault(coarse, {})[medium] = float(row["frequency_hz"]) / 1e9
    if not bands or any(len(ends) != 2 for ends in bands.values()):
        raise ngspice.BenchError(f"{path} does not hold both medium ends of every coarse code")
    return bands


def tuning_plot(run, output):
    files = tuning_files(run)
    figure, axes = plt.subplots(figsize=(7, 4))
    width = 0.8 / len(files)
    for index, path in enumerate(files):
        bands = read_tuning(path)
        label = path.parent.parent.name.replace("_temp_", ", ") + " C"
        codes = sorted(bands)
        offsets = [code - 0.4 + width * (index + 0.5) for code in codes]
        low = [bands[code][0] for code in codes]
        high = [bands[code][31] for code in codes]
        axes.vlines(offsets, low, high, linewidth=2.5, color=f"C{index}", label=label)
    axes.axhspan(3.05, 3.20, color="0.85", zorder=0, label="3.05 to 3.20 GHz")
    axes.set_xlabel("coarse code (each bar spans medium 0 to 31)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(range(16))
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    axes.set_title("DCO tuning by coarse band (schematic, sign-off run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def read_record(path):
    """The loop bench's run record, one key and its value a line."""
    if not Path(path).is_file():
        raise ngspice.BenchError(f"missing run record {path}")
    record = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        key, _, value = line.partition(" ")
        if not key or not value:
            raise ngspice.BenchError(f"{path}:{number} holds no key and value")
        record[key] = value
    return record


def errors_of(record, key):
    if key not in record:
        raise ngspice.BenchError(f"the run record holds no {key}")
    try:
        return [float(word) for word in record[key].split()]
    except ValueError:
        raise ngspice.BenchError(f"the run record's {key} is not numbers") from None


def lock_plot(run, output, corner="tt", full=None):
    record = read_record(Path(run, "spec", "loop", corner, "loop_record.txt"))
    settling = errors_of(record, "settling_errors_ps")
    transistor = errors_of(record, "transistor_errors_ps")
    figure, axes = plt.subplots(figsize=(7, 3.6))
    if full is not None:
        whole = errors_of(read_record(full), "transistor_errors_ps")
        axes.plot(range(len(whole)), whole, "-", color="C2", linewidth=1, label="whole transistor loop (make loop-full)")
    axes.plot(range(len(settling)), settling, ".-", markersize=3, label="settling run (phase model of DCO and divider)")
    axes.plot(range(len(transistor)), transistor, "s-", markersize=3, label="transistor run (every block)")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.axvspan(80, 100, color="0.9", zorder=0, label="last 20 cycles (lock_error_ps)")
    axes.set_xlabel("reference cycle from the first decision")
    axes.set_ylabel("t(ckdiv) - t(ckdtc) (ps)")
    axes.legend(fontsize=7)
    axes.set_title(f"Lock transient at {corner}, N = 31.25 (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "velspur"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    parser.add_argument("--full", help="run record of make loop-full, drawn on the lock plot")
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        tuning_plot(options.run, out / "dco_tuning.png")
        lock_plot(options.run, out / "lock_transient.png", full=options.full)
    except ngspice.BenchError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
