"""Cases of the logic testbench, each with the outcome it expects. Edge counts run from the edge that takes
enable; the specification's lock time of 10 us is LOCK_BUDGET edges of the 100 MHz reference."""

import numpy

from closed_loop import (EARLIEST_S, LATEST_S, Bench, dtc_gain, example, logic, loop, params, with_dco_scaled,
                         with_gain)

LOCK_BUDGET = 1000
# lock must then hold this long
HOLD_EDGES = 200
GAIN_TOLERANCE = 0.03
# time error in lock, divider edge less DTC edge, over the last window
ERROR_LIMIT_S = 15e-12
# a frequency step beyond the fine span of about 30 MHz
STEP_HZ = 40e6
SHORT_GAIN = 3000
SEARCH_EDGES = 150
# the preset start places the divider this far after the DTC edge, as the loop bench does
START_ERROR_S = 30e-12

RESET_BANDS = (8, 16)

CASES = {}


def case(budget):
    """Register a case; budget bounds its edges, past which the case has not finished."""
    def register(function):
        CASES[function.__name__] = (function, budget)
        return function
    return register


async def lock_from_enable(bench, limit=LOCK_BUDGET):
    lock = await bench.run(limit + 1, until=lambda outputs: outputs["lock"])
    since = bench.since_enable(lock)
    bench.check(lock is not None and since <= limit, f"no lock within {limit} edges of enable")
    bench.notes.setdefault("lock_edge", since)
    bench.notes.setdefault("bands", [bench.rtl["coarse"], bench.rtl["medium"]])
    return lock


def check_bands(bench):
    """Band search ends at the highest medium band still slow at the trials' fine code, or one band off where
    the band misjudged lies within a DCO period over the medium trial of the target."""
    coarse, medium = bench.rtl["coarse"], bench.rtl["medium"]
    oscillator = bench.analog.oscillator
    target = bench.word * bench.parameters.reference_hz
    fine = logic.Logic.FINE_START
    slow = [band for band in range(params.MEDIUM_TOP + 1) if oscillator.frequency(coarse, band, fine) < target]
    rule = max(slow, default=0)
    error = oscillator.frequency(coarse, max(medium, rule), fine) / target - 1
    resolution = 1 / (logic.BandSearch.MEDIUM_CYCLES * bench.word)
    bench.check(medium == rule or (abs(medium - rule) == 1 and abs(error) <= resolution),
                f"bands {coarse}, {medium} against the rule's medium {rule}, the band misjudged "
                f"{error * 1e6:+.0f} ppm from the target")


def check_gain(bench, expected):
    gain = bench.mirror.dpd.table_gain()
    bench.notes["gain"] = round(gain, 1)
    bench.notes["dtc_gain"] = round(expected, 1)
    bench.check(abs(gain / expected - 1) <= GAIN_TOLERANCE,
                f"table gain {gain:.1f} codes a period, expected {expected:.1f} within {GAIN_TOLERANCE:.0%}")


async def check_lock_holds(bench, edges=HOLD_EDGES):
    start = len(bench.history)
    await bench.run(edges)
    held = [row["lock"] for row in bench.history[start:]]
    bench.check(all(held), f"lock dropped {held.count(0)} times in the {edges} edges after it was declared")
    errors = numpy.array(bench.errors[-64:])
    worst = numpy.nanmax(numpy.abs(errors)) if numpy.isfinite(errors).any() else numpy.inf
    bench.notes["error_ps"] = round(float(worst) * 1e12, 2)
    bench.check(worst <= ERROR_LIMIT_S, f"time error reaches {worst * 1e12:.1f} ps in lock")


def searches(bench, start=0):
    """Band searches begun, from the mirror's sequencer state."""
    rows = bench.history[start:]
    search = logic.Sequencer.SEARCH
    return sum(1 for before, after in zip(rows, rows[1:]) if after["state"] == search and before["state"] != search)


@case(20)
async def reset(port):
    """Every output known from the first clock edge in reset, and at its reset value."""
    bench = Bench(port, "reset")
    await bench.run(5)
    held = dict(bench.rtl)
    bench.set_inputs(rst_n=1)
    await bench.run(10)
    # the code path runs from release, so dtc_code and ratio keep their reset values only in reset
    expected = dict(restart=1, lock=0, status=0, coarse=RESET_BANDS[0], medium=RESET_BANDS[1],
                    fine=logic.Logic.FINE_START)
    for name, value in dict(expected, dtc_code=0, ratio=0b01).items():
        bench.check(held[name] == value, f"{name} reads {held[name]} in reset, not {value}")
    for name, value in expected.items():
        bench.check(bench.rtl[name] == value, f"{name} reads {bench.rtl[name]} after reset, not {value}")
    bench.check(not bench.unknown, f"unknown outputs: {', '.join(sorted(bench.unknown))}")
    return bench


