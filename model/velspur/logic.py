"""Bit-exact mirror of the logic in rtl/, one class a module.

Each class keeps the registers of its module under the RTL's names and its parameters as class constants
under the RTL's parameter names. rise() computes every register from the values held before the edge and
the inputs given to it, and only then stores them, as the nonblocking assignments do. Combinational outputs
are methods of the module that drives them. The frequency counter's ckdiv domain is given as the number of
ckdiv edges counted by the time of each ckref edge."""

from collections import deque

FRACTION_BITS = 16
FRACTION_ONE = 1 << FRACTION_BITS

RATIO_CODES = {0b00: 30, 0b01: 31, 0b11: 32, 0b10: 30}

# the lead rule's fraction bits beyond the code path's, and its step for a changed decision
LEAD_EXTRA_BITS = 6
LEAD_CHANGE_SHIFT = 6

# register addresses
CONTROL = 0x0
FRACTION = 0x1
INTEGER = 0x2
FAST_STEPS = 0x3
TRACK_STEPS = 0x4
FAST_LENGTH = 0x5
STATUS = 0x6
BANDS = 0x7
FINE = 0x8
PULL_STEPS = 0x9

# status bits
STATUS_LOCK = 0
STATUS_HALT = 1
STATUS_BAND_FAILED = 2
STATUS_GAIN_LIMIT = 3
STATUS_WORD_REFUSED = 4
STATUS_CALIBRATION_FAILED = 5
STATUS_LOCK_FAILED = 6


def signed(value, bits):
    half = 1 << (bits - 1)
    return ((value + half) & ((half << 1) - 1)) - half


def gray(value):
    return value ^ (value >> 1)


def binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


# the counter's gray codes decoded once
BINARY = [binary(code) for code in range(256)]


def word_fields(word):
    """(integer, fraction) of a real word N, its fraction rounded to 16 bits."""
    whole = int(word)
    fraction = round((word - whole) * FRACTION_ONE)
    if fraction == FRACTION_ONE:
        whole, fraction = whole + 1, 0
    return whole, fraction


def steps_field(beta, alpha):
    return ((alpha & 0xFF) << 8) | (beta & 0x3F)


class Regs:
    WORD_INTEGER_RESET = 31
    WORD_FRACTION_RESET = 0x4000
    BETA_PULL_RESET = 63
    ALPHA_PULL_RESET = 255
    BETA_FAST_RESET = 13
    ALPHA_FAST_RESET = 96
    BETA_TRACK_RESET = 4
    ALPHA_TRACK_RESET = 32
    FAST_CYCLES_RESET = 384

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable = 0
        self.fallback = 0
        self.hold_lms = 0
        self.fraction_shadow = self.WORD_FRACTION_RESET
        self.word_integer = self.WORD_INTEGER_RESET
        self.word_fraction = self.WORD_FRACTION_RESET
        self.word_applied = 0
        self.word_refused = 0
        self.beta_pull = self.BETA_PULL_RESET
        self.alpha_pull = self.ALPHA_PULL_RESET
        self.beta_fast = self.BETA_FAST_RESET
        self.alpha_fast = self.ALPHA_FAST_RESET
        self.beta_track = self.BETA_TRACK_RESET
        self.alpha_track = self.ALPHA_TRACK_RESET
        self.fast_cycles = self.FAST_CYCLES_RESET
        self.read_data = 0

    def read(self, address, flags, coarse, medium, fine):
        if address == CONTROL:
            return (self.hold_lms << 2) | (self.fallback << 1) | self.enable
        if address == FRACTION:
            return self.word_fraction
        if address == INTEGER:
            return self.word_integer
        if address == FAST_STEPS:
            return (self.alpha_fast << 8) | self.beta_fast
        if address == TRACK_STEPS:
            return (self.alpha_track << 8) | self.beta_track
        if address == FAST_LENGTH:
            return self.fast_cycles
        if address == STATUS:
            return ((flags >> 4) << 5) | (self.word_refused << 4) | (flags & 0xF)
        if address == BANDS:
            return (medium << 4) | coarse
        if address == FINE:
            return fine
        if address == PULL_STEPS:
            return (self.alpha_pull << 8) | self.beta_pull
        return 0

    def rise(self, write, address, data, flags, coarse, medium, fine):
        if address == CONTROL:
            self.read_data = (self.hold_lms << 2) | (self.fallback << 1) | self.enable
        else:
            self.read_data = self.read(address, flags, coarse, medium, fine)
        self.word_applied = 0
        if not write:
            return
        if address == CONTROL:
            self.enable, self.fallback, self.hold_lms = data & 1, (data >> 1) & 1, (data >> 2) & 1
        elif address == FRACTION:
            self.fraction_shadow = data & 0xFFFF
        elif address == INTEGER:
            integer = data & 0x3F
            shadow = self.fraction_shadow
            if (integer == 30 and shadow >> 15) or integer == 31 or (integer == 32 and shadow == 0):
                self.word_integer = integer
                self.word_fraction = shadow
                self.word_applied = 1
                self.word_refused = 0
            else:
                self.word_refused = 1
        elif address == FAST_STEPS:
            self.alpha_fast, self.beta_fast = (data >> 8) & 0xFF, data & 0x3F
        elif address == TRACK_STEPS:
            self.alpha_track, self.beta_track = (data >> 8) & 0xFF, data & 0x3F
        elif address == FAST_LENGTH:
            self.fast_cycles = data & 0x3FF
        elif address == PULL_STEPS:
            self.alpha_pull, self.beta_pull = (data >> 8) & 0xFF, data & 0x3F


