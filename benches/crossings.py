"""Each block's shortest bench at the crossings of the specification's ranges, outside sign-off."""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "velspur.toml"
OUTPUT = ROOT / "build" / "crossings"
SEED = "1"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    about: str


CROSSINGS = (
    Crossing("slow_cold", "ss", 1.71, -40, "high", "high", "slow and cold"),
    Crossing("fast_hot_low", "ff", 1.71, 125, "low", "low", "fast and hot at low supply"),
    Crossing("ss_passives_low", "ss", 1.71, 125, "low", "low", "slow transistors, low passives"),
    Crossing("ff_passives_high", "ff", 1.89, -40, "high", "high", "fast transistors, high passives"),
)

# longest first
BENCHES = ("dtc", "detector", "div", "divspeed", "dco", "edges", "bias")

# the dtc bench runs two ngspice processes of its own
PROCESSES = {"dtc": 2}

PARAMETER_NAMES = {"high": "high", "low": "low", "typical": "nom"}
RESCAP_NAMES = {"high": "high", "low": "low", "typical": "typical"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CrossingError(Exception):
    pass


def header(crossing, pdk_root):
    """Model header for a crossing, in the form that signoff writes for its own corners."""
    if crossing.res not in PARAMETER_NAMES or crossing.cap not in PARAMETER_NAMES:
        raise CrossingError(f"{crossing.name}: res and cap must be one of {', '.join(PARAMETER_NAMES)}")
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    continuous = models / "continuous"
    rescap = f"res_{RESCAP_NAMES[crossing.res]}__cap_{RESCAP_NAMES[crossing.cap]}"
    files = [continuous / f"parameters_fet_{crossing.process}.spice",
             continuous / f"parameters_res_{PARAMETER_NAMES[crossing.res]}.spice",
             continuous / f"parameters_cap_{PARAMETER_NAMES[crossing.cap]}.spice",
             *(continuous / f"models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             models / "corners" / f"{crossing.process}.spice",
             models / "corners" / crossing.process / "specialized_cells.spice",
             models / "rescap" / f"{rescap}.spice",
             models / "rescap" / f"{rescap}__lin.spice"]
    lines = [f"* {crossing.process} temp={crossing.temp:g}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines += [f".option seed={SEED}", f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    return "\n".join(lines) + "\n"


def missing_models(text):
    """Included files of a header that do not exist."""
    return [line.split(None, 1)[1] for line in text.splitlines()
            if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file()]


def configuration(path=CONFIG, root=ROOT):
    """Benches (command and cells) and spec rows of the configuration and the files it includes."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        _, more = configuration(Path(root) / name, root)
        rows += more
    return benches, rows


def netlist(bench, cells, tree):
    """The bench's cells, one file after another, as signoff concatenates them."""
    lines = [f"* The cells of bench {bench}"]
    for cell in cells:
        path = Path(tree) / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise CrossingError(f"missing circuit {path}")
        lines += [f"* {cell}", path.read_text().rstrip("\n"), ""]
    return "\n".join(lines) + "\n"


def figures(text):
    """Figures printed as name = number; any other line is a note, and a figure that is not a finite number raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingError(f"garbled figure line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"figure {match[1]} is {value}")
        found[match[1]] = value
    return found


def environment(crossing, folder, base=None):
    values = dict(os.environ if base is None else base)
    values.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": crossing.name,
                   "SIGNOFF_PROCESS": crossing.process, "SIGNOFF_VDD": f"{crossing.vdd:g}",
                   "SIGNOFF_TEMP": f"{crossing.temp:g}", "SIGNOFF_SEED": SEED})
    values.pop("SPICE_USERINIT_DIR", None)
    return values


def run_bench(crossing, bench, command, cells, tree, folder, pdk_root):
    """Run one bench at one crossing in its own folder; the record says ran or failed, with its message."""
    record = {"crossing": crossing.name, "bench": bench, "status": "failed", "message": "", "figures": {},
              "cpu_s": 0.0}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        text = header(crossing, pdk_root)
        absent = missing_models(text)
        if absent:
            raise CrossingError(f"missing model file {absent[0]}")
        (folder / "header.spice").write_text(text)
        (folder / "cells.spice").write_text(netlist(bench, cells, tree))
    except (CrossingError, OSError) as error:
        record["message"] = str(error)
        return record

    out, err = folder / "command.log", folder / "command.err"
    with open(out, "w") as stdout, open(err, "w") as stderr:
        try:
            process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", command], cwd=tree, stdout=stdout,
                                       stderr=stderr, env=environment(crossing, folder))
        except OSError as error:
            record["message"] = f"cannot start {command!r}: {error}"
            return record
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record["cpu_s"] = usage.ru_utime + usage.ru_stime

    printed, errors = out.read_text(errors="replace"), err.read_text(errors="replace")
    if process.returncode != 0:
        last = [line.strip() for line in errors.splitlines() if line.strip()]
        record["message"] = last[-1] if last else f"exited {process.returncode} with no message"
        return record
    try:
        found = figures(printed)
    except CrossingError as error:
        record["message"] = str(error)
        return record
    if not found:
        record["message"] = "exited 0 but printed no figure"
        return record
    record.update(status="ran", figures=found)
    return record


class Slots:
    """Counts ngspice processes, so that the benches running at once never hold more than the limit."""

    def __init__(self, count):
        self.free = count
        self.total = count
        self.condition = threading.Condition()

    def take(self, count):
        count = min(count, self.total)
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        return count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def judge(records, rows):
    """One line for each row that a bench's figure meets or misses, and one for each failed bench."""
    lines = []
    for record in records:
        if record["status"] != "ran":
            lines.append({**_key(record), "cell": record["bench"], "row": "", "figure": "", "value": None,
                          "limit": "", "verdict": "failed", "note": record["message"]})
            continue
        for row in rows:
            bench, _, name = row.get("figure", "").partition(".")
            if bench != record["bench"] or name not in record["figures"] or row.get("stretch") or row.get("samples"):
                continue
            value = record["figures"][name]
            low, high = row.get("min"), row.get("max")
            met = (low is None or value >= low) and (high is None or value <= high)
            note = f"row binds at {', '.join(row['corners'])} only" if row.get("corners") else ""
            lines.append({**_key(record), "cell": row.get("cell", record["bench"]), "row": row["name"],
                          "figure": row["figure"], "value": value,
                          "limit": limit_text(row), "verdict": "met" if met else "missed", "note": note})
    return lines


def _key(record):
    return {"crossing": record["crossing"], "bench": record["bench"]}


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    return "none"


def table(lines):
    """The judged lines as an RST list table."""
    text = [".. list-table::", "   :header-rows: 1", "",
            "   * - Crossing", "     - Block", "     - Row", "     - Figure", "     - Limit", "     - Result"]
    for line in lines:
        value = "" if line["value"] is None else f"{line['value']:.4g}"
        result = line["verdict"] + (f" ({line['note']})" if line["note"] else "")
        text += [f"   * - {line['crossing']}", f"     - {line['cell']}", f"     - {line['row']}",
                 f"     - {value}", f"     - {line['limit']}", f"     - {result}"]
    return "\n".join(text) + "\n"


def source_tree(commit):
    """The tree the benches run in: the working tree, or a clean copy of a commit under build/crossings."""
    if commit is None:
        described = _git("rev-parse", "--short", "HEAD")
        changed = _git("status", "--porcelain", "--", "benches", "circuits").splitlines()
        return ROOT, described, [line[3:] for line in changed]
    full = _git("rev-parse", "--verify", f"{commit}^{{commit}}")
    tree = OUTPUT / "tree" / full[:12]
    if not (tree / "benches").is_dir():
        tree.mkdir(parents=True, exist_ok=True)
        archive = subprocess.run(f"git archive {full} | tar -x -C {tree}", shell=True, cwd=ROOT,
                                 capture_output=True, text=True)
        if archive.returncode != 0:
            raise CrossingError(f"cannot export {commit}: {archive.stderr.strip()}")
    return tree, full[:7], []


def _git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def previous_records():
    """Records of the last runs, each naming its own commit, or none."""
    path = OUTPUT / "results.json"
    if not path.is_file():
        return []
    try:
        return json.loads(path.read_text())["records"]
    except (ValueError, KeyError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None


def merged(old, new):
    """The new records, and the old ones of every crossing and bench that was not run again."""
    done = {(record["crossing"], record["bench"]) for record in new}
    return [record for record in old if (record["crossing"], record["bench"]) not in done] + list(new)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--commit", help="run a clean copy of this commit instead of the working tree")
    parser.add_argument("--fresh", action="store_true", help="forget the records of earlier runs")
    parser.add_argument("--judge", action="store_true", help="judge the recorded runs again, without running")
    options = parser.parse_args(arguments)

    try:
        benches, rows = configuration()
        old = [] if options.fresh else previous_records()
        if options.judge:
            return finish(old, rows)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CrossingError("PDK_ROOT is not set")
        if options.jobs < 1:
            raise CrossingError("--jobs must be at least 1")
        tree, commit, changed = source_tree(options.commit)
        chosen = [bench for bench in BENCHES if not options.bench or bench in options.bench]
        for bench in chosen:
            if bench not in benches:
                raise CrossingError(f"the configuration has no bench {bench}")
    except CrossingError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1

    jobs = [(crossing, bench) for bench in chosen for crossing in CROSSINGS
            if not options.crossing or crossing.name in options.crossing]
    slots = Slots(options.jobs)
    date = datetime.date.today().isoformat()

    def work(job):
        crossing, bench = job
        held = slots.take(PROCESSES.get(bench, 1))
        try:
            print(f"running {bench} at {crossing.name}", file=sys.stderr, flush=True)
            record = run_bench(crossing, bench, benches[bench]["command"], benches[bench]["cell"], tree,
                               OUTPUT / crossing.name / bench, pdk_root)
        finally:
            slots.give(held)
        record.update(commit=commit, changed=changed, date=date)
        print(f"{bench} at {crossing.name}: {record['status']} {record['message']}".rstrip(), file=sys.stderr,
              flush=True)
        return record

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        records = list(pool.map(work, jobs))
    return finish(merged(old, records), rows)


def finish(records, rows):
    """Judge the records, write results.json and table.rst, print the lines; 1 when any line is not met."""
    order = [crossing.name for crossing in CROSSINGS]
    records = sorted(records, key=lambda record: (order.index(record["crossing"]), BENCHES.index(record["bench"])))
    lines = judge(records, rows)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    run = {"crossings": [crossing.__dict__ for crossing in CROSSINGS], "records": records, "judged": lines}
    (OUTPUT / "results.json").write_text(json.dumps(run, indent=1) + "\n")
    (OUTPUT / "table.rst").write_text(table(lines))

    for line in lines:
        value = "" if line["value"] is None else f"{line['value']:.4g}"
        print(f"{line['crossing']:18} {line['bench']:9} {line['row']:18} {value:>10} {line['limit']:16} "
              f"{line['verdict']} {line['note']}".rstrip())
    for record in records:
        print(f"{record['crossing']:18} {record['bench']:9} cpu_s = {record['cpu_s']:.0f} "
              f"commit {record.get('commit', '?')} {record.get('date', '')}".rstrip())
    failed = [line for line in lines if line["verdict"] != "met"]
    if failed:
        print(f"crossings: {len(failed)} of {len(lines)} lines failed or missed their row", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