async def cold(port, name, word, fallback=False, parameters=None, gain=None):
    bench = Bench(port, name, parameters, word)
    await bench.cold_start(fallback=fallback)
    await lock_from_enable(bench)
    check_bands(bench)
    if gain is None:
        gain = dtc_gain(bench.parameters, word)
    check_gain(bench, gain)
    bench.check(bench.status_bits() == {logic.STATUS_LOCK}, f"status {bench.rtl['status']:07b} in lock")
    await check_lock_holds(bench)
    return bench


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def cold_30p5(port):
    return await cold(port, "cold_30p5", 30.5)


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def cold_30p72(port):
    return await cold(port, "cold_30p72", 30.72)


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def cold_31p25(port):
    return await cold(port, "cold_31p25", 31.25)


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def cold_32p0(port):
    """The LMS is held at an integer word, so the table keeps its reset gain."""
    return await cold(port, "cold_32p0", 32.0, gain=logic.Logic.GAIN_RESET)


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def fallback(port):
    return await cold(port, "fallback", 31.25, fallback=True)


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def gain_372(port):
    return await cold(port, "gain_372", 31.25, parameters=with_gain(example(), 372), gain=372)


@case(LOCK_BUDGET + HOLD_EDGES + 20)
async def gain_1635(port):
    return await cold(port, "gain_1635", 31.25, parameters=with_gain(example(), 1635), gain=1635)


@case(3000)
async def short_dtc(port):
    """A DTC too short for one period: halt with calibration failed, then no restart and no lock."""
    bench = Bench(port, "short_dtc", with_gain(example(), SHORT_GAIN), 31.25)
    await bench.cold_start()
    halted = await bench.run(2500, until=lambda outputs: outputs["status"] >> logic.STATUS_HALT & 1)
    bench.check(halted is not None, "no halt within 2500 edges of enable")
    bench.notes["halt_edge"] = bench.since_enable(halted)
    bench.notes["gain"] = round(bench.mirror.dpd.table_gain(), 1)
    bench.notes["searches"] = searches(bench)
    expected = {logic.STATUS_HALT, logic.STATUS_GAIN_LIMIT, logic.STATUS_CALIBRATION_FAILED}
    bench.check(bench.status_bits() == expected, f"status {bench.rtl['status']:07b} at the halt")
    start = len(bench.history)
    await bench.run(400)
    rows = bench.history[start:]
    bench.check(not any(row["restart"] for row in rows), "restart after the halt")
    bench.check(not any(row["lock"] for row in bench.history), "lock declared with a DTC too short")
    bench.check(all(bench.status_bits(row) == expected for row in rows), "status changed after the halt")
    return bench


async def no_band(port, name, factor):
    bench = Bench(port, name, with_dco_scaled(example(), factor), 31.25)
    await bench.cold_start()
    halted = await bench.run(800, until=lambda outputs: outputs["status"] >> logic.STATUS_HALT & 1)
    bench.check(halted is not None, "no halt within 800 edges of enable")
    bench.notes["halt_edge"] = bench.since_enable(halted)
    bench.notes["bands"] = [bench.rtl["coarse"], bench.rtl["medium"]]
    expected = {logic.STATUS_HALT, logic.STATUS_BAND_FAILED}
    bench.check(bench.status_bits() == expected, f"status {bench.rtl['status']:07b} at the halt")
    start = len(bench.history)
    await bench.run(300)
    rows = bench.history[start:]
    bench.check(not any(row["restart"] or row["lock"] for row in rows), "restart or lock after the halt")
    bench.check(all(bench.status_bits(row) == expected for row in rows), "status changed after the halt")
    return bench


@case(1200)
async def no_band_slow(port):
    """Every band 15% below the target."""
    return await no_band(port, "no_band_slow", 0.85)


@case(1200)
async def no_band_fast(port):
    """Every band 15% above the target."""
    return await no_band(port, "no_band_fast", 1.15)


