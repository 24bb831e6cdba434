"""Bit-exact mirror of the logic in rtl/, one class a module.

Each class keeps the registers of its module. rise() evaluates every right-hand side from the values held
before the edge and then updates them all, as the nonblocking assignments do. Inputs that are registers of
another module are passed in with their values from before the edge."""

from dataclasses import dataclass, field

FRACTION_BITS = 16
FRACTION_ONE = 1 << FRACTION_BITS

# modulator: the carry waits three edges after the accumulator, in a register of four
CARRY_STAGES = 4

# pre-distortion: entry select, slope, multiply, round and clip
CODE_STAGES = 4
INDEX_DELAYS = 3
ENTRIES = 17
ENTRY_BITS = 18
ENTRY_FRACTION_BITS = 6
PRESET_BITS = 12
CODE_TOP = 2047
MU_FAST = 5
MU_TRACK = 2
GAIN_RANGE = (450, 1800)
WIDE_GAIN_RANGE = (300, 2000)
GAIN_MARGIN = 3 << MU_FAST

# training rules of the table; the lead rule adds a delay stage, fraction bits and a step for a changed decision
SIGN_RULE = "sign"
LEAD_RULE = "lead"
LEAD_EXTRA_BITS = 6
LEAD_CHANGE_SHIFT = 6

# loop filter
FINE_TOP = 1023
INTEGRAL_BITS = 18
INTEGRAL_FRACTION_BITS = 8
CYCLES_TOP = 255

# top level: two synchroniser flops, then decisions count from the fourth edge after restart falls
RESET_SYNC_STAGES = 2
SETTLE_STAGES = 4

RATIO_CODES = {0b00: 30, 0b01: 31, 0b11: 32, 0b10: 30}


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class Modulator:
    def __init__(self):
        self.reset()

    def reset(self):
        self.accumulator = 0
        self.carry = 0

    def residue(self):
        return self.accumulator

    def ratio(self, word_integer):
        top = (self.carry >> (CARRY_STAGES - 1)) & 1
        if word_integer <= 30:
            return top
        if word_integer == 31:
            return (top << 1) | 1
        return 0b11

    def rise(self, word_fraction):
        total = self.accumulator + word_fraction
        self.accumulator = total & (FRACTION_ONE - 1)
        self.carry = ((self.carry << 1) | (total >> FRACTION_BITS)) & ((1 << CARRY_STAGES) - 1)


