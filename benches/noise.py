"""Block noise for the loop model: jitter per edge from .noise and slews, and the DCO's phase noise from its ISF.

ngspice's devices are silent in transient, so every figure here is an estimate from .noise at the bias point
of a switching instant and from slews and phase shifts read in noiseless transients."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import div  # noqa: E402
import ngspice  # noqa: E402

BOLTZMANN = 1.380649e-23

# lock point, coarse and medium putting 3.125 GHz near band middle at tt
LOCK_CODES = (7, 16, dco.FINE_MID)
LOCK_HZ = 3.125e9
DTC_CODES = (0, 1023)

# .noise sweep, and the frequency at which the flicker corner is read
NOISE_SWEEP = "dec 10 1e3 1e11"
# A bias search halves its bracket this many times and then reads the crossing on the chord across the last
# bracket, which is as fine as the 40-point sweep with two tenfold zooms that it replaced (range / 4096 against
# range / 4000). The corner header's HSPICE mode starts every dc point and every op from nothing, so each point
# costs a whole operating point, gmin stepping included at -40 C.
BISECTIONS = 12
FLICKER_AT = 1e4
OFFSET_HZ = 1e6

# reference source
REF_HZ = 100e6
REF_AMPLITUDE = 0.4
SOURCE_OHMS = 50
PAD = "100f"
FIRST_EDGE = 0.5e-9
# The run ends 4 ns after the sine's second falling crossing. At tt ckref rises 0.65 ns after it and the
# ramp at code 1023 trips 1.1 ns later, and ckref comes up to 1.2 ns late at ss and -40 C.
REF_STOP = FIRST_EDGE + REF_HZ ** -1 + 4e-9
REF_STEP = 2e-12

# tank stand-in for the divider and output buffer, 60 um of metal 4 as in the DCO's own feed
TANK_COMMON = 0.65
TANK_AMPLITUDE = 0.6
FEED = "sky130_fd_pr__res_generic_m4 w=2 l=60"
RELEASE = 2e-9
DIVIDER_PERIODS = 36
DIVIDER_TAIL = 1.5e-9
# output buffer on its own, read at a rising edge half a period after it has settled, with a time point every
# FINE_STEP there
OUTBUF_SETTLE = 6e-9
FINE_STEP = 2.5e-12
SERIALIZER_MIM_UM = 4.3

# the kit's nfet_01v8 gives nan drain noise at a drain voltage within a few mV of zero (seen at ff, -40 C), which
# the output buffer's last stage has at the earlier stages' crossings. 1 mA through its on device moves it by
# about 40 mV and leaves the earlier stages' noise unchanged to six digits.
HOLD_CURRENT = 1e-3
# a stage whose node rests further than this share of the supply from its crossing was not placed there
OFF_CROSSING = 0.1

# detector held during integration, drains where the latch starts to regenerate
DRAIN_SHARE = 0.7

# charge kicks on the DCO
KICKS = 24
KICK_SPACING = 6
KICK_START = 4e-9
KICK_CHARGE = 25e-15
KICK_HALF_WIDTH = 4e-12
ISF_STEP = 2.5e-12
BIAS_POINTS = 12
COIL = Path(__file__).resolve().parent.parent / "circuits" / "velspur_coil.sp"


# spectra

def read_raw(path):
    """Vectors of an ASCII rawfile as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.BenchError(f"missing noise file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ngspice.BenchError(f"{path} is not an ASCII rawfile") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if points < 1 or len(words) != points * (count + 1):
        raise ngspice.BenchError(f"{path} holds {len(words)} words, expected {points * (count + 1)}")
    try:
        numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
    except ValueError:
        raise ngspice.BenchError(f"{path} holds a value that is not a number") from None
    vectors = {name: numbers[index::count] for index, name in enumerate(names)}
    broken = [name for name, values in vectors.items() if not all(math.isfinite(value) for value in values)]
    if broken:
        raise ngspice.BenchError(f"{path} holds values that are not finite in {', '.join(broken)}")
    return vectors


def leaves(spectra):
    """Names of the individual noise generators in a noise plot, without their sums."""
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {name[:position] for name in names for position, letter in enumerate(name) if letter in "._"}
    return [name for name in names if name not in parents]


def matcher(paths):
    if paths is None:
        return lambda name: True
    patterns = [re.compile(r"(^|[._])" + re.escape(path.lower()) + r"([._]|$)") for path in paths]
    return lambda name: any(pattern.search(name.lower()) for pattern in patterns)


def split(spectra, paths=None):
    """(frequencies, white density, flicker density) in V^2/Hz at the output, from the generators under paths."""
    if "frequency" not in spectra or "onoise_spectrum" not in spectra:
        raise ngspice.BenchError("the noise plot holds no output spectrum")
    frequencies = spectra["frequency"]
    names = leaves(spectra)
    if not names:
        raise ngspice.BenchError("the noise plot holds no generator of its own")
    squares = {name: [value ** 2 for value in spectra[name]] for name in names}
    total = [sum(column) for column in zip(*squares.values())]
    for summed, output in zip(total, spectra["onoise_spectrum"]):
        if abs(summed - output ** 2) > 0.02 * output ** 2:
            raise ngspice.BenchError("the generators do not add up to the output noise")
    chosen = [name for name in names if matcher(paths)(name)]
    if not chosen:
        raise ngspice.BenchError(f"no noise generator lies under {', '.join(paths)}")
    zero = [0.0] * len(frequencies)
    white = [sum(column) for column in zip(zero, *(squares[name] for name in chosen if not name.endswith("1overf")))]
    flicker = [sum(column) for column in zip(zero, *(squares[name] for name in chosen if name.endswith("1overf")))]
    return frequencies, white, flicker


def integrate(frequencies, density, weight=None):
    """Integral of a density over frequency, trapezoidal in log frequency."""
    if len(frequencies) < 2 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise ngspice.BenchError("the noise sweep is not a rising frequency list")
    weight = weight or (lambda frequency: 1.0)
    terms = [value * frequency * weight(frequency) for frequency, value in zip(frequencies, density)]
    return sum((terms[index] + terms[index + 1]) / 2 * math.log(frequencies[index + 1] / frequencies[index])
               for index in range(len(terms) - 1))


def window(duration):
    """Squared magnitude of a rectangular window of the given length, its high end averaged over the ripple."""
    def weight(frequency):
        if frequency * duration < 1:
            return (math.sin(math.pi * frequency * duration) / (math.pi * frequency)) ** 2
        return 1 / (2 * (math.pi * frequency) ** 2)
    return weight


def at(frequencies, values, frequency):
    index = min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / frequency)))
    if abs(math.log(frequencies[index] / frequency)) > 0.2:
        raise ngspice.BenchError(f"the noise sweep holds no point near {frequency:g} Hz")
    return values[index]


