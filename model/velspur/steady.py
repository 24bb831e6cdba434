"""Loop cycles with the logic mirror's registers and the analog state held in local variables.

The logic is the mirror's own (logic.py), written out for the states in which the sequencer acquires,
runs or halts with the reset released, no register write due, band search at rest and the temperature
fixed. Every sum is taken in the order that Loop.step() and the mirror's modules take it, so that a run
is bit for bit the one that the modules step, and a cycle that leaves these states hands back to them."""

import math

from . import logic
from .logic import ACQUIRE, ACQUIRING, BINARY, FAST, HALTED, LEAD_CHANGE_SHIFT, RUNNING, SEARCH, SETTLE, TRACK

STATES = (ACQUIRING, RUNNING, HALTED)


def ready(model):
    """True where the next cycle may be stepped here."""
    mirror = model.logic
    sequencer, bandsearch, regs = mirror.sequencer, mirror.bandsearch, mirror.regs
    return (sequencer.state in STATES and not sequencer.restart and mirror.reset_sync == 3 and mirror.rst_n
            and not model.pending_writes and model.analog.dco is not None
            and not mirror.restart_fall and not mirror.divider_restart and not mirror.trim_left and not mirror.aligning
            and not model.analog.held
            and not (bandsearch.phase or bandsearch.hold or bandsearch.done)
            and not regs.word_applied and (mirror.preset_start or regs.enable))


