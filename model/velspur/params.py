"""Measured analog behaviour at one corner, and the curves that the loop reads from it."""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy

FINE_BITS = 10
FINE_TOP = (1 << FINE_BITS) - 1
FINE_MIDDLE = 1 << (FINE_BITS - 1)
COARSE_TOP = 15
MEDIUM_TOP = 31
DTC_BITS = 11
DTC_TOP = (1 << DTC_BITS) - 1
RATIOS = (30, 31, 32)


class ParameterError(Exception):
    pass


# a flat example spectrum starts here, the bottom of the noise bench's sweep
FLAT_LOW_HZ = 1e3
FLAT_POINTS_PER_DECADE = 20


@dataclass
class Source:
    """One-sided delay noise of one block in s^2/Hz at rising frequencies, log-log linear between points.

    Below the first point the first segment's slope goes on, so flicker stays flicker; above the last point
    there is none. No points means a silent block."""
    frequencies_hz: list = field(default_factory=list)
    density_s2_hz: list = field(default_factory=list)

    def __post_init__(self):
        self.frequencies_hz = [float(value) for value in self.frequencies_hz]
        self.density_s2_hz = [float(value) for value in self.density_s2_hz]
        self.check()

    @classmethod
    def flat(cls, rms_s, band_hz, corner_hz=0.0, low_hz=FLAT_LOW_HZ):
        """rms_s an edge spread evenly from low_hz to band_hz, with flicker that equals that density at corner_hz."""
        if not (rms_s >= 0 and band_hz > low_hz > 0 and corner_hz >= 0):
            raise ParameterError(f"no flat spectrum of {rms_s!r} s over {low_hz!r} to {band_hz!r} Hz")
        if rms_s == 0:
            return cls()
        count = max(2, math.ceil(FLAT_POINTS_PER_DECADE * math.log10(band_hz / low_hz)) + 1)
        frequencies = numpy.geomspace(low_hz, band_hz, count) if corner_hz else numpy.array([low_hz, band_hz])
        white = rms_s ** 2 / (band_hz - low_hz)
        return cls(list(frequencies), list(white * (1 + corner_hz / frequencies)))

    @property
    def silent(self):
        return not self.frequencies_hz

    @property
    def rms_s(self):
        """Rms an edge over the table's span."""
        return math.sqrt(self.integral(self.frequencies_hz[0], self.frequencies_hz[-1])) if not self.silent else 0.0

    def check(self):
        frequencies = numpy.asarray(self.frequencies_hz, dtype=float)
        density = numpy.asarray(self.density_s2_hz, dtype=float)
        if frequencies.shape != density.shape or frequencies.ndim != 1:
            raise ParameterError("a noise spectrum needs one density at each frequency")
        if self.silent:
            return
        if frequencies.size < 2:
            raise ParameterError("a noise spectrum needs two points or more")
        if not numpy.all(numpy.isfinite(frequencies)) or not numpy.all(numpy.isfinite(density)):
            raise ParameterError("a noise spectrum must be finite")
        if frequencies[0] <= 0 or numpy.any(numpy.diff(frequencies) <= 0):
            raise ParameterError("a noise spectrum's frequencies must be positive and rising")
        if numpy.any(density <= 0):
            raise ParameterError("a noise spectrum's densities must be positive")
        self._log_f = numpy.log(frequencies)
        self._log_s = numpy.log(density)
        self._slopes = numpy.diff(self._log_s) / numpy.diff(self._log_f)

    def density(self, frequencies_hz):
        frequencies = numpy.asarray(frequencies_hz, dtype=float)
        if self.silent:
            return numpy.zeros_like(frequencies)
        logs = numpy.log(numpy.maximum(frequencies, 1e-300))
        inside = numpy.interp(logs, self._log_f, self._log_s)
        below = self._log_s[0] + self._slopes[0] * (logs - self._log_f[0])
        values = numpy.exp(numpy.where(logs < self._log_f[0], below, inside))
        return numpy.where((frequencies > 0) & (logs <= self._log_f[-1]), values, 0.0)

    def integral(self, low_hz, high_hz):
        """Variance between two frequencies, exact on the power-law segments; infinite for flicker down to 0."""
        if self.silent or high_hz <= low_hz:
            return 0.0
        edges = numpy.exp(self._log_f)
        total = 0.0
        pieces = [(-math.inf, 0)] + [(edges[index], index) for index in range(len(edges) - 1)]
        for position, (start, index) in enumerate(pieces):
            end = edges[0] if position == 0 else edges[index + 1]
            low, high = max(low_hz, start if start > -math.inf else 0.0), min(high_hz, end)
            if high <= low:
                continue
            slope = self._slopes[index]
            anchor, level = edges[index], math.exp(self._log_s[index])
            if low == 0:
                if slope <= -1:
                    return math.inf
                total += level * anchor * (high / anchor) ** (slope + 1) / (slope + 1)
            elif abs(slope + 1) < 1e-9:
                total += level * anchor * math.log(high / low)
            else:
                total += level * anchor * ((high / anchor) ** (slope + 1) - (low / anchor) ** (slope + 1)) / (slope + 1)
        return total