@case(3 * LOCK_BUDGET + HOLD_EDGES)
async def loss_of_lock(port):
    """A DCO step beyond the fine span in lock: lock lost, band search again, lock again."""
    bench = Bench(port, "loss_of_lock", word=31.25)
    await bench.cold_start()
    await lock_from_enable(bench)
    bands = (bench.rtl["coarse"], bench.rtl["medium"])
    bench.step_hz = STEP_HZ
    stepped = len(bench.history)
    lost = await bench.run(300, until=lambda outputs: not outputs["lock"])
    bench.check(lost is not None, "lock held after the step")
    searched = await bench.run(50, until=lambda outputs: outputs["restart"] and not outputs["lock"])
    bench.check(searched is not None, "no band search after the loss of lock")
    relock = await bench.run(LOCK_BUDGET, until=lambda outputs: outputs["lock"])
    bench.check(relock is not None and relock - stepped <= LOCK_BUDGET + 300,
                "no lock again after the step")
    bench.notes.update(lost_after=None if lost is None else lost - stepped,
                       relock_after=None if relock is None else relock - stepped,
                       new_bands=[bench.rtl["coarse"], bench.rtl["medium"]])
    bench.check((bench.rtl["coarse"], bench.rtl["medium"]) != bands, "bands unchanged by a step beyond the fine span")
    await check_lock_holds(bench)
    return bench


@case(2 * LOCK_BUDGET + HOLD_EDGES + 20)
async def word_change(port):
    """From the 6.144 Gb/s lane's 30.72 to the 6.25 Gb/s lane's 31.25 in lock."""
    bench = Bench(port, "word_change", word=30.72)
    await bench.cold_start()
    await lock_from_enable(bench)
    integer, fraction = logic.word_fields(31.25)
    bench.write(logic.FRACTION, fraction)
    await bench.step()
    bench.write(logic.INTEGER, integer)
    written = bench.cycle
    await bench.step()
    bench.word = 31.25
    searched = await bench.run(5, until=lambda outputs: outputs["restart"] and not outputs["lock"])
    bench.check(searched is not None, "no band search after the new word")
    relock = await bench.run(LOCK_BUDGET, until=lambda outputs: outputs["lock"])
    bench.check(relock is not None and relock - written <= LOCK_BUDGET, "no lock within the budget of the new word")
    bench.notes.update(relock_after=None if relock is None else relock - written,
                       new_bands=[bench.rtl["coarse"], bench.rtl["medium"]])
    check_bands(bench)
    await check_lock_holds(bench)
    offset = numpy.mean(bench.frequencies[-64:]) - bench.word * bench.parameters.reference_hz
    bench.notes["dco_offset_khz"] = round(offset / 1e3, 1)
    bench.check(abs(offset) < 1e6, f"DCO {offset / 1e6:+.3f} MHz from the new word's frequency")
    word = (await bench.read_register(logic.INTEGER), await bench.read_register(logic.FRACTION))
    bench.check(word == (integer, fraction), f"word reads {word}")
    return bench


@case(LOCK_BUDGET + 400)
async def bad_writes(port):
    """Words outside 30.5 to 32.0 written in lock: each refused, the word kept, the refused bit set."""
    bench = Bench(port, "bad_writes", word=31.25)
    await bench.cold_start()
    await lock_from_enable(bench)
    start = len(bench.history)
    used = logic.word_fields(31.25)
    for fraction, integer in ((0x1000, 30), (0x1000, 32), (0x0000, 33), (0xFFFF, 29), (0x7FFF, 30)):
        bench.write(logic.FRACTION, fraction)
        await bench.step()
        bench.write(logic.INTEGER, integer)
        await bench.step()
        await bench.step()
        bench.check(logic.STATUS_WORD_REFUSED in bench.status_bits(),
                    f"word {integer} + {fraction:#06x} / 2^16 not flagged")
        word = (await bench.read_register(logic.INTEGER), await bench.read_register(logic.FRACTION))
        bench.check(word == used, f"word reads {word} after {integer} + {fraction:#06x} / 2^16 was refused")
    rows = bench.history[start:]
    bench.check(all(row["lock"] and not row["restart"] for row in rows), "lock lost or restart after a refused word")

    # a word in range clears the bit and starts band search
    bench.write(logic.FRACTION, 0x8000)
    await bench.step()
    bench.write(logic.INTEGER, 30)
    await bench.step()
    await bench.step()
    bench.check(logic.STATUS_WORD_REFUSED not in bench.status_bits(), "refused bit kept after a word in range")
    bench.check(bench.rtl["restart"] == 1, "no band search after a word in range")
    return bench