def run(model, index, cycles, context):
    """Steps cycles index onwards until cycles or until the sequencer leaves STATES; gives the next index."""
    (period, half_period, lag, delays, detector_offset, drift, reference, dtc, detector, divider, dco,
     records) = context
    errors, lates, fines, codes, ratios, edges, locks = records
    mirror = model.logic
    analog = model.analog
    sequencer = mirror.sequencer
    regs, freqcount, loop_filter, modulator, dpd, lockdetect = (
        mirror.regs, mirror.freqcount, mirror.filter, mirror.modulator, mirror.dpd, mirror.lockdetect)
    ratio_codes = tuple(logic.RATIO_CODES[code] for code in range(4))

    # inputs that hold while no register is written
    preset_start = mirror.preset_start
    ckdiv_base = mirror.ckdiv_base
    table = mirror.preset_table if preset_start else mirror.reset_entries
    fallback = regs.fallback
    word_fraction, word_integer = regs.word_fraction, regs.word_integer
    train_allowed = not regs.hold_lms and word_fraction != 0
    fast_cycles, lms_cycles = regs.fast_cycles, regs.fast_cycles + loop_filter.LMS_TAIL
    beta_pull, alpha_pull = regs.beta_pull, regs.alpha_pull
    beta_fast, alpha_fast = regs.beta_fast, regs.alpha_fast
    beta_track, alpha_track = regs.beta_track, regs.alpha_track
    fine_start = mirror.preset_fine if preset_start else mirror.FINE_START
    if preset_start:
        coarse, medium = mirror.preset_coarse, mirror.preset_medium
    else:
        coarse, medium = mirror.bandsearch.coarse, mirror.bandsearch.medium
    band_table = analog.fine_tables.get((coarse, medium))
    band_table = None if band_table is None else band_table.tolist()
    pull_cycles, prime_bit, stall_from = sequencer.PULL_CYCLES, sequencer.PRIME_CYCLES - 1, sequencer.STALL_FROM
    lock_cycles, acquire_cycles, relocks = sequencer.LOCK_CYCLES, sequencer.ACQUIRE_CYCLES, sequencer.RELOCKS

    # module registers
    sequencer_state, sequencer_cycles, settle, restart = (sequencer.state, sequencer.cycles, sequencer.settle,
                                                          sequencer.restart)
    search_start, gain_limit, calibration_failed = (sequencer.search_start, sequencer.gain_limit,
                                                    sequencer.calibration_failed)
    lock_failed, failures, pulling, settling = (sequencer.lock_failed, sequencer.failures, sequencer.pulling,
                                                sequencer.settling)
    late_fall, late_rise, dtc_code, ratio = mirror.late_fall, mirror.late_rise, mirror.dtc_code, mirror.ratio
    rise_first, rise_second, fall_first, fall_second = (freqcount.rise_first, freqcount.rise_second,
                                                        freqcount.fall_first, freqcount.fall_second)
    fall_held, previous, unchanged, stalled = (freqcount.fall_held, freqcount.previous, freqcount.unchanged,
                                               freqcount.stalled)
    filter_cycles, filter_fast, lms_fast = loop_filter.cycles, loop_filter.fast, loop_filter.lms_fast
    beta, alpha, integral, fine_code = loop_filter.beta, loop_filter.alpha, loop_filter.integral, \
        loop_filter.fine_code
    accumulator, carry = modulator.accumulator, modulator.carry
    value, tags = dpd.value, dpd.tags
    shift, top = dpd.extra_bits, dpd.top
    load_shift = dpd.ENTRY_FRACTION_BITS + dpd.extra_bits
    load_mask = (1 << dpd.LOAD_BITS) - 1
    table_scale = 1 << load_shift
    tag_lag, code_top = dpd.TAG_LAG, dpd.CODE_TOP
    shift_fast, shift_track = dpd.SHIFT_FAST, dpd.SHIFT_TRACK
    near_low_bound, near_high_bound, whole_steps = dpd.near_low_bound, dpd.near_high_bound, dpd.whole_steps
    stage_1, stage_2, total_3, rounded_4, code = dpd.stage_1, dpd.stage_2, dpd.total_3, dpd.rounded_4, dpd.code
    gain, near_low, near_high = dpd.gain, dpd.near_low, dpd.near_high
    read, acquired, written = dpd.read, dpd.acquired, dpd.written
    whole_w, grow_w, settle_w = dpd.whole_w, dpd.grow_w, dpd.settle_w
    gain_low, gain_high, late_before, loading = dpd.gain_low, dpd.gain_high, dpd.late_before, dpd.loading
    enabled, decision, quarter_held = lockdetect.enabled, lockdetect.decision, lockdetect.quarter_held
    fine_held, count_held, count_base = lockdetect.fine_held_code, lockdetect.count_held, lockdetect.count_base
    position, total_sum, quarter_sum = lockdetect.position, lockdetect.sum, lockdetect.quarter_sum
    fine_inside, evaluate, passed = lockdetect.fine_inside, lockdetect.evaluate, lockdetect.passed
    lock_raw, lost = lockdetect.lock, lockdetect.lost
    sum_bound, window, windows = lockdetect.SUM_BOUND, lockdetect.WINDOW, lockdetect.WINDOWS
    quarter_bound, fine_low, fine_high = lockdetect.QUARTER_BOUND, lockdetect.FINE_LOW, lockdetect.FINE_HIGH

    phase = analog.dco
    dco_time, dco_phase, dco_frequency, pending = phase.time, phase.phase, phase.frequency, phase.pending
    found_first, found_when, walked = None, None, False
    divider_running, divider_target, virtual_target = analog.divider_running, analog.divider_target, \
        analog.virtual_target
    loaded_ratio, ckdiv_edges, last_ckdiv, virtual_time = analog.loaded_ratio, analog.ckdiv_edges, \
        analog.last_ckdiv, analog.virtual_time
    word, divider_delay, high_periods, inf, nan = (analog.word, analog.divider_delay, analog.high_periods, math.inf,
                                                   math.nan)

    # the next crossing the divider or the ideal edge waits for, kept up to date as the targets move
    target = divider_target if divider_running else inf
    virtual = inf if virtual_target is None else virtual_target
    first = virtual if virtual < target else target

    cycle = model.cycle
    while index < cycles:
        time = cycle * period
        ratio_value = ratio_codes[ratio]
        divider_noise = divider[index]
        cycle_edges = []
        limit, stage = time, 0
        while True:
            # divider and ideal edges up to limit, as Analog.advance() steps them
            while first != inf:
                if found_first == first:
                    when = found_when
                else:
                    moment, reached_phase, rate = dco_time, dco_phase, dco_frequency
                    for change_time, change_frequency in pending:
                        reached = reached_phase + (change_time - moment) * rate
                        if reached >= first:
                            walked = False
                            break
                        moment, reached_phase, rate = change_time, reached, change_frequency
                    else:
                        walked = True
                    when = moment + (first - reached_phase) / rate
                    found_first, found_when = first, when
                if when > limit:
                    break
                while pending and pending[0][0] <= when:
                    dco_frequency = pending.popleft()[1]
                dco_time, dco_phase = when, first
                found_first = None
                if virtual <= target:
                    virtual_time = when
                    virtual_target = virtual + word
                if target <= virtual:
                    edge = when + divider_delay[loaded_ratio] + divider_noise
                    ckdiv_edges += 1
                    last_ckdiv.append(edge)
                    loaded_ratio = ratio_value
                    divider_target = target + ratio_value
                    cycle_edges.append(edge)
                target = divider_target if divider_running else inf
                virtual = inf if virtual_target is None else virtual_target
                first = virtual if virtual < target else target

            if stage == 2:
                break
            if stage == 1:
                high = high_periods / frequency
                late = True
                for edge in last_ckdiv:
                    if edge <= sample < edge + high:
                        late = False
                        break
                limit, stage = time + half_period, 2
                continue

            # rising edge: the sequencer's outputs and the inputs of each module, taken before any of them rises
            count = (ckdiv_edges - ckdiv_base) & 0xFF
            state = sequencer_state
            primed = (settle >> prime_bit) & 1
            running = state == RUNNING
            acquiring = state == ACQUIRING
            if pulling:
                step_mode = ACQUIRE
            elif settling:
                step_mode = SETTLE
            else:
                step_mode = FAST if lms_fast else TRACK
            loop_on = 1 if primed and (acquiring or running or state == HALTED) else 0
            pull_next = 1 if acquiring and sequencer_cycles < pull_cycles else 0
            train = 1 if primed and (acquiring or running) else 0
            tracking = 1 if running and primed else 0
            fine = fine_code
            train = train and train_allowed
            count_rise = BINARY[rise_second]
            quarter = tags[tag_lag][3]
            residue = accumulator

            # loop filter, restart low
            cycles_next = filter_cycles if filter_cycles == 0x3FF else filter_cycles + 1
            fast_next = cycles_next < fast_cycles
            filter_beta, filter_alpha, filter_integral = beta, alpha, integral
            filter_cycles, filter_fast = cycles_next, 1 if fast_next else 0
            lms_fast = 1 if cycles_next < lms_cycles else 0
            if pull_next:
                beta, alpha = beta_pull, alpha_pull
            elif fast_next:
                beta, alpha = beta_fast, alpha_fast
            else:
                beta, alpha = beta_track, alpha_track
            if loop_on:
                whole, fraction = filter_integral >> 8, filter_integral & 0xFF
                if late_fall:
                    raised = fraction + filter_alpha
                    if raised >> 8 and whole == 1023:
                        integral = (1 << 18) - 1
                    else:
                        integral = (((whole + (raised >> 8)) & 0x3FF) << 8) | (raised & 0xFF)
                    fine_code = min(whole + filter_beta, 1023)
                else:
                    lowered = fraction - filter_alpha
                    borrow = int(lowered < 0)
                    if borrow and whole == 0:
                        integral = 0
                    else:
                        integral = (((whole - borrow) & 0x3FF) << 8) | (lowered & 0xFF)
                    fine_code = 0 if whole < filter_beta else whole - filter_beta

            # frequency counter
            stalled_in = stalled
            stalled = int(rise_second == previous and unchanged)
            unchanged = int(rise_second == previous)
            previous = rise_second
            fall_held = fall_second
            rise_second = rise_first
            rise_first = count ^ (count >> 1)

            # sequencer, from acquiring, running or halted, with restart low and no word written
            fine_at_end = fine_held < fine_low or fine_held > fine_high
            was_cycles = sequencer_cycles
            stall_armed = not preset_start and stalled_in and was_cycles >= stall_from
            relock = not preset_start and (lost or (fine_at_end and int(running and bool(primed))) or stall_armed)
            timeout = not preset_start and running and not lock_raw and was_cycles == lock_cycles - 1
            pulling = 1 if acquiring and was_cycles < pull_cycles else 0
            settling = 1 if acquiring and was_cycles >= pull_cycles else 0
            search_start = 0
            settle = ((settle << 1) | 1) & 0x1F
            if was_cycles != 0x3FF:
                sequencer_cycles = was_cycles + 1
            if lock_raw:
                failures = 0
            if acquiring or running:
                if relock:
                    sequencer_state, search_start, restart = SEARCH, 1, 1
                elif gain_low or gain_high:
                    sequencer_state, gain_limit, calibration_failed = HALTED, 1, int(bool(gain_high))
                elif timeout:
                    if failures == relocks - 1:
                        sequencer_state, lock_failed = HALTED, 1
                    else:
                        sequencer_state, search_start, restart = SEARCH, 1, 1
                        failures += 1
                elif acquiring and was_cycles == acquire_cycles - 1:
                    sequencer_state = RUNNING

            # modulator
            total = accumulator + word_fraction
            accumulator = total & 0xFFFF
            carry = ((carry << 1) | (total >> 16)) & 0x1F

            # dpd: entry select, slope, product, round and clip
            offset = ~residue & 0xFFFF
            if fallback:
                lower_index, upper_index, weight = 0, 16, offset + 1
            else:
                lower_index = offset >> 12
                upper_index = lower_index + 1
                weight = ((offset & 0xFFF) << 4) + 16
            lower_1, upper_1, weight_1 = stage_1
            slope = (upper_1 - lower_1 + 8) >> 4
            slope = -8192 if slope < -8192 else 8191 if slope > 8191 else slope
            slope_2, base_2, weight_2 = stage_2
            total = ((base_2 << 12) + slope_2 * weight_2 + 131072) & 0xFFFFFFFF
            rounded = ((total_3 >> 18) + 0x2000 & 0x3FFF) - 0x2000
            code = 0 if rounded_4 < 0 else code_top if rounded_4 > code_top else rounded_4

            # dpd: tags and the lms update
            lower_tag, upper_tag, weight_tag, _, valid = tags[-1]
            quarter_tag = quarter
            mu_shift = shift_fast if step_mode == FAST else shift_track
            mu = 1 << mu_shift
            step_upper_next = (weight_tag >> (16 - mu_shift)) & 0x3FF
            dpd_acquiring = step_mode == ACQUIRE or step_mode == SETTLE
            (lower_read, upper_read, lower_index_r, upper_index_r, step_lower, step_upper, learn_r, acquire_r,
             settle_r, half_r) = read
            lower_written, upper_written, lower_index_w, upper_index_w, write_lower_w, write_upper_w = written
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

            late = late_rise
            up = not late
            if late != late_before:
                step_lower <<= LEAD_CHANGE_SHIFT
                step_upper <<= LEAD_CHANGE_SHIFT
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

            pair = learn_r and not acquire_r and acquired == 0
            block_first = lower_index_r == 0 and (near_low if up else near_high)
            block_last = upper_index_r == 16 and (near_high if up else near_low)
            whole = learn_r and acquire_r
            grow = late == half_r
            block_whole = near_high if grow else near_low
            write_lower = 1 if pair and not block_first and not loading else 0
            write_upper = 1 if pair and not block_last and not loading else 0

            if loading:
                gain_low = gain_high = 0
            else:
                if pair and near_low and ((lower_index_r == 0 and up) or (upper_index_r == 16 and not up)):
                    gain_low = 1
                if whole and settle_r and not grow and near_low:
                    gain_low = 1
                if pair and near_high and ((lower_index_r == 0 and not up) or (upper_index_r == 16 and up)):
                    gain_high = 1
                if whole and settle_r and grow and near_high:
                    gain_high = 1

            read = (lower_forward, upper_forward, lower_tag, upper_tag, (mu - step_upper_next) & 0x3FF,
                    step_upper_next, 1 if train and valid and not loading else 0, 1 if dpd_acquiring else 0,
                    1 if step_mode == SETTLE else 0, quarter_tag >> 1)
            acquired = ((acquired << 1) | dpd_acquiring) & 0xF
            written = (lower_next, upper_next, lower_index_r, upper_index_r, write_lower, write_upper)
            whole_was, grow_was, settle_was = whole_w, grow_w, settle_w
            whole_w = 1 if whole and not block_whole and not loading else 0
            grow_w = 1 if grow else 0
            settle_w = settle_r
            near_low = 1 if gain < near_low_bound else 0
            near_high = 1 if gain > near_high_bound else 0
            gain = ((value[16] >> shift) - (value[0] >> shift) + 0x40000 & 0x7FFFF) - 0x40000
            late_before = late
            was_loading, loading = loading, 0
            rounded_4 = rounded
            total_3 = total
            stage_2 = (slope, lower_1, weight_1)
            stage_1 = (value[lower_index] >> shift, value[upper_index] >> shift, weight)
            tags.appendleft((lower_index, upper_index, weight, offset >> 14, 1))
            if was_loading:
                value = [(entry & load_mask) << load_shift for entry in table]
            elif whole_was:
                moved = [entry + step for entry, step in zip(value[1:], whole_steps[settle_was][grow_was])]
                if min(moved) < 0 or max(moved) > top:
                    moved = [min(max(entry, 0), top) for entry in moved]
                value = [value[0]] + moved
            else:
                if write_upper_w:
                    value[upper_index_w] = upper_written
                if write_lower_w:
                    value[lower_index_w] = lower_written

            # lock detector
            fine_at_end = fine_held < fine_low or fine_held > fine_high
            was_enabled, was_decision, was_quarter, was_count = enabled, decision, quarter_held, count_held
            count_held, enabled, decision = count_rise, tracking, late_fall
            quarter_held, fine_held = quarter, fine
            if not was_enabled:
                position, total_sum, quarter_sum, fine_inside = 0, 0, [0, 0, 0, 0], 1
                evaluate = passed = lock_raw = lost = 0
                count_base = count_rise
            else:
                was_evaluate, step = evaluate, 1 if was_decision else -1
                passing = was_evaluate and (abs(total_sum) <= sum_bound and fine_inside
                                            and ((was_count - count_base) & 0xFF) == window
                                            and all(abs(entry) <= quarter_bound for entry in quarter_sum))
                lost = 0
                evaluate = 1 if position == window - 1 else 0
                position = (position + 1) & 0x3F
                total_sum = ((0 if was_evaluate else total_sum) + step + 0x80 & 0xFF) - 0x80
                if was_evaluate:
                    quarter_sum = [0, 0, 0, 0]
                quarter_sum[was_quarter] = (quarter_sum[was_quarter] + step + 0x80 & 0xFF) - 0x80
                fine_inside = 1 if (fine_inside or was_evaluate) and not fine_at_end else 0
                held_lock = lock_raw
                if was_evaluate:
                    count_base = was_count
                    if passing:
                        was_passed = passed
                        passed = was_passed if was_passed == windows else was_passed + 1
                        lock_raw = int(bool(held_lock or was_passed == windows - 1))
                    else:
                        passed, lock_raw, lost = 0, 0, held_lock
                if held_lock and fine_at_end:
                    lock_raw, lost, passed = 0, 1, 0
            late_rise = late_fall

            # the analog side, as Loop.step() takes it
            restarted = restart
            fine = fine_start if restarted else fine_code
            if band_table is not None:
                frequency = band_table[fine] + drift + dco[index]
            else:
                frequency = analog.frequency(coarse, medium, fine, model.temperature_c, dco[index])
                if (coarse, medium) in analog.fine_tables:
                    band_table = analog.fine_tables[(coarse, medium)].tolist()
            dtc_edge = time + reference[index] + delays[dtc_code] + dtc[index]

            # A restart that rises here reaches the divider through ckdtc a cycle later, so the divider runs on.
            # The crossing found stands where the walk over the changes would stop short of the new one, which
            # it tests as Phase.time_of() does.
            change_time = time + lag
            pending.append((change_time, frequency))
            if found_first is not None and walked:
                if reached_phase + (change_time - moment) * rate >= found_first:
                    walked = False
                else:
                    found_first = None
            sample = dtc_edge + detector_offset - detector[index]
            limit, stage = sample, 1

        # falling edge
        count = (ckdiv_edges - ckdiv_base) & 0xFF
        late_fall = 1 if late else 0
        recorded_code, dtc_code = dtc_code, code
        carry_top = (carry >> 4) & 1
        ratio = carry_top if word_integer <= 30 else (carry_top << 1) | 1 if word_integer == 31 else 0b11
        fall_second = fall_first
        fall_first = count ^ (count >> 1)

        state = sequencer_state
        lock = 1 if lock_raw and state != HALTED else 0
        if lock and model.lock_cycle is None:
            model.lock_cycle = cycle
            model.lock_bands = (coarse, medium)
            model.lock_gain = value[16] / table_scale - value[0] / table_scale
        cycle += 1
        index += 1

        near, distance = nan, inf
        for edge in cycle_edges:
            gap = abs(edge - dtc_edge)
            if gap < distance:
                near, distance = edge, gap
        errors.append(near - dtc_edge)
        lates.append(late)
        fines.append(fine)
        codes.append(recorded_code)
        ratios.append(loaded_ratio)
        edges.append(virtual_time)
        locks.append(lock)
        if restarted or state not in STATES:
            break

    # registers back to their modules
    model.cycle = cycle
    sequencer.state, sequencer.cycles, sequencer.settle, sequencer.restart = (sequencer_state, sequencer_cycles,
                                                                              settle, restart)
    sequencer.search_start, sequencer.gain_limit, sequencer.calibration_failed = (search_start, gain_limit,
                                                                                  calibration_failed)
    sequencer.lock_failed, sequencer.failures, sequencer.pulling, sequencer.settling = (lock_failed, failures,
                                                                                        pulling, settling)
    phase.time, phase.phase, phase.frequency = dco_time, dco_phase, dco_frequency
    phase.found = None if found_first is None else (found_first, found_when)
    analog.divider_running, analog.divider_target, analog.virtual_target = divider_running, divider_target, \
        virtual_target
    analog.loaded_ratio, analog.ckdiv_edges, analog.virtual_time = loaded_ratio, ckdiv_edges, virtual_time
    mirror.late_fall, mirror.late_rise, mirror.dtc_code, mirror.ratio = late_fall, late_rise, dtc_code, ratio
    # restart rises only in the last cycle, whose falling edge registers it and arms the trim and alignment as
    # release_ratio() does, without reading a decision; ckdtc has not yet taken it to the divider
    mirror.restart_fall = restart
    if restart:
        mirror.release_ratio(ratio, 0)
    regs.read_data = (regs.hold_lms << 2) | (regs.fallback << 1) | regs.enable
    (freqcount.rise_first, freqcount.rise_second, freqcount.fall_first, freqcount.fall_second,
     freqcount.fall_held, freqcount.previous, freqcount.unchanged, freqcount.stalled) = (
        rise_first, rise_second, fall_first, fall_second, fall_held, previous, unchanged, stalled)
    (loop_filter.cycles, loop_filter.fast, loop_filter.lms_fast, loop_filter.beta, loop_filter.alpha,
     loop_filter.integral, loop_filter.fine_code) = (filter_cycles, filter_fast, lms_fast, beta, alpha, integral,
                                                     fine_code)
    modulator.accumulator, modulator.carry = accumulator, carry
    dpd.value = value
    dpd.stage_1, dpd.stage_2, dpd.total_3, dpd.rounded_4, dpd.code = stage_1, stage_2, total_3, rounded_4, code
    dpd.gain, dpd.near_low, dpd.near_high = gain, near_low, near_high
    dpd.read, dpd.acquired, dpd.written = read, acquired, written
    dpd.whole_w, dpd.grow_w, dpd.settle_w = whole_w, grow_w, settle_w
    dpd.gain_low, dpd.gain_high, dpd.late_before, dpd.loading = gain_low, gain_high, late_before, loading
    lockdetect.enabled, lockdetect.decision, lockdetect.quarter_held = enabled, decision, quarter_held
    lockdetect.fine_held_code, lockdetect.count_held, lockdetect.count_base = fine_held, count_held, count_base
    lockdetect.position, lockdetect.sum, lockdetect.quarter_sum = position, total_sum, quarter_sum
    lockdetect.fine_inside, lockdetect.evaluate, lockdetect.passed = fine_inside, evaluate, passed
    lockdetect.lock, lockdetect.lost = lock_raw, lost
    return index