def corner_frequency(frequencies, white, flicker, frequency=FLICKER_AT):
    """Frequency at which the flicker density of the chosen generators reaches their white density."""
    base = at(frequencies, white, frequency)
    if base <= 0:
        raise ngspice.BenchError("the chosen generators have no white noise")
    return frequency * at(frequencies, flicker, frequency) / base


def jitter(noise_v2, slew):
    """Timing error in s rms from a noise voltage variance in V^2 and the slew in V/s at the crossing."""
    if noise_v2 < 0 or not math.isfinite(noise_v2):
        raise ngspice.BenchError(f"noise variance {noise_v2!r} is not a positive number")
    if not slew or not math.isfinite(slew):
        raise ngspice.BenchError(f"slew {slew!r} is not a number away from zero")
    return math.sqrt(noise_v2) / abs(slew)


@dataclass
class Part:
    """Noise of one stage or block: white jitter an edge over the whole sweep, the flicker corner read against
    the white density, and its white and flicker delay-noise densities in s^2/Hz at the sweep's frequencies."""
    jitter_s: float
    corner_hz: float
    frequencies: list
    white: list
    flicker: list

    def spectrum(self):
        """(frequencies, one-sided delay-noise density in s^2/Hz) for the model."""
        density = [white + flicker for white, flicker in zip(self.white, self.flicker)]
        if not all(value > 0 and math.isfinite(value) for value in density):
            raise ngspice.BenchError("a delay-noise density is not a positive number")
        return list(self.frequencies), density

    def sampled_corner(self, rate=REF_HZ, frequency=FLICKER_AT):
        """The flicker corner of the sequence sampled at rate, whose white level is the white variance spread over
        half the rate."""
        variance = integrate(self.frequencies, self.white)
        if variance <= 0:
            raise ngspice.BenchError("a block has no white noise")
        return frequency * at(self.frequencies, self.flicker, frequency) * (rate / 2) / variance


def delay_part(frequencies, white, flicker, scale, weight=None):
    """A part from noise densities that scale (1 / slew^2, or 1 / current^2 for a charge) turns into delay
    noise, with the weight of the node's own filtering."""
    if not scale > 0 or not math.isfinite(scale):
        raise ngspice.BenchError(f"a noise scale of {scale!r} is not a positive number")
    weight = weight or (lambda frequency: 1.0)
    white = [value * weight(frequency) * scale for frequency, value in zip(frequencies, white)]
    flicker = [value * weight(frequency) * scale for frequency, value in zip(frequencies, flicker)]
    return Part(math.sqrt(integrate(frequencies, white)), corner_frequency(frequencies, white, flicker),
                list(frequencies), white, flicker)


def combine(parts):
    """A block from its parts: variances and densities add, corners are weighted by each white variance."""
    variance = sum(part.jitter_s ** 2 for part in parts)
    if variance <= 0:
        raise ngspice.BenchError("a block has no noise")
    frequencies = parts[0].frequencies
    for part in parts[1:]:
        if len(part.frequencies) != len(frequencies) or any(
                abs(mine / theirs - 1) > 1e-6 for mine, theirs in zip(part.frequencies, frequencies)):
            raise ngspice.BenchError("the parts of a block were swept at different frequencies")
    return Part(math.sqrt(variance), sum(part.jitter_s ** 2 * part.corner_hz for part in parts) / variance,
                list(frequencies), [sum(values) for values in zip(*(part.white for part in parts))],
                [sum(values) for values in zip(*(part.flicker for part in parts))])


def node_part(spectra, paths, slew):
    frequencies, white, flicker = split(spectra, paths)
    return delay_part(frequencies, white, flicker, jitter(1.0, slew) ** 2)


# transients

def crossing(times, values, level, after=0.0, rising=None):
    """(time, slope in V/s) of the first crossing of level after a time, in either direction unless rising is set."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        up, down = before < 0 <= now, before > 0 >= now
        if (up and rising is not False) or (down and rising is not True):
            span = times[index] - times[index - 1]
            share = before / (before - now)
            return times[index - 1] + share * span, (values[index] - values[index - 1]) / span
    raise ngspice.BenchError(f"no crossing of {level:.3f} V after {after * 1e9:.3f} ns")


def last_crossing(times, values, level, before, rising=None):
    found = None
    for index in range(1, len(times)):
        if times[index - 1] > before:
            break
        low, high = values[index - 1] - level, values[index] - level
        if (low < 0 <= high and rising is not False) or (low > 0 >= high and rising is not True):
            span = times[index] - times[index - 1]
            when = times[index - 1] + low / (low - high) * span
            if when <= before:
                found = (when, (values[index] - values[index - 1]) / span)
    if found is None:
        raise ngspice.BenchError(f"no crossing of {level:.3f} V before {before * 1e9:.3f} ns")
    return found


def run(deck, name, folder, outputs):
    """Run a deck after removing the files it is to write, so that a stale file is never read."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    return ngspice.run(deck, name, folder)


def noise_point(tag, output, source, fixture=None, sweep=None, when=None):
    """Control lines that bias the circuit by a fixture search, then run .noise and write its spectra to tag.raw.

    The search holds a bracket (start, stop) of the fixture's value whose two ends leave the condition when
    ("a=b") on opposite sides, halves it BISECTIONS times and takes the bias where the chord across the last
    bracket meets the condition. If the ends are on one side, the log says {tag}_bias failed and the fixture is
    left where it was."""
    lines = []
    if fixture:
        start, stop = sweep
        left, right = when.split("=")
        error = f"({left}) - ({right})"

        def point(value, name):
            return [f"alter {fixture} dc = {value}", "op", f"let {tag}_error = {error}",
                    f'set {tag}_{name} = "$&{tag}_error"']

        lines += [f"set {tag}_low = {start:.6e}", f"set {tag}_high = {stop:.6e}",
                  *point(f"${tag}_low", "below"), *point(f"${tag}_high", "above"),
                  f"if (${tag}_below) * (${tag}_above) gt 0", f"echo {tag}_bias = failed", "else",
                  f"repeat {BISECTIONS}",
                  f"let {tag}_middle = ((${tag}_low) + (${tag}_high)) / 2",
                  f'set {tag}_middle = "$&{tag}_middle"',
                  *point(f"${tag}_middle", "here"),
                  f"if (${tag}_here) * (${tag}_below) gt 0",
                  f"set {tag}_low = ${tag}_middle", f"set {tag}_below = ${tag}_here",
                  "else",
                  f"set {tag}_high = ${tag}_middle", f"set {tag}_above = ${tag}_here",
                  "end", "end",
                  f"let {tag}_bias = (${tag}_low) - (${tag}_below) * ((${tag}_high) - (${tag}_low))"
                  f" / ((${tag}_above) - (${tag}_below))",
                  f"print {tag}_bias", f"alter {fixture} dc = $&{tag}_bias", "end"]
    return lines + [f"noise {output} {source} {NOISE_SWEEP} 1", "setplot previous", f"write {tag}.raw"]