@dataclass
class Noise:
    reference: Source = field(default_factory=Source)
    dtc: Source = field(default_factory=Source)
    detector: Source = field(default_factory=Source)
    divider: Source = field(default_factory=Source)
    output: Source = field(default_factory=Source)
    dco_dbc_hz: float = -200.0
    dco_offset_hz: float = 1e6
    dco_corner_hz: float = 0.0


@dataclass
class Dco:
    points: list
    carries: list
    carry_band: list
    slope_hz_per_c: float
    fine_lag_s: float = 0.0


@dataclass
class Dtc:
    codes: list
    delays_s: list
    bit_weights_s: list = None


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    dco: Dco
    dtc: Dtc
    divider_delay_s: dict
    detector_offset_s: float
    # shortest time ckdiv stays high after its rising edge, in DCO periods
    divider_high_periods: float
    noise: Noise = field(default_factory=Noise)
    reference_hz: float = 100e6
    # time from a ckdtc edge to the instant the divider counts its release from, optional
    divider_release_s: float = None

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, name="parameters"):
        try:
            noise = dict(data.get("noise", {}))
            for key in ("reference", "dtc", "detector", "divider", "output"):
                noise[key] = Source(**noise.get(key, {}))
            parameters = cls(corner=str(data["corner"]), temperature_c=float(data["temperature_c"]),
                             dco=Dco(**data["dco"]), dtc=Dtc(**data["dtc"]),
                             divider_delay_s={int(key): float(value) for key, value in data["divider_delay_s"].items()},
                             detector_offset_s=float(data["detector_offset_s"]),
                             divider_high_periods=float(data["divider_high_periods"]), noise=Noise(**noise),
                             reference_hz=float(data.get("reference_hz", 100e6)))
            release = data.get("divider_release_s")
            parameters.divider_release_s = None if release is None else float(release)
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"{name}: missing or garbled field ({error!r})") from None
        parameters.check()
        return parameters

    def check(self):
        try:
            self._check()
        except (TypeError, ValueError) as error:
            raise ParameterError(f"garbled figure ({error})") from None

    def _check(self):
        if sorted(self.divider_delay_s) != list(RATIOS):
            raise ParameterError(f"divider delays must be given for ratios {RATIOS}")
        numbers = [self.temperature_c, self.detector_offset_s, self.divider_high_periods, self.dco.slope_hz_per_c,
                   self.reference_hz, *self.divider_delay_s.values()]
        if not all(math.isfinite(value) for value in numbers):
            raise ParameterError("every figure must be finite")
        release = self.divider_release_s
        if release is not None and not (math.isfinite(float(release)) and release > 0):
            raise ParameterError(f"a divider release of {release} s, which must be finite and positive")
        if not 0 < self.divider_high_periods < min(RATIOS):
            raise ParameterError(f"a divider high time of {self.divider_high_periods} DCO periods, outside 0 to "
                                 f"{min(RATIOS)}")
        Oscillator(self.dco)
        Delay(self.dtc)


