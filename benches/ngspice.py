"""Running ngspice decks from the bench drivers, and reading what they leave."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

# every transient that holds the DCO uses these, because trap lowers an LC's frequency by (w h)^2 / 12
METHOD = "trap"
MAX_STEP = 5e-12
TRANSIENT_OPTIONS = f".option method={METHOD}"


class BenchError(Exception):
    pass


class Corner:
    """The corner that signoff (or make) hands to a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not environ.get(key)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)} (run the bench through signoff sim)")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing input file {path}")
        header = self.header.read_text()
        self.temp = _header_number(header, r"^\.temp\s+(\S+)", "temperature")
        self.vdd = _header_number(header, r"^\.param\s+vdd\s*=\s*(\S+)", "supply")
        self.process = environ.get("SIGNOFF_PROCESS", self.name)
        self.seed = environ.get("SIGNOFF_SEED", "")

    def includes(self, *circuits):
        """Deck lines that load the corner's models, the listed cells and the levels above them."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "circuits" / name}.sp"' for name in circuits]
        return "\n".join(lines)


def _header_number(text, pattern, what):
    found = re.search(pattern, text, re.M)
    if not found:
        raise BenchError(f"the corner header gives no {what}")
    try:
        return float(found[1])
    except ValueError:
        raise BenchError(f"the corner header's {what} is not a number: {found[1]!r}") from None


STANDARD_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def standard_cell_netlist():
    """The kit's standard-cell SPICE netlist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the standard cells cannot be found")
    path = Path(root) / STANDARD_CELLS
    if not path.is_file():
        raise BenchError(f"missing standard cell netlist {path}")
    return path


def kit_cells(*names):
    """The named subcircuits of the kit's standard-cell netlist, as deck text, so that ngspice parses only those."""
    path = standard_cell_netlist()
    lines = path.read_text().splitlines()
    found = []
    for name in names:
        start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]), None)
        if start is None:
            raise BenchError(f"{path} holds no cell {name}")
        end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")), None)
        if end is None:
            raise BenchError(f"cell {name} in {path} has no .ends")
        found.append("\n".join(lines[start:end + 1]))
    return "\n\n".join(found)


ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find a valid modelname|too (few|many) parameters|"
                   r"^\s*undefined parameter|unknown subckt|not a valid .* line", re.I | re.M)
FAILED = re.compile(r"^\s*(\w+)\s*=?\s*failed!?|meas\w*\s+\w+\s+(\w+)\s.*failed|error: measure\s+(\w+)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)", re.M)


def run(deck, name, folder, timeout_s=None):
    """Write the deck to folder/name.sp, run ngspice in batch and return its log, or raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log = folder / f"{name}.log"
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace", timeout=timeout_s)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} did not finish") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice run {name} exited {done.returncode}; see {log}")
    bad = ERROR.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:text.find("\n", bad.end())].strip()
        raise BenchError(f"ngspice run {name} failed: {line}; see {log}")
    return text


def measures(text, *names):
    """The named measures of a log, each a finite number, or raise."""
    failed = {next(group for group in found.groups() if group).lower() for found in FAILED.finditer(text)}
    found = {key.lower(): value for key, value in VALUE.findall(text)}
    values = {}
    for name in names:
        if name.lower() in failed:
            raise BenchError(f"the measure {name} failed")
        if name.lower() not in found:
            raise BenchError(f"the log holds no measure {name}")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise BenchError(f"the measure {name} is not a number: {found[name.lower()]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"the measure {name} is {value}")
        values[name] = value
    return values


def table(path, columns=None):
    """Columns of a wrdata file as lists of floats (time and value pairs are merged to one time column)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise BenchError(f"{path}:{number} is not numbers: {line[:60]!r}") from None
    if not rows:
        raise BenchError(f"{path} holds no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise BenchError(f"{path} has rows of unequal length")
    if columns is not None and width != 2 * columns:
        raise BenchError(f"{path} has {width} columns, expected {2 * columns}")
    data = list(zip(*rows))
    return [list(data[0])] + [list(data[index]) for index in range(1, width, 2)]


def crossings(times, values, level, rising=True):
    """Times at which a sampled waveform crosses level, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def cubic_crossings(times, values, level):
    """Rising crossings of level, each placed by a cubic through the four samples around it."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if not before < 0 <= after:
            continue
        share = before / (before - after)
        guess = times[index - 1] + share * (times[index] - times[index - 1])
        if 2 <= index < len(times) - 1:
            window = slice(index - 2, index + 2)
            origin = times[index - 1]
            span = times[index] - origin
            scaled = (numpy.asarray(times[window]) - origin) / span
            shape = numpy.polyfit(scaled, numpy.asarray(values[window]) - level, 3)
            roots = [root.real for root in numpy.roots(shape) if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
            if len(roots) == 1:
                guess = origin + roots[0] * span
        found.append(guess)
    return found


def sample(times, values, when):
    """A waveform's value at a time, interpolated linearly."""
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"no sample at {when:.4e} s, the run spans {times[0]:.4e} to {times[-1]:.4e} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def report(figures, digits=6):
    """Print figures as name = number, only once every one of them is a finite number."""
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} is not a finite number: {value!r}")
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of this bench and of every simulator run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(function):
    """Run a bench whose function returns its figures; any BenchError ends it with exit code 1 and no figure."""
    try:
        figures = function()
        figures.setdefault("cpu_s", cpu_seconds())
        report(figures)
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