def control(lines):
    return [".control", "set num_threads=1", "set filetype=ascii", *lines, ".endc", ".end"]


def code_pins(code, bits=11):
    return " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(bits))


# reference buffer and DTC

def reference_noise(corner, folder):
    middle = corner.vdd / 2
    stages = {"ref_first": ("xrefbuf.first", "ifix", (-10e-6, 10e-6),
                            ["rsource", "xrefbuf.xr1", "xrefbuf.xn1", "xrefbuf.xp1", "xrefbuf.xn4", "xrefbuf.xp4"]),
              "ref_second": ("xrefbuf.second", "ifirst", (-2e-3, 2e-3), ["xrefbuf.xn2", "xrefbuf.xp2"]),
              "ref_out": ("ckref", "isecond", (-2e-3, 2e-3), ["xrefbuf.xn3", "xrefbuf.xp3"])}
    lines = ["* velspur_refbuf noise at its crossings", corner.includes(),
             ngspice.kit_cells("sky130_fd_sc_hd__clkbuf_4"), "",
             "vsupply vdd 0 {vdd}",
             "vsine source 0 dc 0 ac 1",
             f"rsource source in {SOURCE_OHMS}",
             f"cpad in 0 {PAD}",
             "xrefbuf in ckref vdd 0 velspur_refbuf",
             "xbias ib_dco ib ib_ref ib_out vdd 0 velspur_bias",
             f"xdtc ckref ckdtc {code_pins(0)} 0 0 ib vdd 0 velspur_dtc",
             "xclock ckref 0 0 vdd vdd ckref_tree sky130_fd_sc_hd__clkbuf_4",
             "cw_ckref ckref 0 10f", "cw_tree ckref_tree 0 20f",
             "* the coupling capacitor blocks dc, so a noiseless current shifts the gate to each crossing",
             "ifix 0 xrefbuf.gate dc 0",
             "* each later stage is brought to its crossing by a current into its own input",
             "ifirst 0 xrefbuf.first dc 0", "isecond 0 xrefbuf.second dc 0"]
    body = []
    for tag, (node, fixture, sweep, _) in stages.items():
        body += noise_point(tag, f"v({node})", "vsine", fixture, sweep, f"v({node})={middle:.4f}")
        body.append(f"alter {fixture} dc = 0")
    log = run("\n".join(lines + control(body)), "refbuf_noise", folder, [f"{tag}.raw" for tag in stages])
    ngspice.measures(log, *(f"{tag}_bias" for tag in stages))
    return {tag: (read_raw(Path(folder) / f"{tag}.raw"), paths) for tag, (*_, paths) in stages.items()}


def dtc_noise(corner, folder):
    middle = corner.vdd / 2
    lines = ["* velspur_dtc ramp and threshold noise at the crossing", corner.includes(), "",
             "vsupply vdd 0 {vdd}",
             "vin in 0 {vdd}",
             "xbias ib_dco ib ib_ref ib_out vdd 0 velspur_bias",
             f"xdtc in ckdtc {code_pins(0)} 0 0 ib vdd 0 velspur_dtc",
             "xbbpd ckdtc 0 vdd late lateb vdd 0 velspur_bbpd",
             "* the ramp is held at the threshold, and its current noise is read through a unit transresistance",
             "vhold xdtc.ramp 0 dc 0.9 ac 1",
             "hprobe probe 0 vhold 1"]
    body = [*noise_point("dtc_trip", "v(xdtc.sense)", "vhold", "vhold", (0, corner.vdd),
                        f"v(xdtc.sense)={middle:.4f}")[:-3], "op", "let ramp_current = i(vhold)", "print ramp_current",
            *noise_point("dtc_ramp", "v(probe)", "vhold"),
            *noise_point("dtc_sense", "v(xdtc.sense)", "vhold")]
    log = run("\n".join(lines + control(body)), "dtc_noise", folder, ["dtc_ramp.raw", "dtc_sense.raw"])
    found = ngspice.measures(log, "dtc_trip_bias", "ramp_current")
    if found["ramp_current"] <= 0:
        raise ngspice.BenchError(f"the ramp current at the threshold is {found['ramp_current']:.3g} A")
    return found, read_raw(Path(folder) / "dtc_ramp.raw"), read_raw(Path(folder) / "dtc_sense.raw")


def reference_transient(corner, folder):
    """Reference buffer, two DTCs on ckref at the ends of the lock range, and a detector behind the first."""
    lines = ["* reference buffer, dtc and detector edges", corner.includes(),
             ngspice.kit_cells("sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4"), "",
             "vsupply vdd 0 {vdd}",
             f"vsine sine 0 sin(0 {REF_AMPLITUDE} {REF_HZ:.6g} {FIRST_EDGE:.6g} 0 180)",
             f"rsource sine in {SOURCE_OHMS}", f"cpad in 0 {PAD}",
             "xrefbuf in ckref vdd 0 velspur_refbuf",
             "xclock ckref 0 0 vdd vdd ckref_tree sky130_fd_sc_hd__clkbuf_4",
             "cw_ckref ckref 0 10f", "cw_tree ckref_tree 0 20f"]
    for index, code in enumerate(DTC_CODES):
        # each DTC has its own bias, because two mirror diodes on one ib would share its current
        lines += [f"xbias{index} ib_dco{index} ib{index} ib_ref{index} ib_out{index} vdd 0 velspur_bias",
                  f"xdtc{index} ckref ckdtc{index} {code_pins(code)} 0 0 ib{index} vdd 0 velspur_dtc",
                  f"xbbpd{index} ckdtc{index} 0 vdd late{index} lateb{index} vdd 0 velspur_bbpd",
                  f"cw_ckdtc{index} ckdtc{index} 0 5f",
                  # the logic's clock buffer on ckdtc, as in velspur_top
                  f"xbuf_ckdtc{index} ckdtc{index} 0 0 vdd vdd ckdtc_logic{index} sky130_fd_sc_hd__clkbuf_2",
                  f"cw_ckdtc_logic{index} ckdtc_logic{index} 0 10f"]
    waves = ["v(xrefbuf.first)", "v(xrefbuf.second)", "v(ckref)"]
    for index in range(len(DTC_CODES)):
        waves += [f"v(xdtc{index}.startb)", f"v(xdtc{index}.ramp)", f"v(xdtc{index}.sense)"]
    waves += ["v(ckdtc0)", "v(xbbpd0.clkn)", "v(xbbpd0.rc)", "v(xbbpd0.setb)", "v(xbbpd0.resetb)"]
    lines += [ngspice.TRANSIENT_OPTIONS, ".option klu", *control([f"tran 1p {REF_STOP:.6g} 0 {REF_STEP:g}",
                                                  f"wrdata reference.txt {' '.join(waves)}"])]
    run("\n".join(lines), "reference", folder, ["reference.txt"])
    data = ngspice.table(Path(folder) / "reference.txt", len(waves))
    return data[0], dict(zip(waves, data[1:]))