class Oscillator:
    """DCO frequency by bank code, on the capacitance law 1/f^2 = 4 pi^2 L C.

    Each measured coarse code gets its own line in 1/f^2 over the medium code, the fine bank adds the bit
    weights that its carry steps give, and coarse codes between measured ones are interpolated."""

    def __init__(self, dco):
        self.slope_hz_per_c = float(dco.slope_hz_per_c)
        self.fine_lag_s = float(dco.fine_lag_s)
        points = numpy.asarray(dco.points, dtype=float)
        if points.ndim != 2 or points.shape[1] != 4 or len(points) < 2:
            raise ParameterError("DCO points must be rows of coarse, medium, fine, Hz, two or more")
        if not numpy.all(numpy.isfinite(points)) or numpy.any(points[:, 3] <= 0):
            raise ParameterError("DCO points must be finite with positive frequencies")
        steps = {(int(low), int(high)): float(step) for low, high, step in dco.carries}
        carries = [((1 << bit) - 1, 1 << bit) for bit in range(FINE_BITS)]
        missing = [carry for carry in carries if carry not in steps]
        if missing:
            raise ParameterError(f"no fine step for carries {missing}")

        # bit weights in Hz: the step at carry 2^b is w_b less the lower bits
        weights = []
        for low, high in carries:
            weights.append(steps[(low, high)] + sum(weights))
        self.fine_weights_hz = numpy.array(weights)
        if numpy.any(self.fine_weights_hz <= 0):
            raise ParameterError("a fine bit lowers the frequency")

        # the fine weights become capacitance at the band where the carries were measured; each carry is a
        # small difference of large weights, so the weights are taken on the law's slope there
        self.fine_bits = numpy.zeros(FINE_BITS)
        self.known_hz = None
        band = [int(value) for value in dco.carry_band]
        for _ in range(3):
            self._fit(points)
            centre = self.frequency(band[0], band[1], FINE_MIDDLE)
            self.fine_bits = -2 * self.fine_weights_hz / centre ** 3

        # frequencies and fine tables are kept as they are found, once the law is fitted
        self.known_hz = {}
        self.tables = {}

    def _fit(self, points):
        coarse = points[:, 0].astype(int)
        medium = points[:, 1]
        level = 1 / points[:, 3] ** 2 - numpy.array([self._fine_term(code) for code in points[:, 2].astype(int)])
        offsets, slopes, measured = [], [], []
        for code in sorted(set(coarse)):
            rows = coarse == code
            if len(set(medium[rows])) >= 2:
                slope, offset = numpy.polyfit(medium[rows], level[rows], 1)
            else:
                slope, offset = math.nan, float(numpy.mean(level[rows]))
            measured.append(code)
            offsets.append(offset)
            slopes.append(slope)
        slopes = numpy.array(slopes)
        if numpy.all(numpy.isnan(slopes)):
            raise ParameterError("no coarse code is measured at two medium codes")
        slopes[numpy.isnan(slopes)] = numpy.nanmean(slopes)
        codes = numpy.arange(COARSE_TOP + 1)
        self.offsets = numpy.interp(codes, measured, offsets)
        self.medium_slopes = numpy.interp(codes, measured, slopes)
        if len(measured) >= 2:
            # extend past the measured codes along the end segments
            for end, inner in ((0, 1), (-1, -2)):
                outside = codes < measured[0] if end == 0 else codes > measured[-1]
                rate = (offsets[end] - offsets[inner]) / (measured[end] - measured[inner])
                self.offsets[outside] = offsets[end] + rate * (codes[outside] - measured[end])

    def _fine_term(self, fine):
        return float(sum(self.fine_bits[bit] for bit in range(FINE_BITS) if (fine >> bit) & 1))

    def __deepcopy__(self, memo):
        # no run changes an oscillator, so a copied loop shares it and the tables it has built
        return self

    def frequency(self, coarse, medium, fine, temperature_shift_c=0.0):
        known = self.known_hz
        key = (coarse, medium, fine)
        hertz = None if known is None else known.get(key)
        if hertz is None:
            level = self.offsets[coarse] + self.medium_slopes[coarse] * medium + self._fine_term(int(fine))
            if not level > 0:
                raise ParameterError(f"no frequency at codes {coarse}, {medium}, {fine}")
            hertz = 1 / math.sqrt(level)
            if known is not None:
                known[key] = hertz
        return hertz + self.slope_hz_per_c * temperature_shift_c

    def fine_table(self, coarse, medium):
        """Frequency at every fine code of one band."""
        key = (coarse, medium)
        if key not in self.tables:
            self.tables[key] = numpy.array([self.frequency(coarse, medium, fine) for fine in range(FINE_TOP + 1)])
        return self.tables[key].copy()

    def fine_gain(self, coarse, medium, span=128):
        return (self.frequency(coarse, medium, FINE_MIDDLE + span)
                - self.frequency(coarse, medium, FINE_MIDDLE - span)) / (2 * span)


class Delay:
    """DTC delay by code: linear between measured codes, with the binary pattern of the bit weights between them."""

    def __init__(self, dtc):
        codes = numpy.asarray(dtc.codes, dtype=float)
        delays = numpy.asarray(dtc.delays_s, dtype=float)
        if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 2:
            raise ParameterError("DTC codes and delays must be equal lists of two or more")
        if not numpy.all(numpy.isfinite(delays)) or not numpy.all(numpy.isfinite(codes)):
            raise ParameterError("DTC codes and delays must be finite")
        order = numpy.argsort(codes)
        codes, delays = codes[order], delays[order]
        if codes[0] != 0 or codes[-1] != DTC_TOP or numpy.any(numpy.diff(codes) <= 0):
            raise ParameterError(f"DTC codes must run from 0 to {DTC_TOP} without repeats")
        every = numpy.arange(DTC_TOP + 1)
        self.delays_s = numpy.interp(every, codes, delays)
        if dtc.bit_weights_s is not None:
            weights = numpy.asarray(dtc.bit_weights_s, dtype=float)
            if weights.shape != (DTC_BITS,) or not numpy.all(numpy.isfinite(weights)):
                raise ParameterError(f"DTC bit weights must be {DTC_BITS} finite numbers")
            binary = sum(((every >> bit) & 1) * weights[bit] for bit in range(DTC_BITS))
            self.delays_s = self.delays_s + binary - numpy.interp(every, codes, binary[codes.astype(int)])

    def __call__(self, code):
        return self.delays_s[code]

    def table(self, period_s, base=0):
        """The 17 preset entries: entry i is the code whose delay exceeds base's by i/16 of a period."""
        targets = self.delays_s[base] + period_s * numpy.arange(17) / 16
        entries = []
        for target in targets:
            above = numpy.nonzero(self.delays_s[base:] >= target)[0]
            if not above.size:
                raise ParameterError(f"the DTC spans less than one period of {period_s * 1e12:.1f} ps")
            code = base + int(above[0])
            below = self.delays_s[code - 1] if code > base else self.delays_s[code]
            share = (target - below) / (self.delays_s[code] - below) if self.delays_s[code] > below else 1.0
            entries.append(round(code - 1 + share) if code > base else code)
        return entries