@case(SEARCH_EDGES + 40 + LOCK_BUDGET + 20)
async def reset_in_search(port):
    """Reset in the middle of band search: every output back at its reset value, then a cold start."""
    bench = Bench(port, "reset_in_search", word=31.25)
    await bench.cold_start()
    await bench.run(SEARCH_EDGES)
    bench.check(bench.mirror.sequencer.state == logic.Sequencer.SEARCH, "not in band search")
    bench.set_inputs(rst_n=0)
    await bench.run(3)
    bench.set_inputs(rst_n=1)
    await bench.run(20)
    expected = dict(restart=1, lock=0, status=0, coarse=RESET_BANDS[0], medium=RESET_BANDS[1],
                    fine=logic.Logic.FINE_START)
    for name, value in expected.items():
        bench.check(bench.rtl[name] == value, f"{name} reads {bench.rtl[name]} after reset, not {value}")
    control = await bench.read_register(logic.CONTROL)
    bench.check(control == 0, f"CONTROL reads {control:#x} after reset")
    bench.enable_cycle = None
    bench.write(logic.CONTROL, 1)
    await bench.step()
    await lock_from_enable(bench)
    check_bands(bench)
    return bench


async def preset(port, name, word, top, decision_s):
    """Preset start with the table at one end of the code range, every decision at one end of the time that
    the logic allows for it."""
    parameters = example()
    analog = loop.Analog(parameters, word)
    target = word * parameters.reference_hz
    coarse, medium, fine = loop.preset_bands(analog.oscillator, target)
    gears = loop.gears(analog.oscillator.fine_gain(coarse, medium), target, parameters.reference_hz)
    period = 1 / analog.oscillator.frequency(coarse, medium, fine)
    table = analog.delay.table(period, 0)
    if top:
        # the highest base whose table ends within the code range
        base = params.DTC_TOP - table[-1]
        table = analog.delay.table(period, base)
        while True:
            try:
                higher = analog.delay.table(period, base + 1)
            except params.ParameterError:
                break
            base, table = base + 1, higher
    bench = Bench(port, name, parameters, word, decision_s=decision_s, start_error_s=START_ERROR_S)

    await bench.power_on()
    integer, fraction = logic.word_fields(word)
    bench.write(logic.FRACTION, fraction)
    await bench.step()
    bench.write(logic.INTEGER, integer)
    await bench.step()
    bench.set_inputs(preset_start=1, preset_coarse=coarse, preset_medium=medium, preset_fine=fine,
                     preset_table=table)
    for address, data in ((logic.CONTROL, 0), (logic.FAST_STEPS, logic.steps_field(gears.beta_fast, gears.alpha_fast)),
                          (logic.TRACK_STEPS, logic.steps_field(gears.beta_track, gears.alpha_track)),
                          (logic.FAST_LENGTH, gears.fast_cycles)):
        bench.write(address, data)
        await bench.step()
    start = len(bench.history)
    lock = await bench.run(600, until=lambda outputs: outputs["lock"])
    bench.check(lock is not None, "no lock from the presets within 600 edges")
    bench.notes["lock_edge"] = None if lock is None else lock - start
    await check_lock_holds(bench)
    codes = [row["dtc_code"] for row in bench.history[start:]]
    if top:
        bench.notes["highest_code"] = max(codes)
        bench.check(max(codes) >= params.DTC_TOP - 2, f"highest DTC code {max(codes)}")
    else:
        bench.notes["lowest_code"] = min(codes)
        bench.check(min(codes) <= 2, f"lowest DTC code {min(codes)}")
    return bench


@case(800)
async def dtc_near_zero(port):
    """Table from code 0, every decision 0.3 ns after the reference edge. At 31.01 the residue steps by 655 /
    65536, so phase - 1 comes within a code of zero every 100 edges."""
    return await preset(port, "dtc_near_zero", 31.01, False, EARLIEST_S)


@case(800)
async def dtc_near_top(port):
    """Table up to the top code, every decision 4 ns after the reference edge. At 31.25 every fourth code is
    the top entry."""
    return await preset(port, "dtc_near_top", 31.25, True, LATEST_S)