def reference_and_dtc(corner, folder):
    middle = corner.vdd / 2
    stages = reference_noise(corner, folder)
    trip, ramp, sense = dtc_noise(corner, folder)
    times, waves = reference_transient(corner, folder)

    # the second ckref edge, clear of the coupling capacitor's start
    edge, _ = crossing(times, waves["v(ckref)"], middle, FIRST_EDGE + 0.5 / REF_HZ, rising=True)
    parts = []
    for tag, node in (("ref_first", "v(xrefbuf.first)"), ("ref_second", "v(xrefbuf.second)"),
                      ("ref_out", "v(ckref)")):
        _, slope = last_crossing(times, waves[node], middle, edge + 1e-12)
        spectra, paths = stages[tag]
        parts.append(node_part(spectra, paths, slope))
    refbuf = combine(parts)

    # ramp time from the switch closing to the threshold, at both codes, then at one DCO period past code 0
    ramp_times, sense_slews = [], []
    for index in range(len(DTC_CODES)):
        start, _ = crossing(times, waves[f"v(xdtc{index}.startb)"], middle, edge, rising=False)
        reach, _ = crossing(times, waves[f"v(xdtc{index}.ramp)"], trip["dtc_trip_bias"], start, rising=True)
        _, slew = crossing(times, waves[f"v(xdtc{index}.sense)"], middle, start, rising=False)
        ramp_times.append(reach - start)
        sense_slews.append(slew)
    span = ramp_times[1] - ramp_times[0]
    if span <= 0:
        raise ngspice.BenchError("the DTC's ramp is no longer at the higher code")
    duration = ramp_times[0] + 1 / LOCK_HZ
    share = (duration - ramp_times[0]) / span
    sense_slew = sense_slews[0] + share * (sense_slews[1] - sense_slews[0])
    frequencies, white, flicker = split(ramp)
    ramp_part = delay_part(frequencies, white, flicker, trip["ramp_current"] ** -2, window(duration))
    sense_part = node_part(sense, ["xdtc.xthn", "xdtc.xthp"], sense_slew)
    dtc = combine([ramp_part, sense_part])

    # detector integration time, from the tail gate (clk) to the start of regeneration
    clock, _ = crossing(times, waves["v(ckdtc0)"], middle, edge, rising=True)
    clock_slews = {tag: crossing(times, waves[node.replace("xbbpd.", "xbbpd0.")], middle, clock)[1]
                   for tag, (node, _) in CLOCK_STAGES.items()}
    level = DRAIN_SHARE * corner.vdd
    ends = []
    for node in ("v(xbbpd0.setb)", "v(xbbpd0.resetb)"):
        try:
            ends.append(crossing(times, waves[node], level, clock, rising=False)[0])
        except ngspice.BenchError:
            pass
    if not ends:
        raise ngspice.BenchError("the detector's latch never leaves its precharge")
    return refbuf, dtc, min(ends) - clock, clock_slews, {"dtc_ramp_s": duration,
                                                          "dtc_ramp_current_a": trip["ramp_current"]}


# divider, detector data path and output buffer

def tank_sources(corner):
    return [f"vtankp tankp 0 dc {TANK_COMMON} ac 1 sin({TANK_COMMON} {TANK_AMPLITUDE} {LOCK_HZ:.6g} 0 0 0)",
            f"vtankn tankn 0 dc {TANK_COMMON} sin({TANK_COMMON} {TANK_AMPLITUDE} {LOCK_HZ:.6g} 0 0 180)",
            f"rfeedp tankp outp {FEED}", f"rfeedn tankn outn {FEED}",
            "cw_outp outp 0 8f", "cw_outn outn 0 8f"]


# the output buffer on the tank with its serializer load, and the nodes whose slews its noise estimate reads
OUTBUF_LINES = ("xoutbuf outp outn ck_out vdd 0 velspur_outbuf",
                f"xpin ck_out 0 sky130_fd_pr__cap_mim_m3_1 w={SERIALIZER_MIM_UM} l={SERIALIZER_MIM_UM}",
                "cw_ck_out ck_out 0 20f")
OUTBUF_WAVES = ("v(xoutbuf.firstp)", "v(xoutbuf.firstn)", "v(xoutbuf.secondp)", "v(xoutbuf.secondn)",
                "v(xoutbuf.third)", "v(xoutbuf.thirdn)", "v(ck_out)")


def divider_lines(corner, clock):
    return ["vsupply vdd 0 {vdd}",
            *tank_sources(corner),
            f"xdiv outp vdd 0 restart ckdiv ckdivb vdd 0 velspur_div",
            *div.output_loads("ckdiv", "ckdivb", "vdd").splitlines(),
            f"xbbpd {clock} ckdivb ckdiv late lateb vdd 0 velspur_bbpd",
            "cw_late late 0 10f", "cw_lateb lateb 0 2f",
            *OUTBUF_LINES]


DIVIDER_STAGES = {
    "div_os": ("v(xdiv.os)", ["xdiv.xostn", "xdiv.xostp", "xdiv.xosfp1", "xdiv.xosfp2",
                              "xdiv.xosfn1", "xdiv.xosfn2"]),
    "div_outn": ("v(xdiv.outn)", ["xdiv.xod1p", "xdiv.xod1n", "xdiv.xaxp2", "xdiv.xaxn2"]),
    "div_out": ("v(ckdiv)", ["xdiv.xod2p", "xdiv.xod2n"]),
}
# the detector's pair compares rc, two inverters after clk, with rd, two inverters after db
DETECTOR_STAGES = {
    "det_dbn": ("v(xbbpd.dbn)", ["xbbpd.xn11", "xbbpd.xp15"]),
    "det_rd": ("v(xbbpd.rd)", ["xbbpd.xn12", "xbbpd.xp16"]),
}
CLOCK_STAGES = {
    "det_clkn": ("v(xbbpd.clkn)", ["xbbpd.xn9", "xbbpd.xp13"]),
    "det_rc": ("v(xbbpd.rc)", ["xbbpd.xn10", "xbbpd.xp14"]),
}
OUTBUF_STAGES = {
    "out_first": ("v(xoutbuf.firstp,xoutbuf.firstn)",
                  ["rfeedp", "rfeedn", "xoutbuf.xr1", "xoutbuf.xr2", "xoutbuf.xn8", "xoutbuf.xp8"]
                  + [f"xoutbuf.x{kind}{index}" for kind in "np" for index in range(1, 5)]),
    "out_second": ("v(xoutbuf.secondp,xoutbuf.secondn)",
                   [f"xoutbuf.x{kind}{index}" for kind in "np" for index in (5, 7, 10, 11)]),
    "out_third": ("v(xoutbuf.third,xoutbuf.thirdn)",
                  [f"xoutbuf.x{kind}{index}" for kind in "np" for index in (9, 12, 13, 14)]),
    "out_last": ("v(ck_out)", ["xoutbuf.xn6", "xoutbuf.xp6"]),
}