class Dpd:
    def __init__(self, preset_table, mu_fast=MU_FAST, mu_track=MU_TRACK, rule=SIGN_RULE, gain_range=GAIN_RANGE):
        if rule not in (SIGN_RULE, LEAD_RULE):
            raise ValueError(f"unknown training rule {rule!r}")
        self.rule = rule
        self.extra_bits = LEAD_EXTRA_BITS if rule == LEAD_RULE else 0
        self.delays = INDEX_DELAYS + (1 if rule == LEAD_RULE else 0)
        self.mu_fast = mu_fast
        self.mu_track = mu_track
        self.margin = 3 << mu_fast
        self.gain_low, self.gain_high = (codes << ENTRY_FRACTION_BITS for codes in gain_range)
        if len(preset_table) != ENTRIES:
            raise ValueError(f"the table holds {ENTRIES} entries, got {len(preset_table)}")
        self.preset(preset_table)
        self.reset()

    @property
    def entry(self):
        """Entries as the code path sees them, with ENTRY_FRACTION_BITS fraction bits."""
        return [value >> self.extra_bits for value in self.value]

    def reset(self):
        self.stage_s = (0, 0, 0, 0, 0, 0)
        self.stage_a = (0, 0, 0, 0, 0, 0)
        self.base_b = 0
        self.product_b = 0
        self.code = 0
        self.index_delay = [(0, 0, 0)] * self.delays
        self.valid_delay = [0] * self.delays
        self.late_before = 0
        self.lower_read = 0
        self.upper_read = 0
        self.lower_index_r = 0
        self.upper_index_r = 0
        self.step_lower = 0
        self.step_upper = 0
        self.valid_r = 0
        self.gain = 0
        self.near_low = 0
        self.near_high = 0
        self.gain_limit = 0

    def preset(self, preset_table):
        shift = ENTRY_FRACTION_BITS + self.extra_bits
        self.value = [(value & ((1 << PRESET_BITS) - 1)) << shift for value in preset_table]

    def rise(self, residue, fallback, train, fast, late, restart, preset_table):
        value = self.value
        entry = self.entry
        top = (1 << (ENTRY_BITS + self.extra_bits)) - 1

        # entry select from phase - 1 = ~residue
        offset = ~residue & (FRACTION_ONE - 1)
        if fallback:
            lower_index, upper_index, weight = 0, 16, offset + 1
        else:
            lower_index = offset >> 12
            upper_index = lower_index + 1
            weight = ((offset & 0xFFF) << 4) + 16

        # slope in quarter codes, saturated
        lower_s, upper_s, weight_s, lower_index_s, upper_index_s, valid_s = self.stage_s
        slope = (upper_s - lower_s + 8) >> 4
        slope = max(-8192, min(8191, slope))

        # round and clip
        rounded = signed(((self.base_b << 12) + self.product_b + 131072) >> 18, 14)
        code = 0 if rounded < 0 else CODE_TOP if rounded > CODE_TOP else rounded

        # lms write, from the read stage
        step_lower, step_upper = self.step_lower, self.step_upper
        if self.rule == LEAD_RULE:
            # the read stage holds edge m, late is the decision on edge m + 1
            up = not late
            if late != self.late_before:
                step_lower <<= LEAD_CHANGE_SHIFT
                step_upper <<= LEAD_CHANGE_SHIFT
        else:
            up = late
        if up:
            lower_next = min(self.lower_read + step_lower, top)
            upper_next = min(self.upper_read + step_upper, top)
        else:
            lower_next = max(self.lower_read - step_lower, 0)
            upper_next = max(self.upper_read - step_upper, 0)
        learn = train and self.valid_r
        block_first = self.lower_index_r == 0 and (self.near_low if up else self.near_high)
        block_last = self.upper_index_r == 16 and (self.near_high if up else self.near_low)
        write_lower = learn and not block_first
        write_upper = learn and not block_last

        def forward(index):
            if write_lower and index == self.lower_index_r:
                return lower_next
            if write_upper and index == self.upper_index_r:
                return upper_next
            return value[index]

        # lms read
        lower_index_d, upper_index_d, weight_d = self.index_delay[-1]
        mu = self.mu_fast if fast else self.mu_track
        step_upper = (weight_d >> (16 - mu)) & 0xFF
        read = (forward(lower_index_d), forward(upper_index_d), lower_index_d, upper_index_d, step_upper,
                ((1 << mu) - step_upper) & 0xFF, self.valid_delay[-1],
                signed(entry[16] - entry[0], 19), self.gain < self.gain_low + self.margin,
                self.gain > self.gain_high - self.margin)

        if learn and (block_first or block_last) and not restart:
            self.gain_limit = 1
        if restart:
            self.gain_limit = 0

        # table
        if restart:
            self.preset(preset_table)
        else:
            updated = list(value)
            for index in range(ENTRIES):
                if write_lower and index == self.lower_index_r:
                    updated[index] = lower_next
                elif write_upper and index == self.upper_index_r:
                    updated[index] = upper_next
            self.value = updated

        # pipeline registers
        base_a, slope_a, weight_a, lower_index_a, upper_index_a, valid_a = self.stage_a
        self.index_delay = [(lower_index_a, upper_index_a, weight_a)] + self.index_delay[:-1]
        self.valid_delay = [valid_a] + self.valid_delay[:-1]
        (self.lower_read, self.upper_read, self.lower_index_r, self.upper_index_r, self.step_upper,
         self.step_lower, self.valid_r, self.gain, self.near_low, self.near_high) = read
        self.code = code
        self.late_before = late
        self.base_b, self.product_b = base_a, slope_a * weight_a
        self.stage_a = (lower_s, slope, weight_s, lower_index_s, upper_index_s, valid_s)
        self.stage_s = (entry[lower_index], entry[upper_index], weight, lower_index, upper_index, 1)

    def table_codes(self):
        """Entries in DTC codes, fractional bits included."""
        return [value / (1 << (ENTRY_FRACTION_BITS + self.extra_bits)) for value in self.value]


@dataclass
class Gears:
    fast_cycles: int = 40
    beta_fast: int = 24
    beta_track: int = 1
    alpha_fast: int = 64
    alpha_track: int = 2