class FreqCount:
    """Synchronised samples of the ckdiv counter; count is the counter's value at the ckref edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.rise_first = 0
        self.rise_second = 0
        self.fall_first = 0
        self.fall_second = 0
        self.fall_held = 0
        self.previous = 0
        self.unchanged = 0
        self.stalled = 0

    def count_rise(self):
        return BINARY[self.rise_second]

    def count_fall(self):
        return BINARY[self.fall_held]

    def rise(self, count):
        second, previous = self.rise_second, self.previous
        self.stalled = int(second == previous and self.unchanged)
        self.unchanged = int(second == previous)
        self.previous = second
        self.fall_held = self.fall_second
        self.rise_second = self.rise_first
        count &= 0xFF
        self.rise_first = count ^ (count >> 1)

    def fall(self, count):
        self.fall_second = self.fall_first
        count &= 0xFF
        self.fall_first = count ^ (count >> 1)


# sequencer states and step modes at module level, where a module reads them without a class lookup
IDLE, SEARCH, START, ACQUIRING, RUNNING, HALTED = range(6)
ACQUIRE, FAST, TRACK, SETTLE = 0, 1, 2, 3


class Sequencer:
    HOLD_CYCLES = 4
    ACQUIRE_CYCLES = 296
    PULL_CYCLES = 240
    PRIME_CYCLES = 5
    STALL_FROM = 8
    LOCK_CYCLES = 768
    RELOCKS = 3

    ACQUIRE, FAST, TRACK, SETTLE = ACQUIRE, FAST, TRACK, SETTLE
    IDLE, SEARCH, START, ACQUIRING, RUNNING, HALTED = IDLE, SEARCH, START, ACQUIRING, RUNNING, HALTED

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = IDLE
        self.cycles = 0
        self.hold_count = 0
        self.settle = 0
        self.restart = 1
        self.search_start = 0
        self.band_failed = 0
        self.gain_limit = 0
        self.calibration_failed = 0
        self.lock_failed = 0
        self.failures = 0
        self.pulling = 0
        self.settling = 0

    def primed(self):
        return (self.settle >> (self.PRIME_CYCLES - 1)) & 1

    def searching(self):
        return int(self.state == SEARCH)

    def loop_on(self):
        return int(bool(self.primed()) and self.state in (ACQUIRING, RUNNING, HALTED))

    def pull_next(self):
        return int(self.state == ACQUIRING and self.cycles < self.PULL_CYCLES)

    def train(self):
        return int(bool(self.primed()) and self.state in (ACQUIRING, RUNNING))

    def step_mode(self, fast):
        if self.pulling:
            return ACQUIRE
        if self.settling:
            return SETTLE
        return FAST if fast else TRACK

    def tracking(self):
        return int(self.state == RUNNING and bool(self.primed()))

    def halt(self):
        return int(self.state == HALTED)

    def retry(self):
        return int(self.failures != 0)

    def outputs(self, fast):
        """searching, loop_on, pull_next, train, step_mode, tracking, halt and retry at once, for the wiring."""
        state = self.state
        primed = (self.settle >> (self.PRIME_CYCLES - 1)) & 1
        running = state == RUNNING
        acquiring = state == ACQUIRING
        halted = state == HALTED
        if self.pulling:
            step_mode = ACQUIRE
        elif self.settling:
            step_mode = SETTLE
        else:
            step_mode = FAST if fast else TRACK
        return (1 if state == SEARCH else 0,
                1 if primed and (acquiring or running or halted) else 0,
                1 if acquiring and self.cycles < self.PULL_CYCLES else 0,
                1 if primed and (acquiring or running) else 0,
                step_mode,
                1 if running and primed else 0,
                1 if halted else 0,
                1 if self.failures != 0 else 0)

    def rise(self, enable, preset_start, word_applied, search_hold, search_done, search_failed, stalled,
             gain_low, gain_high, lost, fine_at_end, locked, aligning=0):
        state, cycles, restart, searched = self.state, self.cycles, self.restart, self.search_start
        stall_armed = not preset_start and stalled and cycles >= self.STALL_FROM
        relock = not preset_start and (lost or (fine_at_end and self.tracking()) or stall_armed)
        leave = not preset_start and (not enable or word_applied)
        timeout = not preset_start and state == RUNNING and not locked and cycles == self.LOCK_CYCLES - 1

        acquiring = state == ACQUIRING
        self.pulling = 1 if acquiring and cycles < self.PULL_CYCLES else 0
        self.settling = 1 if acquiring and cycles >= self.PULL_CYCLES else 0
        self.search_start = 0
        # the loop is primed only once the divider has aligned after its release
        self.settle = 0 if restart or aligning else ((self.settle << 1) | 1) & ((1 << self.PRIME_CYCLES) - 1)
        if restart:
            self.cycles = 0
        elif cycles != 0x3FF:
            self.cycles = cycles + 1

        if locked:
            self.failures = 0

        if state != IDLE and leave:
            self.band_failed = self.gain_limit = self.calibration_failed = self.lock_failed = self.failures = 0
            self.restart = 1
            if enable:
                self.state, self.search_start = SEARCH, 1
            else:
                self.state = IDLE
        elif state == IDLE:
            if preset_start:
                self.state, self.restart = RUNNING, 0
            elif enable:
                self.state, self.search_start = SEARCH, 1
        elif state == SEARCH:
            # band search raises its hold on the edge after search_start, so restart stays up through that edge
            self.restart = 1 if search_hold or searched else 0
            if search_done:
                if search_failed:
                    self.state, self.band_failed, self.restart = HALTED, 1, 0
                else:
                    self.state, self.restart, self.hold_count = START, 1, 0
        elif state == START:
            held = self.hold_count
            self.hold_count = (held + 1) & 0x7
            if held == self.HOLD_CYCLES - 1:
                self.state, self.restart = ACQUIRING, 0
        elif state in (ACQUIRING, RUNNING):
            if relock:
                self.state, self.search_start, self.restart = SEARCH, 1, 1
            elif gain_low or gain_high:
                self.state, self.gain_limit, self.calibration_failed = HALTED, 1, int(bool(gain_high))
            elif timeout:
                if self.failures == self.RELOCKS - 1:
                    self.state, self.lock_failed = HALTED, 1
                else:
                    self.state, self.search_start, self.restart = SEARCH, 1, 1
                    self.failures += 1
            elif state == ACQUIRING and cycles == self.ACQUIRE_CYCLES - 1:
                self.state = RUNNING


class BandSearch:
    COARSE_CYCLES = 16
    MEDIUM_CYCLES = 64
    VERIFY_CYCLES = 32
    HOLD_CYCLES = 4
    # the trial counts from the edge before restart falls
    STALL_FROM = Sequencer.STALL_FROM + 1

    COARSE_MID = 8
    MEDIUM_MID = 16
    # the trial's cycle at the edge after which divider_restart releases the divider
    RELEASE_CYCLE = 2
    IDLE, HOLDING, RUNNING = 0, 1, 2
    COARSE, MEDIUM, VERIFY = 0, 1, 2

    def __init__(self):
        self.reset()

    def reset(self):
        self.phase = self.IDLE
        self.stage = self.COARSE
        self.bit_index = 0
        self.cycles = 0
        self.base = 0
        self.rise_delta = 0
        self.fall_delta = 0
        self.late_seen = 0
        self.stall_seen = 0
        self.extra = 0
        self.hold = 0
        self.coarse = self.COARSE_MID
        self.medium = self.MEDIUM_MID
        self.done = 0
        self.failed = 0

    def trial(self):
        return {self.COARSE: self.COARSE_CYCLES, self.MEDIUM: self.MEDIUM_CYCLES}.get(self.stage, self.VERIFY_CYCLES)

    def fast(self):
        trial = self.trial() + self.extra
        return bool(self.stall_seen or self.rise_delta >= trial or (self.fall_delta >= trial and not self.late_seen))

    def rise(self, active, start, count_rise, count_fall, stalled, late, aligning=0):
        self.done = 0
        if not active:
            self.phase, self.hold = self.IDLE, 0
            return
        if start:
            self.phase, self.stage, self.bit_index, self.cycles, self.hold = self.HOLDING, self.COARSE, 3, 0, 1
            self.coarse, self.medium, self.failed = self.COARSE_MID, self.MEDIUM_MID, 0
            return

        cycles, trial, fast = self.cycles, self.trial(), self.fast()
        if self.phase == self.HOLDING:
            self.cycles = (cycles + 1) & 0xFF
            if cycles == self.HOLD_CYCLES - 1:
                self.phase, self.cycles, self.hold, self.base, self.stall_seen = self.RUNNING, 0, 0, count_rise, 0
                self.extra = 0
        elif self.phase == self.RUNNING:
            # the trial's count stands at the divider's release while the divider aligns, and each edge it
            # stands adds one to the edges the trial expects
            if aligning and cycles == self.RELEASE_CYCLE:
                self.extra = (self.extra + 1) & 0xFF
            else:
                self.cycles = (cycles + 1) & 0xFF
            if stalled and self.STALL_FROM <= cycles <= trial + 3:
                self.stall_seen = 1
            # the next trial's hold starts here and covers the count captures and the decision
            if cycles == trial + 1:
                self.hold = int(self.stage != self.VERIFY)
            if cycles == trial + 2:
                self.late_seen = late
            if cycles == trial + 3:
                self.rise_delta = (count_rise - self.base) & 0xFF
            if cycles == trial + 4:
                self.fall_delta = (count_fall - self.base) & 0xFF
            if cycles == trial + 5:
                self.cycles = 0
                bit = self.bit_index
                if self.stage == self.COARSE:
                    coarse = self.coarse & ~(1 << (bit & 3)) if fast else self.coarse
                    if bit == 0:
                        self.stage, self.bit_index = self.MEDIUM, 4
                    else:
                        self.bit_index = bit - 1
                        coarse |= 1 << (((bit & 3) - 1) & 3)
                    self.coarse, self.phase, self.cycles = coarse, self.HOLDING, 3
                elif self.stage == self.MEDIUM:
                    medium = self.medium & ~(1 << bit) if fast else self.medium
                    if bit != 0:
                        self.bit_index = bit - 1
                        medium |= 1 << (bit - 1)
                        self.phase, self.cycles = self.HOLDING, 3
                    elif self.coarse == 0 and self.medium >> 1 == 0 and fast:
                        self.stage, self.phase, self.cycles = self.VERIFY, self.HOLDING, 3
                    else:
                        self.phase, self.done = self.IDLE, 1
                        self.failed = int(self.coarse == 15 and self.medium == 31 and not fast)
                    self.medium = medium
                else:
                    self.phase, self.done, self.failed = self.IDLE, 1, int(fast)


class LoopFilter:
    LMS_TAIL = 128

    def __init__(self):
        self.reset()

    def reset(self):
        self.cycles = 0
        self.fast = 1
        self.lms_fast = 1
        self.beta = 0
        self.alpha = 0
        self.integral = 0
        self.fine_code = 0

    def fine(self, restart, preset):
        return preset if restart else self.fine_code

    def rise(self, restart, enable, pull_next, late, preset, regs):
        cycles_next = 1 if restart else self.cycles if self.cycles == 0x3FF else self.cycles + 1
        fast_next = cycles_next < regs.fast_cycles
        beta, alpha, integral = self.beta, self.alpha, self.integral
        self.cycles, self.fast = cycles_next, 1 if fast_next else 0
        self.lms_fast = 1 if cycles_next < regs.fast_cycles + self.LMS_TAIL else 0
        if pull_next:
            self.beta, self.alpha = regs.beta_pull, regs.alpha_pull
        elif fast_next:
            self.beta, self.alpha = regs.beta_fast, regs.alpha_fast
        else:
            self.beta, self.alpha = regs.beta_track, regs.alpha_track

        if restart:
            self.integral, self.fine_code = (preset << 8) | 0x80, preset
        elif enable:
            whole, fraction = integral >> 8, integral & 0xFF
            if late:
                raised = fraction + alpha
                if raised >> 8 and whole == 1023:
                    self.integral = (1 << 18) - 1
                else:
                    self.integral = (((whole + (raised >> 8)) & 0x3FF) << 8) | (raised & 0xFF)
                self.fine_code = min(whole + beta, 1023)
            else:
                lowered = fraction - alpha
                borrow = int(lowered < 0)
                if borrow and whole == 0:
                    self.integral = 0
                else:
                    self.integral = (((whole - borrow) & 0x3FF) << 8) | (lowered & 0xFF)
                self.fine_code = 0 if whole < beta else whole - beta


class Modulator:
    CARRY_BITS = 5

    def __init__(self):
        self.reset()

    def reset(self):
        self.accumulator = 0
        self.carry = 0

    def residue(self):
        return self.accumulator

    def ratio(self, word_integer):
        top = (self.carry >> (self.CARRY_BITS - 1)) & 1
        if word_integer <= 30:
            return top
        if word_integer == 31:
            return (top << 1) | 1
        return 0b11

    def rise(self, word_fraction):
        total = self.accumulator + word_fraction
        self.accumulator = total & (FRACTION_ONE - 1)
        self.carry = ((self.carry << 1) | (total >> FRACTION_BITS)) & ((1 << self.CARRY_BITS) - 1)


class Dpd:
    MU_ACQUIRE = 512
    MU_SETTLE = 96
    SHIFT_FAST = 5
    SHIFT_TRACK = 2
    GAIN_LOW = 300
    GAIN_HIGH = 2000
    MARGIN = 4 * MU_ACQUIRE
    STAGES = 5
    TAG_LAG = STAGES

    ENTRIES = 17
    ENTRY_BITS = 18
    ENTRY_FRACTION_BITS = 6
    LOAD_BITS = 12
    CODE_TOP = 2047

    def __init__(self):
        self.extra_bits = LEAD_EXTRA_BITS
        self.top = (1 << (self.ENTRY_BITS + self.extra_bits)) - 1
        self.near_low_bound = 64 * self.GAIN_LOW + self.MARGIN
        self.near_high_bound = 64 * self.GAIN_HIGH - self.MARGIN

        # steps of a whole-table move by settle and grow; entry 0 stays put
        self.whole_steps = [[[sign * (((unit * index) // 16) << self.extra_bits) for index in range(1, self.ENTRIES)]
                             for sign in (-1, 1)] for unit in (self.MU_ACQUIRE, self.MU_SETTLE)]
        # the table has no reset; it holds whatever the first load puts there
        self.value = [0] * self.ENTRIES
        self.reset()

    def reset(self):
        self.stage_1 = (0, 0, 0)
        self.stage_2 = (0, 0, 0)
        self.total_3 = 0
        self.rounded_4 = 0
        self.code = 0
        self.tags = deque([(0, 0, 0, 0, 0)] * (self.TAG_LAG + 2), maxlen=self.TAG_LAG + 2)
        self.gain = 0
        self.near_low = 0
        self.near_high = 0
        self.read = (0, 0, 0, 0, 0, 0, 0, 0, 0, 0)
        self.acquired = 0
        self.written = (0, 0, 0, 0, 0, 0)
        self.whole_w = 0
        self.grow_w = 0
        self.settle_w = 0
        self.gain_low = 0
        self.gain_high = 0
        self.late_before = 0
        self.loading = 1

    @property
    def entry(self):
        """Entries as the code path sees them, with ENTRY_FRACTION_BITS fraction bits."""
        shift = self.extra_bits
        return [value >> shift for value in self.value]

    def load(self, table):
        shift = self.ENTRY_FRACTION_BITS + self.extra_bits
        self.value = [(code & ((1 << self.LOAD_BITS) - 1)) << shift for code in table]

    def quarter(self):
        return self.tags[self.TAG_LAG][3]

    def table_codes(self):
        """Entries in DTC codes, fractional bits included."""
        return [value / (1 << (self.ENTRY_FRACTION_BITS + self.extra_bits)) for value in self.value]

    def table_gain(self):
        return self.table_codes()[16] - self.table_codes()[0]

    def rise(self, load, table, residue, one_segment, train, step_mode, late):
        loading = self.loading
        value = self.value
        shift = self.extra_bits

        # entry select from phase - 1 = ~residue
        offset = ~residue & 0xFFFF
        if one_segment:
            lower_index, upper_index, weight = 0, 16, offset + 1
        else:
            lower_index = offset >> 12
            upper_index = lower_index + 1
            weight = ((offset & 0xFFF) << 4) + 16

        # slope in quarter codes, saturated
        lower_1, upper_1, weight_1 = self.stage_1
        slope = (upper_1 - lower_1 + 8) >> 4
        slope = -8192 if slope < -8192 else 8191 if slope > 8191 else slope

        # product, round, clip
        slope_2, base_2, weight_2 = self.stage_2
        total = ((base_2 << 12) + slope_2 * weight_2 + 131072) & 0xFFFFFFFF
        rounded = ((self.total_3 >> 18) + 0x2000 & 0x3FFF) - 0x2000
        rounded_4 = self.rounded_4
        code = 0 if rounded_4 < 0 else self.CODE_TOP if rounded_4 > self.CODE_TOP else rounded_4

        # tags; the lead rule reads the entries one code older than the decision
        tags = self.tags
        lower_tag, upper_tag, weight_tag, _, valid = tags[-1]
        quarter_tag = tags[self.TAG_LAG][3]
        mu_shift = self.SHIFT_FAST if step_mode == FAST else self.SHIFT_TRACK
        mu = 1 << mu_shift
        step_upper_next = (weight_tag >> (16 - mu_shift)) & 0x3FF
        acquiring = step_mode == ACQUIRE or step_mode == SETTLE

        # lms update from the read stage, with the write in flight forwarded
        (lower_read, upper_read, lower_index_r, upper_index_r, step_lower, step_upper, learn_r, acquire_r,
         settle_r, half_r) = self.read
        lower_written, upper_written, lower_index_w, upper_index_w, write_lower_w, write_upper_w = self.written
        lower_operand, upper_operand = lower_read, upper_read
        lower_forward, upper_forward = value[lower_tag], value[upper_tag]
        if write_upper_w:
            if upper_index_w == lower_index_r:
                lower_operand = upper_written
            if upper_index_w == upper_index_r:
                upper_operand = upper_written
            if upper_index_w == lower_tag:
                lower_forward = upper_written
            if upper_index_w == upper_tag:
                upper_forward = upper_written
        if write_lower_w:
            if lower_index_w == lower_index_r:
                lower_operand = lower_written
            if lower_index_w == upper_index_r:
                upper_operand = lower_written
            if lower_index_w == lower_tag:
                lower_forward = lower_written
            if lower_index_w == upper_tag:
                upper_forward = lower_written

        up = not late
        if late != self.late_before:
            step_lower <<= LEAD_CHANGE_SHIFT
            step_upper <<= LEAD_CHANGE_SHIFT
        top = self.top
        if up:
            lower_next = lower_operand + step_lower
            upper_next = upper_operand + step_upper
            lower_next = top if lower_next > top else lower_next
            upper_next = top if upper_next > top else upper_next
        else:
            lower_next = lower_operand - step_lower
            upper_next = upper_operand - step_upper
            lower_next = 0 if lower_next < 0 else lower_next
            upper_next = 0 if upper_next < 0 else upper_next

        near_low, near_high = self.near_low, self.near_high
        pair = learn_r and not acquire_r and self.acquired == 0
        block_first = lower_index_r == 0 and (near_low if up else near_high)
        block_last = upper_index_r == 16 and (near_high if up else near_low)
        whole = learn_r and acquire_r
        grow = late == half_r
        block_whole = near_high if grow else near_low
        write_lower = 1 if pair and not block_first and not loading else 0
        write_upper = 1 if pair and not block_last and not loading else 0

        # gain flags
        if loading:
            self.gain_low = self.gain_high = 0
        else:
            if pair and near_low and ((lower_index_r == 0 and up) or (upper_index_r == 16 and not up)):
                self.gain_low = 1
            if whole and settle_r and not grow and near_low:
                self.gain_low = 1
            if pair and near_high and ((lower_index_r == 0 and not up) or (upper_index_r == 16 and up)):
                self.gain_high = 1
            if whole and settle_r and grow and near_high:
                self.gain_high = 1

        # registers
        self.read = (lower_forward, upper_forward, lower_tag, upper_tag, (mu - step_upper_next) & 0x3FF,
                     step_upper_next, 1 if train and valid and not loading else 0, 1 if acquiring else 0,
                     1 if step_mode == SETTLE else 0, quarter_tag >> 1)
        self.acquired = ((self.acquired << 1) | acquiring) & 0xF
        self.written = (lower_next, upper_next, lower_index_r, upper_index_r, write_lower, write_upper)
        whole_w, grow_w, settle_w = self.whole_w, self.grow_w, self.settle_w
        self.whole_w = 1 if whole and not block_whole and not loading else 0
        self.grow_w = 1 if grow else 0
        self.settle_w = settle_r
        gain = self.gain
        self.near_low = 1 if gain < self.near_low_bound else 0
        self.near_high = 1 if gain > self.near_high_bound else 0
        self.gain = ((value[16] >> shift) - (value[0] >> shift) + 0x40000 & 0x7FFFF) - 0x40000
        self.late_before = late
        self.loading = 1 if load else 0
        self.code = code
        self.rounded_4 = rounded
        self.total_3 = total
        self.stage_2 = (slope, lower_1, weight_1)
        self.stage_1 = (value[lower_index] >> shift, value[upper_index] >> shift, weight)
        tags.appendleft((lower_index, upper_index, weight, offset >> 14, 1))

        # table, last, as the entries above are read before the write
        if loading:
            self.load(table)
        elif whole_w:
            moved = [entry + step for entry, step in zip(value[1:], self.whole_steps[settle_w][grow_w])]
            if min(moved) < 0 or max(moved) > top:
                moved = [min(max(entry, 0), top) for entry in moved]
            self.value = [value[0]] + moved
        else:
            if write_upper_w:
                value[upper_index_w] = upper_written
            if write_lower_w:
                value[lower_index_w] = lower_written


class LockDetect:
    WINDOW = 64
    WINDOWS = 2
    SUM_BOUND = 32
    QUARTER_BOUND = 14
    FINE_LOW = 8
    FINE_HIGH = 1015

    def __init__(self):
        self.reset()

    def reset(self):
        self.enabled = 0
        self.decision = 0
        self.quarter_held = 0
        self.fine_held_code = 0
        self.count_held = 0
        self.clear()
        self.count_base = 0

    def clear(self):
        self.position = 0
        self.sum = 0
        self.quarter_sum = [0, 0, 0, 0]
        self.fine_inside = 1
        self.evaluate = 0
        self.passed = 0
        self.lock = 0
        self.lost = 0

    def fine_at_end(self):
        return int(self.fine_held_code < self.FINE_LOW or self.fine_held_code > self.FINE_HIGH)

    def rise(self, enable, late, quarter, fine, count):
        enabled, decision, quarter_held, count_held = self.enabled, self.decision, self.quarter_held, self.count_held
        fine_held = self.fine_held_code
        fine_at_end = fine_held < self.FINE_LOW or fine_held > self.FINE_HIGH
        self.count_held, self.enabled, self.decision = count, enable, late
        self.quarter_held, self.fine_held_code = quarter, fine

        if not enabled:
            self.clear()
            self.count_base = count
            return

        evaluate, step = self.evaluate, 1 if decision else -1
        sums = self.quarter_sum
        passing = evaluate and (abs(self.sum) <= self.SUM_BOUND and self.fine_inside
                                and ((count_held - self.count_base) & 0xFF) == self.WINDOW
                                and all(abs(value) <= self.QUARTER_BOUND for value in sums))
        self.lost = 0
        self.evaluate = 1 if self.position == self.WINDOW - 1 else 0
        self.position = (self.position + 1) & 0x3F
        self.sum = ((0 if evaluate else self.sum) + step + 0x80 & 0xFF) - 0x80
        if evaluate:
            sums = self.quarter_sum = [0, 0, 0, 0]
        sums[quarter_held] = (sums[quarter_held] + step + 0x80 & 0xFF) - 0x80
        self.fine_inside = 1 if (self.fine_inside or evaluate) and not fine_at_end else 0

        lock = self.lock
        if evaluate:
            self.count_base = count_held
            if passing:
                passed = self.passed
                self.passed = passed if passed == self.WINDOWS else passed + 1
                self.lock = int(bool(lock or passed == self.WINDOWS - 1))
            else:
                self.passed, self.lock, self.lost = 0, 0, lock
        if lock and fine_at_end:
            self.lock, self.lost, self.passed = 0, 1, 0


class Logic:
    """velspur_logic: reset synchroniser, decision capture, module wiring, falling-edge output registers and the
    divider's restart flop on ckdtc, which the caller clocks through ckdtc().

    Inputs that the RTL takes as ports are attributes (preset_start and the presets) or arguments of rise()
    and fall(). ckdiv is given as the total number of its rising edges by the time of each ckref edge."""

    TABLE_BASE = 32
    GAIN_RESET = 780
    RELEASE_TRIM = 5
    ALIGN_TRIMS = 7
    FINE_START = 576
    # the acquisition starts a medium step above the trials' code, in the middle of the codes it can lock at
    FINE_ACQUIRE = 656

    def __init__(self, preset_start=0, preset_coarse=0, preset_medium=0, preset_fine=0,
                 preset_table=None):
        self.preset_start = preset_start
        self.preset_coarse = preset_coarse
        self.preset_medium = preset_medium
        self.preset_fine = preset_fine
        self.preset_table = list(preset_table) if preset_table is not None else [0] * Dpd.ENTRIES
        if len(self.preset_table) != Dpd.ENTRIES:
            raise ValueError(f"the table holds {Dpd.ENTRIES} entries, got {len(self.preset_table)}")
        self.regs = Regs()
        self.freqcount = FreqCount()
        self.sequencer = Sequencer()
        self.bandsearch = BandSearch()
        self.filter = LoopFilter()
        self.modulator = Modulator()
        self.dpd = Dpd()
        self.lockdetect = LockDetect()
        self.reset_entries = self.reset_table()
        self.assert_reset()

    @classmethod
    def reset_table(cls):
        return [cls.TABLE_BASE + (cls.GAIN_RESET * index + 8) // 16 for index in range(Dpd.ENTRIES)]

    def assert_reset(self):
        """rst_n low: every flop with an asynchronous reset clears."""
        self.rst_n = 0
        self.reset_sync = 0
        for module in (self.regs, self.freqcount, self.sequencer, self.bandsearch, self.filter, self.modulator,
                       self.dpd, self.lockdetect):
            module.reset()
        self.late_fall = 0
        self.late_rise = 0
        self.dtc_code = 0
        self.ratio = 0b01
        self.trim_left = 0
        self.aligning = 0
        self.align_wait = 0
        self.align_trims = 0
        self.restart_fall = 1
        self.divider_restart = 1
        self.ckdiv_base = None

    def release_reset(self):
        self.rst_n = 1

    @property
    def reset_n(self):
        return (self.reset_sync >> 1) & 1

    @property
    def restart(self):
        return self.sequencer.restart

    @property
    def coarse(self):
        return self.preset_coarse if self.preset_start else self.bandsearch.coarse

    @property
    def medium(self):
        return self.preset_medium if self.preset_start else self.bandsearch.medium

    @property
    def fine_preset(self):
        return self.preset_code(self.sequencer.state)

    def preset_code(self, state):
        """The fine code that restart holds: the trials' code in band search, the acquisition's after it."""
        if self.preset_start:
            return self.preset_fine
        return self.FINE_ACQUIRE if state == START else self.FINE_START

    @property
    def fine(self):
        return self.filter.fine(self.sequencer.restart, self.fine_preset)

    def dco_codes(self):
        """(coarse, medium, fine), the three bank ports read at once."""
        if self.preset_start:
            return self.preset_coarse, self.preset_medium, self.filter.fine(self.sequencer.restart, self.preset_fine)
        bandsearch = self.bandsearch
        return bandsearch.coarse, bandsearch.medium, self.filter.fine(self.sequencer.restart, self.fine_preset)

    @property
    def halt(self):
        return self.sequencer.halt()

    @property
    def lock(self):
        return self.lock_output()

    def lock_output(self):
        return 1 if self.lockdetect.lock and self.sequencer.state != HALTED else 0

    @property
    def status(self):
        sequencer = self.sequencer
        return ((sequencer.lock_failed << 6) | (sequencer.calibration_failed << 5) | (self.regs.word_refused << 4) | (sequencer.gain_limit << 3)
                | (sequencer.band_failed << 2) | (self.halt << 1) | self.lock)

    @property
    def reg_read_data(self):
        return self.regs.read_data

    @property
    def fast(self):
        return self.filter.fast

    @property
    def ratio_value(self):
        return RATIO_CODES[self.ratio]

    def rise(self, ckdiv_edges=0, write=0, address=0, data=0):
        reset_n = (self.reset_sync >> 1) & 1
        if not reset_n:
            self.ckdiv_base = ckdiv_edges
        count = (ckdiv_edges - self.ckdiv_base) & 0xFF
        preset_start = self.preset_start
        table = self.preset_table if preset_start else self.reset_entries
        if not reset_n:
            # restart is high in reset, so the table loads on every edge
            self.dpd.load(table)
            self.reset_sync = ((self.reset_sync << 1) | self.rst_n) & 0x3
            return

        regs, freqcount, sequencer, bandsearch, filter_, modulator, dpd, lockdetect = (
            self.regs, self.freqcount, self.sequencer, self.bandsearch, self.filter, self.modulator, self.dpd,
            self.lockdetect)
        restart = sequencer.restart
        searching, loop_on, pull_next, train, step_mode, tracking, halt, retry = sequencer.outputs(filter_.lms_fast)
        load = 1 if restart and not retry else 0
        fine_preset = self.preset_code(sequencer.state)
        fine = fine_preset if restart else filter_.fine_code
        if preset_start:
            coarse, medium = self.preset_coarse, self.preset_medium
        else:
            coarse, medium = bandsearch.coarse, bandsearch.medium
        lock = 1 if lockdetect.lock and not halt else 0
        flags = ((sequencer.lock_failed << 5) | (sequencer.calibration_failed << 4) | (sequencer.gain_limit << 3)
                 | (sequencer.band_failed << 2) | (halt << 1) | lock)
        train = train and not regs.hold_lms and regs.word_fraction != 0
        count_rise, count_fall = BINARY[freqcount.rise_second], BINARY[freqcount.fall_held]
        stalled = freqcount.stalled
        quarter = dpd.tags[Dpd.TAG_LAG][3]
        residue = modulator.accumulator
        late_fall = self.late_fall
        fine_held = lockdetect.fine_held_code

        # outputs of a module are taken before it rises; the later modules read theirs in the calls
        enable, word_applied, word_fraction, fallback = regs.enable, regs.word_applied, regs.word_fraction, regs.fallback
        search_start = sequencer.search_start

        # the filter reads its gears from the registers before this edge's write
        filter_.rise(restart, loop_on, pull_next, late_fall, fine_preset, regs)
        regs.rise(write, address, data, flags, coarse, medium, fine)
        freqcount.rise(count)
        sequencer.rise(enable, preset_start, word_applied, bandsearch.hold, bandsearch.done, bandsearch.failed,
                       stalled, dpd.gain_low, dpd.gain_high, lockdetect.lost,
                       1 if fine_held < LockDetect.FINE_LOW or fine_held > LockDetect.FINE_HIGH else 0,
                       lockdetect.lock, self.aligning)
        # an idle search that is off keeps its state, so its edge is left out
        if searching or bandsearch.phase or bandsearch.hold or bandsearch.done:
            bandsearch.rise(searching, search_start, count_rise, count_fall, stalled, late_fall, self.aligning)
        modulator.rise(word_fraction)
        dpd.rise(load, table, residue, fallback, train, step_mode, self.late_rise)
        lockdetect.rise(tracking, late_fall, quarter, fine, count_rise)
        self.late_rise = late_fall
        self.reset_sync = ((self.reset_sync << 1) | self.rst_n) & 0x3

    def ckdtc(self):
        """A ckdtc edge: the divider's restart takes restart as the last falling edge registered it."""
        if not (self.reset_sync >> 1) & 1:
            self.divider_restart = 1
        else:
            self.divider_restart = self.restart_fall

    def release_ratio(self, ratio, late_before):
        """The ratio for the divider's next cycle after the release registers at a falling edge.

        RELEASE_TRIM cycles of 31 or 32 after restart falls are one DCO period short, for the divider's release
        latency. Then, except in a coarse trial, a cycle is shortened every third edge while the detector reads
        the divider late, until it reads early: a trim reaches the decision two falling edges later, and the
        decision is taken from late_fall as the last falling edge left it."""
        sequencer = self.sequencer
        if sequencer.restart or self.preset_start:
            coarse = sequencer.state == SEARCH and self.bandsearch.stage == BandSearch.COARSE
            self.trim_left = 0 if self.preset_start else self.RELEASE_TRIM
            self.aligning = 0 if self.preset_start or coarse else 1
            self.align_wait = self.align_trims = 0
            return ratio
        trim = False
        if self.trim_left:
            if ratio & 1:
                trim = True
                self.trim_left -= 1
                self.align_wait = 2
        elif self.aligning:
            if self.align_wait:
                self.align_wait -= 1
            elif not late_before or self.align_trims == self.ALIGN_TRIMS:
                self.aligning = 0
            elif ratio & 1:
                trim = True
                self.align_trims += 1
                self.align_wait = 2
        if not trim:
            return ratio
        return 0b00 if ratio == 0b01 else 0b01

    def fall(self, late, ckdiv_edges=0):
        if not (self.reset_sync >> 1) & 1:
            self.ckdiv_base = ckdiv_edges
            return
        count = (ckdiv_edges - self.ckdiv_base) & 0xFF
        late_before = self.late_fall
        self.late_fall = 1 if late else 0
        self.dtc_code = self.dpd.code
        integer = self.regs.word_integer
        top = (self.modulator.carry >> (Modulator.CARRY_BITS - 1)) & 1
        ratio = top if integer <= 30 else (top << 1) | 1 if integer == 31 else 0b11

        ratio = self.release_ratio(ratio, late_before)
        self.ratio = ratio
        self.restart_fall = self.sequencer.restart
        freqcount = self.freqcount
        freqcount.fall_second = freqcount.fall_first
        count &= 0xFF
        freqcount.fall_first = count ^ (count >> 1)