def when(node, level):
    """meas condition for a single node at a level or for the two sides of a differential node crossing."""
    inside = node[2:-1]
    if "," in inside:
        first, second = inside.split(",")
        return f"v({first})=v({second})"
    return f"{node}={level:.4f}"


def divider_noise(corner, folder):
    """Divider output stages with the slave latch held open and its input at mid-supply.

    A dc sweep of the whole divider costs over a second a point, so the flop's output is set by its input
    alone and the output stages are read at that one bias."""
    middle = corner.vdd / 2
    lines = ["* velspur_div output noise at its crossing", corner.includes("velspur_div"),
             ngspice.kit_cells("sky130_fd_sc_hd__clkbuf_2"), "",
             *divider_lines(corner, "clk"),
             "vclk clk 0 0", "vrestart restart 0 0",
             "vcko xdiv.cko 0 {vdd}", f"vomb xdiv.omb 0 dc {middle:.4f} ac 1"]
    lines += nodesets(lines, "divider_op", folder)
    body = []
    for tag, (node, _) in DIVIDER_STAGES.items():
        body += noise_point(tag, node, "vomb")
    run("\n".join(lines + control(body)), "divider_noise", folder, [f"{tag}.raw" for tag in DIVIDER_STAGES])
    return {tag: read_raw(Path(folder) / f"{tag}.raw") for tag in DIVIDER_STAGES}


def nodesets(lines, name, folder):
    """.nodeset lines for every node at the operating point of the circuit in lines, from a run of its own.

    The corner header's HSPICE mode starts every analysis's operating point from nothing, so each .noise of a
    deck finds it again. At one mismatch sample at tt the divider's open latch failed both gmin steppings in each
    of its three analyses before source stepping found it (127 CPU s). Started from the first run's voltages, the
    three needed no stepping, took 6 CPU s and gave the same spectra within 0.06%."""
    values = Path(folder) / f"{name}.txt"
    run("\n".join(lines + control(["op", f"print all > {values.name}"])), name, folder, [values.name])
    if not values.is_file():
        raise ngspice.BenchError(f"the operating point run {name} wrote no {values.name}")
    found = []
    for line in values.read_text().splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        node, value = words[0].strip(), words[1].strip()
        if not node or "#" in node or node.startswith("i(") or "(" in node:
            continue
        try:
            number = float(value)
        except ValueError:
            raise ngspice.BenchError(f"{values}: {line.strip()!r} is not a node voltage") from None
        if not math.isfinite(number):
            raise ngspice.BenchError(f"{values}: node {node} is at {number}")
        found.append(f".nodeset v({node})={number:.7g}")
    if not found:
        raise ngspice.BenchError(f"{values} holds no node voltage")
    return found


def detector_noise(corner, folder):
    middle = corner.vdd / 2
    lines = ["* velspur_bbpd data path noise at its crossings", corner.includes(), "",
             "vsupply vdd 0 {vdd}", "vclk clk 0 dc 0 ac 1",
             f"vd d 0 {middle:.4f}", "vdb db 0 dc 0 ac 1", "cw_d d 0 15f", "cw_db db 0 15f",
             "xbbpd clk d db late lateb vdd 0 velspur_bbpd",
             "cw_late late 0 10f", "cw_lateb lateb 0 2f"]
    body = []
    for tag, (node, _) in DETECTOR_STAGES.items():
        body += noise_point(tag, node, "vdb", "vdb", (0, corner.vdd), when(node, middle))
    body.append("alter vdb dc = 0")
    for tag, (node, _) in CLOCK_STAGES.items():
        body += noise_point(tag, node, "vclk", "vclk", (0, corner.vdd), when(node, middle))
    stages = {**DETECTOR_STAGES, **CLOCK_STAGES}
    log = run("\n".join(lines + control(body)), "detector_noise", folder, [f"{tag}.raw" for tag in stages])
    ngspice.measures(log, *(f"{tag}_bias" for tag in stages))
    return {tag: read_raw(Path(folder) / f"{tag}.raw") for tag in stages}


def outbuf_noise(corner, folder):
    """Spectra of the output buffer's stages, and the stages that the gate current could not bring to their
    crossing (the node's level at the bias found is read back)."""
    middle = corner.vdd / 2
    lines = ["* velspur_outbuf noise at its crossings", corner.includes(), "",
             "vsupply vdd 0 {vdd}", *tank_sources(corner),
             *OUTBUF_LINES,
             "* the coupling capacitor blocks dc, so a noiseless current shifts the gate to each crossing",
             "ifix 0 xoutbuf.gatep dc 0",
             "* keeps the last stage's on device off zero drain voltage wherever ck_out rests at a rail",
             f"ihold ck_out 0 dc {HOLD_CURRENT:g}"]
    body = []
    for tag, (node, _) in OUTBUF_STAGES.items():
        body += noise_point(tag, node, "vtankp", "ifix", (-20e-6, 20e-6), when(node, middle))
        body += ["op", f"let {tag}_level = {node}", f"print {tag}_level"]
    log = run("\n".join(lines + control(body)), "outbuf_noise", folder, [f"{tag}.raw" for tag in OUTBUF_STAGES])
    ngspice.measures(log, *(f"{tag}_bias" for tag in OUTBUF_STAGES))
    levels = ngspice.measures(log, *(f"{tag}_level" for tag in OUTBUF_STAGES))
    missed = [tag for tag, (node, _) in OUTBUF_STAGES.items()
              if abs(levels[f"{tag}_level"] - (0.0 if "," in node else middle)) > OFF_CROSSING * corner.vdd]
    return {tag: read_raw(Path(folder) / f"{tag}.raw") for tag in OUTBUF_STAGES}, missed


def divider_transient(corner, folder):
    stop = RELEASE + DIVIDER_PERIODS / LOCK_HZ + DIVIDER_TAIL
    lines = ["* divider, detector data path and output buffer edges", corner.includes("velspur_div"),
             ngspice.kit_cells("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_2"), "",
             *divider_lines(corner, "0"),
             f"vrestart_drive restart_drive 0 pwl(0 {corner.vdd:.4g} {RELEASE:.4e} {corner.vdd:.4g} "
             f"{RELEASE + 100e-12:.4e} 0)",
             "xbuf_restart restart_drive 0 0 vdd vdd restart sky130_fd_sc_hd__buf_2",
             "cw_restart restart 0 5f"]
    waves = ["v(xdiv.os)", "v(xdiv.outn)", "v(ckdiv)", "v(xbbpd.dbn)", "v(xbbpd.rd)", *OUTBUF_WAVES]
    lines += [ngspice.TRANSIENT_OPTIONS, *control([f"tran 1p {stop:.6g} 0 {ngspice.MAX_STEP:g}",
                                                  f"wrdata divider.txt {' '.join(waves)}"])]
    run("\n".join(lines), "divider", folder, ["divider.txt"])
    data = ngspice.table(Path(folder) / "divider.txt", len(waves))
    return data[0], dict(zip(waves, data[1:]))