class LoopFilter:
    def __init__(self, gears):
        self.gears = gears
        self.reset()

    def reset(self):
        self.cycles = 0
        self.fast = 1
        self.integral = 0
        self.fine_code = 0

    def fine(self, restart, preset):
        return preset if restart else self.fine_code

    def rise(self, restart, enable, late, preset):
        gears = self.gears
        beta = gears.beta_fast if self.fast else gears.beta_track
        alpha = gears.alpha_fast if self.fast else gears.alpha_track
        whole = self.integral >> INTEGRAL_FRACTION_BITS
        fraction = self.integral & 0xFF

        if restart:
            self.integral = (preset << INTEGRAL_FRACTION_BITS) | 0x80
            self.fine_code = preset
        elif enable:
            if late:
                raised = fraction + alpha
                if raised >> 8 and whole == FINE_TOP:
                    self.integral = (1 << INTEGRAL_BITS) - 1
                else:
                    self.integral = ((whole + (raised >> 8)) << 8) | (raised & 0xFF)
                self.fine_code = min(whole + beta, FINE_TOP)
            else:
                lowered = fraction - alpha
                borrow = 1 if lowered < 0 else 0
                if borrow and whole == 0:
                    self.integral = 0
                else:
                    self.integral = ((whole - borrow) << 8) | (lowered & 0xFF)
                self.fine_code = max(whole - beta, 0)

        cycles_next = self.cycles if self.cycles == CYCLES_TOP else self.cycles + 1
        self.cycles = cycles_next
        self.fast = 1 if cycles_next < gears.fast_cycles else 0


@dataclass
class Settings:
    word_integer: int = 31
    word_fraction: int = 16384
    fallback: bool = False
    hold_lms: bool = False
    preset_fine: int = 512
    preset_table: list = field(default_factory=lambda: [0] * ENTRIES)
    gears: Gears = field(default_factory=Gears)
    rule: str = SIGN_RULE
    gain_range: tuple = GAIN_RANGE

    @classmethod
    def for_word(cls, word, **values):
        """Settings for a real word N, its fraction rounded to 16 bits."""
        whole = int(word)
        fraction = round((word - whole) * FRACTION_ONE)
        if fraction == FRACTION_ONE:
            whole, fraction = whole + 1, 0
        return cls(word_integer=whole, word_fraction=fraction, **values)


class Logic:
    """velspur_logic: reset synchroniser, restart, decision capture, falling-edge output registers."""

    def __init__(self, settings):
        self.settings = settings
        self.modulator = Modulator()
        self.dpd = Dpd(settings.preset_table, rule=settings.rule, gain_range=settings.gain_range)
        self.filter = LoopFilter(settings.gears)
        self.assert_reset()

    def assert_reset(self):
        """rst_n low: every flop with an asynchronous reset clears."""
        self.rst_n = 0
        self.reset_sync = 0
        self.apply_reset()
        self.late_fall = 0
        self.dtc_code = 0
        self.ratio = 0b01

    def release_reset(self):
        self.rst_n = 1

    def apply_reset(self):
        self.restart = 1
        self.settle = 0
        self.late_rise = 0
        self.modulator.reset()
        self.dpd.reset()
        self.filter.reset()

    @property
    def reset_n(self):
        return (self.reset_sync >> (RESET_SYNC_STAGES - 1)) & 1

    @property
    def primed(self):
        return (self.settle >> (SETTLE_STAGES - 1)) & 1

    @property
    def fine(self):
        return self.filter.fine(self.restart, self.settings.preset_fine)

    @property
    def fast(self):
        return self.filter.fast

    def rise(self):
        settings = self.settings
        if not self.reset_n:
            # the table loads from the presets on every edge in reset, as restart is high
            self.dpd.preset(settings.preset_table)
            if self.rst_n:
                self.reset_sync = ((self.reset_sync << 1) | 1) & ((1 << RESET_SYNC_STAGES) - 1)
            return

        train = not settings.hold_lms and settings.word_fraction != 0
        restart, late_fall, late_rise, fast = self.restart, self.late_fall, self.late_rise, self.filter.fast
        residue = self.modulator.residue()

        self.dpd.rise(residue, settings.fallback, train, fast, late_rise, restart, settings.preset_table)
        self.filter.rise(restart, self.primed, late_fall, settings.preset_fine)
        self.modulator.rise(settings.word_fraction)
        self.settle = ((self.settle << 1) | (1 - restart)) & ((1 << SETTLE_STAGES) - 1)
        self.restart = 0
        self.late_rise = late_fall
        self.reset_sync = ((self.reset_sync << 1) | self.rst_n) & ((1 << RESET_SYNC_STAGES) - 1)

    def fall(self, late):
        if not self.reset_n:
            return
        self.late_fall = 1 if late else 0
        self.dtc_code = self.dpd.code
        self.ratio = self.modulator.ratio(self.settings.word_integer)

    @property
    def ratio_value(self):
        return RATIO_CODES[self.ratio]