def breakpoints(start, stop, step):
    """A source that only makes the simulator take a time point every step from start to stop."""
    count = int(round((stop - start) / step))
    points = " ".join(f"{start + index * step:.6e} {index % 2 * 1e-3:g}" for index in range(count + 1))
    return f"vfine fine 0 pwl(0 0 {points})"


def fitted_slope(times, values, when, points=4):
    """Slope at a crossing from a cubic through the samples nearest it, for a run whose steps are long against
    the edge."""
    after = next((index for index, time in enumerate(times) if time >= when), len(times))
    low = max(0, min(after - points // 2, len(times) - points))
    if len(times) < points:
        raise ngspice.BenchError("too few samples about a crossing to fit its slope")
    span = times[low:low + points]
    scale = span[-1] - span[0]
    fit = numpy.polyfit([(time - when) / scale for time in span], values[low:low + points], points - 1)
    return float(numpy.polyval(numpy.polyder(fit), 0.0)) / scale


def outbuf_transient(corner, folder, settle=OUTBUF_SETTLE):
    stop = settle + 1.5 / LOCK_HZ
    lines = ["* output buffer edges", corner.includes(), "",
             "vsupply vdd 0 {vdd}", *tank_sources(corner),
             *OUTBUF_LINES, breakpoints(settle, stop, FINE_STEP)]
    waves = list(OUTBUF_WAVES)
    lines += [ngspice.TRANSIENT_OPTIONS, *control([f"tran 1p {stop:.6g} 0 {ngspice.MAX_STEP:g}",
                                                  f"wrdata outbuf.txt {' '.join(waves)}"])]
    run("\n".join(lines), "outbuf", folder, ["outbuf.txt"])
    data = ngspice.table(Path(folder) / "outbuf.txt", len(waves))
    return data[0], dict(zip(waves, data[1:]))


def edge_after(times, waves, start, middle, stages):
    """First rising ckdiv edge after start in a run that holds every stage that will be read there."""
    missing = [node for node, _ in stages.values() if node not in waves]
    if "v(ckdiv)" not in waves or missing:
        raise ngspice.BenchError(f"a stage run holds no {', '.join(missing or ['v(ckdiv)'])}")
    return crossing(times, waves["v(ckdiv)"], middle, start, rising=True)[0]


def differential(waves, node):
    inside = node[2:-1]
    if "," not in inside:
        return waves[node]
    first, second = inside.split(",")
    return [a - b for a, b in zip(waves[f"v({first})"], waves[f"v({second})"])]


def pair_noise(corner, folder, common):
    drains = DRAIN_SHARE * corner.vdd
    lines = ["* velspur_bbpd input pair during evaluation", corner.includes(), "",
             "vsupply vdd 0 {vdd}", "vclk clk 0 {vdd}",
             f"vd d 0 {corner.vdd / 2:.4f}", f"vdb db 0 {corner.vdd / 2:.4f}",
             "xbbpd clk d db late lateb vdd 0 velspur_bbpd",
             "* pair gates where the two rising edges meet, drains held and their currents read through unit",
             "* transresistances",
             f"vgate xbbpd.rc 0 dc {common:.4f} ac 1", f"vgateb xbbpd.rd 0 dc {common:.4f}",
             f"vleft xbbpd.left 0 {drains:.4f}", f"vright xbbpd.right 0 {drains:.4f}",
             "hleft probe_left 0 vleft 1", "hright probe_right 0 vright 1"]
    body = noise_point("det_pair", "v(probe_left,probe_right)", "vgate")
    run("\n".join(lines + control(body)), "pair_noise", folder, ["det_pair.raw"])
    return read_raw(Path(folder) / "det_pair.raw")


def divider_detector_outbuf(corner, folder, integration, clock_slews, stage_runs=None):
    """Divider, detector and output buffer noise. stage_runs, when given, is a divider run and a detector run,
    each (times, waves, start) with v(ckdiv) and its stages by their node names here, read at the first ckdiv
    edge after start. They take the place of this bench's own divider transient, and the output buffer then
    runs alone."""
    middle = corner.vdd / 2
    stages = divider_noise(corner, folder)
    stages.update(detector_noise(corner, folder))
    outbuf_stages, missed = outbuf_noise(corner, folder)
    stages.update(outbuf_stages)
    if stage_runs is None:
        times, waves = divider_transient(corner, folder)
        edge, _ = crossing(times, waves["v(ckdiv)"], middle, RELEASE + 0.3e-9, rising=True)
        divider_run = detector_run = (times, waves, edge)
        out_edge, _ = crossing(times, waves["v(ck_out)"], middle, edge, rising=True)
        outbuf_run = (times, waves, out_edge)
    else:
        divider_run, detector_run = [(times, waves, edge_after(times, waves, start, middle, nodes))
                                     for (times, waves, start), nodes in zip(stage_runs, (DIVIDER_STAGES,
                                                                                          DETECTOR_STAGES))]
        times, waves = outbuf_transient(corner, folder)
        out_edge, _ = crossing(times, waves["v(ck_out)"], middle, OUTBUF_SETTLE + 0.5 / LOCK_HZ, rising=True)
        outbuf_run = (times, waves, out_edge)

    # The model's divider run steps at 10 ps. There a chord across the crossing read up to 6% off the slope of
    # a 2.5 ps run, and a cubic through the nearest four samples came within 2%.
    parts = []
    times, waves, edge = divider_run
    for tag, (node, paths) in DIVIDER_STAGES.items():
        when, slope = last_crossing(times, waves[node], middle, edge + 1e-12)
        if stage_runs is not None:
            slope = fitted_slope(times, waves[node], when)
        parts.append(node_part(stages[tag], paths, slope))
    divider = combine(parts)

    parts = []
    times, waves, edge = detector_run
    for tag, (node, paths) in DETECTOR_STAGES.items():
        _, slope = crossing(times, waves[node], middle, edge - 20e-12)
        parts.append(node_part(stages[tag], paths, slope))
    for tag, (_, paths) in CLOCK_STAGES.items():
        parts.append(node_part(stages[tag], paths, clock_slews[tag]))

    # a time difference dt moves the pair's gates apart by the edge's slew times dt
    _, slope = crossing(times, waves["v(xbbpd.rd)"], middle, edge - 20e-12)
    pair = pair_noise(corner, folder, middle)
    frequencies, white, flicker = split(pair, ["xbbpd.xn0", "xbbpd.xn1", "xbbpd.xn2"])
    gain = [(output / source) ** 2 if source > 0 else 0.0
            for output, source in zip(pair["onoise_spectrum"], pair["inoise_spectrum"])]
    if not all(gain):
        raise ngspice.BenchError("the detector pair has no gain at some frequency")
    referred = [value / factor for value, factor in zip(white, gain)]
    referred_flicker = [value / factor for value, factor in zip(flicker, gain)]
    if integration <= 0:
        raise ngspice.BenchError("the detector's integration time is not positive")
    parts.append(delay_part(frequencies, referred, referred_flicker, (jitter(1.0, slope) / integration) ** 2,
                            window(integration)))
    detector = combine(parts)

    parts = []
    times, waves, out_edge = outbuf_run
    for tag, (node, paths) in OUTBUF_STAGES.items():
        level = 0.0 if "," in node else middle
        _, slope = last_crossing(times, differential(waves, node), level, out_edge + 1e-12)
        parts.append(node_part(stages[tag], paths, slope))
    outbuf = combine(parts)
    return divider, detector, outbuf, missed


# DCO impulse sensitivity

def coil_henry():
    found = re.search(r"^l\w*\s+\S+\s+\S+\s+([0-9.]+)n\b", COIL.read_text(), re.M | re.I)
    if not found:
        raise ngspice.BenchError(f"{COIL} gives no winding inductance")
    return float(found[1]) * 1e-9


def dco_instance(corner, name, codes):
    levels = dco.code_bits(*codes)
    pins = [f"{name}_hi" if level else f"{name}_lo" for level in levels]
    return [f"v{name}_vdd {name}_vdd 0 {{vdd}}",
            f"r{name}_hi {name}_hi vdd {dco.DRIVER_OHM}", f"r{name}_lo {name}_lo 0 {dco.DRIVER_OHM}",
            f"x{name}_bias {name}_ib {name}_ib_dtc {name}_ib_ref {name}_ib_out vdd 0 velspur_bias",
            *dco.dco_lines(name, pins, f"{name}_outp", f"{name}_outn", f"{name}_ib", f"{name}_vdd", "0", corner.vdd),
            f"x{name}_loadp {name}_outp 0 sky130_fd_pr__cap_mim_m3_1 w={dco.LOAD_P_MIM_UM} l={dco.LOAD_P_MIM_UM}",
            f"x{name}_loadn {name}_outn 0 sky130_fd_pr__cap_mim_m3_1 w={dco.LOAD_N_MIM_UM} l={dco.LOAD_N_MIM_UM}"]


def kick_times(kicks=KICKS):
    period = 1 / LOCK_HZ
    return [KICK_START + index * (KICK_SPACING + 1 / kicks) * period for index in range(kicks)]


def isf_transient(corner, folder, codes, kicks=KICKS):
    """The DCO run twice, with and without the kicks. One instance serves both runs, because two instances
    differ by their mismatch and drift apart."""
    peak = KICK_CHARGE / KICK_HALF_WIDTH
    points = ["0 0"]
    for time in kick_times(kicks):
        points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {{{peak:.6g}*kick}}",
                   f"{time + KICK_HALF_WIDTH:.6e} 0"]
    stop = kick_times(kicks)[-1] + (KICK_SPACING + 1) / LOCK_HZ
    run_lines = [f"tran 1p {stop:.6g} 0 {ISF_STEP:g}", "wrdata kicked.txt v(kicked_lp) v(kicked_ln)",
                 "alterparam kick = 0", "reset",
                 f"tran 1p {stop:.6g} 0 {ISF_STEP:g}", "wrdata still.txt v(kicked_lp) v(kicked_ln)"]
    lines = ["* velspur_dco charge kicks, then the same instance unkicked", corner.includes(), "",
             "vsupply vdd 0 {vdd}", ".param kick = 1",
             *dco_instance(corner, "kicked", codes),
             "* a differential charge into the tank at each kick",
             f"ikick kicked_ln kicked_lp pwl({' '.join(points)})",
             ngspice.TRANSIENT_OPTIONS, ".option klu", *control(run_lines)]
    run("\n".join(lines), "isf", folder, ["kicked.txt", "still.txt"])
    kicked_times, kicked_p, kicked_n = ngspice.table(Path(folder) / "kicked.txt", 2)
    times, still_p, still_n = ngspice.table(Path(folder) / "still.txt", 2)
    kicked_p = [ngspice.sample(kicked_times, kicked_p, time) for time in times]
    kicked_n = [ngspice.sample(kicked_times, kicked_n, time) for time in times]
    return times, still_p, still_n, kicked_p, kicked_n


def zero_crossings(times, values):
    return sorted(ngspice.crossings(times, values, 0.0, True) + ngspice.crossings(times, values, 0.0, False))


def isf(times, still, kicked, kicks, charge, spacing):
    """(phase in rad, phase advance per coulomb) of every kick, from the lag of later crossings behind the still run.

    spacing is the time between kicks. Each lag is averaged over the last two periods before the next kick,
    so that the amplitude has settled."""
    ours, theirs = zero_crossings(times, still), zero_crossings(times, kicked)
    if len(ours) < 8 or abs(len(ours) - len(theirs)) > 1:
        raise ngspice.BenchError(f"the kicked and still oscillators give {len(theirs)} and {len(ours)} crossings")
    period = 2 * (ours[-1] - ours[0]) / (len(ours) - 1)
    lags = [(time, other - time) for time, other in zip(ours, theirs)]
    if any(abs(lag) > period / 8 for _, lag in lags):
        raise ngspice.BenchError("a kick moved the oscillator by more than an eighth of a period")
    rising = ngspice.crossings(times, still, 0.0, True)

    def settled(end):
        window_lags = [lag for time, lag in lags if end - 2 * period <= time < end - 0.25 * period]
        if not window_lags:
            raise ngspice.BenchError(f"no settled crossing before {end * 1e9:.3f} ns")
        return sum(window_lags) / len(window_lags)

    found = []
    for kick in kicks:
        before = settled(kick)
        after = settled(kick + spacing)
        last = max((time for time in rising if time <= kick), default=None)
        if last is None:
            raise ngspice.BenchError("a kick comes before the first cycle")
        phase = 2 * math.pi * ((kick - last) / period % 1)
        found.append((phase, -2 * math.pi * (after - before) / period / charge))
    return found, period


def interpolate_periodic(values, phase):
    """Linear interpolation of a function given at equally spaced phases over one period."""
    count = len(values)
    position = (phase % (2 * math.pi)) / (2 * math.pi) * count
    low = int(position) % count
    share = position - int(position)
    return values[low] * (1 - share) + values[(low + 1) % count] * share


def hajimiri(isf_rms_per_coulomb_squared, current_density, offset_hz):
    """L(offset) in dBc/Hz from (Gamma_rms / q_max)^2 in 1/C^2 and a white noise current density in A^2/Hz."""
    omega = 2 * math.pi * offset_hz
    value = isf_rms_per_coulomb_squared * current_density / (2 * omega ** 2)
    if value <= 0:
        raise ngspice.BenchError("the phase noise has no positive density")
    return 10 * math.log10(value)


def upconversion_corner(device_corner, isf_values):
    """1/f^3 corner from the devices' flicker corner and the ISF's mean and rms."""
    mean = sum(isf_values) / len(isf_values)
    square = sum(value ** 2 for value in isf_values) / len(isf_values)
    if square <= 0:
        raise ngspice.BenchError("the ISF is zero")
    return device_corner * mean ** 2 / square


def tank_noise(corner, folder, codes, bias):
    """(white differential current density at the carrier, MOS white and flicker at FLICKER_AT) at each bias point."""
    lines = ["* velspur_dco tank held at points of its cycle", corner.includes(), "",
             "vsupply vdd 0 {vdd}", *dco_instance(corner, "held", codes),
             "* both tank nodes held, the differential noise current read through half transresistances",
             f"vhp held_lp 0 dc {bias[0][0]:.4f} ac 1", f"vhn held_ln 0 dc {bias[0][1]:.4f}",
             "hp probe_p 0 vhp 0.5", "hn probe_n 0 vhn 0.5"]
    body = []
    for index, (plus, minus) in enumerate(bias):
        body += [f"alter vhp dc = {plus:.5f}", f"alter vhn dc = {minus:.5f}",
                 f"noise v(probe_p,probe_n) vhp lin 2 {FLICKER_AT:g} {LOCK_HZ:.6g} 1", "setplot previous",
                 f"write tank{index}.raw"]
    run("\n".join(lines + control(body)), "tank_noise", folder, [f"tank{index}.raw" for index in range(len(bias))])
    found = []
    for index in range(len(bias)):
        spectra = read_raw(Path(folder) / f"tank{index}.raw")
        _, white, _ = split(spectra)
        _, mos_white, mos_flicker = split(spectra, ["m"])
        found.append((white[-1], mos_white[0], mos_flicker[0]))
    return found


def dco_noise(corner, folder, codes=LOCK_CODES, timed=None, kick_count=KICKS):
    timed = timed or (lambda name, function, *arguments: function(*arguments))
    times, still_p, still_n, kicked_p, kicked_n = timed("noise_isf", isf_transient, corner, folder, codes,
                                                        kick_count)
    still = [p - n for p, n in zip(still_p, still_n)]
    kicked = [p - n for p, n in zip(kicked_p, kicked_n)]
    spacing = (KICK_SPACING + 1 / kick_count) / LOCK_HZ
    kicks, period = isf(times, still, kicked, kick_times(kick_count), KICK_CHARGE, spacing)

    # bias points over one settled cycle before the first kick
    rising = [time for time in ngspice.crossings(times, still, 0.0, True) if time < KICK_START - period]
    if not rising:
        raise ngspice.BenchError("the DCO gives no settled cycle before its first kick")
    start = rising[-1]
    bias = []
    for index in range(BIAS_POINTS):
        when_s = start + index / BIAS_POINTS * period
        position = next(position for position, time in enumerate(times) if time >= when_s)
        bias.append((still_p[position], still_n[position]))
    densities = timed("noise_tank", tank_noise, corner, folder, codes, bias)

    # the cyclostationary density weights the ISF at each phase
    carrier = [density[0] for density in densities]
    effective = [gain * math.sqrt(interpolate_periodic(carrier, phase)) for phase, gain in kicks]
    mean_square = sum(value ** 2 for value in effective) / len(effective)
    level = hajimiri(mean_square, 1.0, OFFSET_HZ)
    mos_white = sum(density[1] for density in densities)
    mos_flicker = sum(density[2] for density in densities)
    if mos_white <= 0:
        raise ngspice.BenchError("the DCO's devices show no white noise")
    device_corner = FLICKER_AT * mos_flicker / mos_white

    # Gamma normalised by q_max = C V_max, C from the coil and the measured frequency
    swing = max(abs(value) for time, value in zip(times, still) if time >= KICK_START)
    capacitance = 1 / ((2 * math.pi / period) ** 2 * coil_henry())
    gains = [gain for _, gain in kicks]
    scale = capacitance * swing
    return {
        "dco_l1mhz_dbc": level,
        "dco_flicker_hz": upconversion_corner(device_corner, effective),
        "dco_device_flicker_hz": device_corner,
        "dco_isf_rms": math.sqrt(sum(gain ** 2 for gain in gains) / len(gains)) * scale,
        "dco_isf_mean": sum(gains) / len(gains) * scale,
        "dco_frequency_hz": 1 / period,
    }


def measure(corner, folder, codes=LOCK_CODES, cpu=None, kicks=KICKS, stage_runs=None):
    """Noise figures of every block at one corner, each an estimate from .noise and noiseless transients, with
    the DCO at the given codes and kicked at the given number of phases, and each block's delay-noise spectrum.
    cpu, when given, collects the CPU seconds of each part. stage_runs is as divider_detector_outbuf takes it."""
    folder = Path(folder)
    cpu = {} if cpu is None else cpu

    def timed(name, function, *arguments):
        start = ngspice.cpu_seconds()
        result = function(*arguments)
        cpu[name] = ngspice.cpu_seconds() - start
        return result

    refbuf, dtc, integration, clock_slews, extra = timed("noise_reference", reference_and_dtc, corner, folder)
    divider, detector, outbuf, missed = timed("noise_divider", divider_detector_outbuf, corner, folder,
                                              integration, clock_slews, stage_runs)
    figures, spectra = {}, {}
    for name, block in (("refbuf", refbuf), ("dtc", dtc), ("detector", detector), ("divider", divider),
                        ("outbuf", outbuf)):
        figures[f"{name}_jitter_s"] = block.jitter_s
        figures[f"{name}_flicker_hz"] = block.corner_hz
        figures[f"{name}_sampled_corner_hz"] = block.sampled_corner()
        spectra[name] = block.spectrum()
    figures["detector_integration_s"] = integration
    figures["outbuf_stages_off_crossing"] = len(missed)
    figures.update(extra)
    figures.update(dco_noise(corner, folder, codes, timed, kicks))
    return figures, spectra


def main():
    corner = ngspice.Corner()
    return measure(corner, corner.folder / f"noise_{corner.name}_{corner.temp:g}")[0]


if __name__ == "__main__":
    ngspice.main(main)
