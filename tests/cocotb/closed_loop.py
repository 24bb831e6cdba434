"""The logic's closed loop for the logic testbench: the model's analog part driven by the RTL's outputs, and the
logic mirror fed the RTL's inputs, cycle by cycle.

A Port stands for the simulator. The cocotb module gives one over velspur_logic in Icarus; MirrorPort puts a
second mirror in the RTL's place, so that the cases can run without a simulator."""

import bisect
import copy
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from velspur import logic, loop, noise, params  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "model" / "tt.json"

FS = 1e-15
PERIOD_FS = 10_000_000
HALF_FS = PERIOD_FS // 2
# inputs change 1 ns after the falling edge and hold through the next rising edge
INPUT_FS = 1_000_000

# the detector's decision reaches the logic this long after its sample, held within the input delays that
# the logic's timing allows for it
DECISION_DELAY_S = 1e-9
EARLIEST_S = 0.3e-9
LATEST_S = 4e-9

NOISE_BLOCK = 1000

OUTPUTS = ("coarse", "medium", "fine", "dtc_code", "ratio", "restart", "divider_restart", "lock", "status",
           "reg_read_data")

# mismatches kept for the report, beyond their count
KEPT = 5


class BenchError(Exception):
    pass


def example():
    return params.Parameters.load(EXAMPLE)


def with_gain(parameters, gain):
    """The DTC with its delay above code 0 scaled so that one DCO period at N = 31.25 takes gain codes."""
    typical = dtc_gain(parameters, 31.25)
    scaled = copy.deepcopy(parameters)
    delays = numpy.array(scaled.dtc.delays_s)
    scaled.dtc.delays_s = list(delays[0] + (delays - delays[0]) * typical / gain)
    return scaled


def with_dco_scaled(parameters, factor):
    scaled = copy.deepcopy(parameters)
    scaled.dco.points = [[coarse, medium, fine, hz * factor] for coarse, medium, fine, hz in scaled.dco.points]
    return scaled


def dtc_gain(parameters, word, base=logic.Logic.TABLE_BASE):
    """Codes over one DCO period at the word's frequency, from the code base."""
    delays = params.Delay(parameters.dtc).delays_s
    target = delays[base] + 1 / (word * parameters.reference_hz)
    return float(numpy.interp(target, delays, numpy.arange(len(delays)))) - base


def apply_inputs(mirror, values):
    """Presets and reset into a logic mirror, as the RTL takes them."""
    for name in ("preset_start", "preset_coarse", "preset_medium", "preset_fine", "preset_table"):
        setattr(mirror, name, values[name])
    if mirror.rst_n and not values["rst_n"]:
        mirror.assert_reset()
    elif not mirror.rst_n and values["rst_n"]:
        mirror.release_reset()


class MirrorPort:
    """A second mirror in the RTL's place, for running the cases without a simulator."""

    def __init__(self, dut=None):
        self.dut = dut or logic.Logic()
        self.rise_fs = HALF_FS
        self.inputs = {}
        self.events = []
        self.clocks = []
        self.late = 0

    def cancel(self):
        self.events = []
        self.clocks = []
        self.late = 0

    def drive(self, **values):
        apply_inputs(self.dut, values)
        self.inputs = values

    def schedule(self, name, value, at_fs):
        if name == "late":
            self.events.append((at_fs, value))
        elif name == "ckdtc" and value:
            self.clocks.append(at_fs)

    async def rise(self, edges_fs):
        inputs = self.inputs
        self.dut.rise(bisect.bisect_left(edges_fs, self.rise_fs), inputs["reg_write"], inputs["reg_address"],
                      inputs["reg_write_data"])
        return self.rise_fs

    async def fall(self, edges_fs):
        fall_fs = self.rise_fs + HALF_FS
        for at_fs, value in sorted(self.events):
            if at_fs <= fall_fs:
                self.late = value
        self.events = [event for event in self.events if event[0] > fall_fs]
        for _ in (at_fs for at_fs in self.clocks if at_fs <= fall_fs):
            self.dut.ckdtc()
        self.clocks = [at_fs for at_fs in self.clocks if at_fs > fall_fs]
        self.dut.fall(self.late, bisect.bisect_left(edges_fs, fall_fs))
        self.rise_fs += PERIOD_FS
        return fall_fs

    async def input_slot(self):
        pass

    def read(self):
        return {name: getattr(self.dut, name) for name in OUTPUTS}


class Bench:
    """One case: the RTL behind port, the mirror, the analog part and the case's checks.

    decision_s fixes the time after the reference edge at which the detector's decision reaches the logic."""

    def __init__(self, port, name, parameters=None, word=31.25, seed=1, decision_s=None, start_error_s=None):
        self.port = port
        self.name = name
        self.parameters = parameters or example()
        self.word = word
        self.decision_s = decision_s
        self.mirror = logic.Logic()
        self.analog = loop.Analog(self.parameters, word, noise.SOURCES, seed)
        self.lag = self.parameters.dco.fine_lag_s
        self.step_hz = 0.0
        # A preset start holds the divider and then places its first edge start_error_s after a DTC edge, as
        # the loop bench releases it. With the word written before preset_start rises, the first code of a full
        # pipeline still comes from the reset table, so the divider is placed one edge later.
        self.start_error_s = start_error_s
        self.place_cycle = None

        self.edges_fs = []
        self.cycle = 0
        self.drawn = None
        self.rtl = {name: 0 for name in OUTPUTS}
        self.rtl["restart"] = 1
        self.rtl["divider_restart"] = 1
        self.rtl["ratio"] = 0b01
        self.history = []
        self.frequencies = []
        self.errors = []
        self.mismatches = 0
        self.first_mismatches = []
        self.unknown = set()
        self.failed_checks = []
        self.checks = 0
        self.pending_write = None
        self.read_address = None
        self.inputs = dict(rst_n=0, preset_start=0, preset_coarse=0, preset_medium=0, preset_fine=0,
                           preset_table=[0] * 17)
        self.enable_cycle = None
        self.notes = {}

    # inputs

    def write(self, address, data):
        """Register write taken at the next rising edge."""
        if self.pending_write is not None:
            raise BenchError("two writes for one edge")
        self.pending_write = (address, data)

    def set_inputs(self, **values):
        """Inputs other than the register bus, changed with it after the falling edge."""
        self.inputs.update(values)

    # one reference cycle

    def _noise(self, index):
        if index % NOISE_BLOCK == 0:
            self.drawn = self.analog.noise(NOISE_BLOCK)
        return {name: values[index % NOISE_BLOCK] for name, values in self.drawn.items()}

    def _schedule_edges(self, edges):
        port = self.port
        for edge_s, high_s in edges:
            rise = math.ceil(edge_s / FS)
            fall = math.ceil((edge_s + high_s) / FS)
            # a ckdiv edge exactly on a ckref edge would be counted by neither or both
            rise += rise % HALF_FS == 0
            fall += fall % HALF_FS == 0
            self.edges_fs.append(rise)
            port.schedule("ckdiv", 1, rise)
            port.schedule("ckdiv", 0, fall)

    def _compare(self, seen, wanted, phase):
        for name in OUTPUTS:
            value = seen[name]
            if value is None:
                self.unknown.add(name)
            if value != wanted[name]:
                self.mismatches += 1
                if len(self.first_mismatches) < KEPT:
                    shown = "x" if value is None else value
                    self.first_mismatches.append(f"edge {self.cycle} {phase} {name}: rtl {shown}, "
                                                 f"mirror {wanted[name]}")

    async def step(self):
        port, analog, mirror = self.port, self.analog, self.mirror
        drawn = self._noise(self.cycle)

        # inputs for this edge, driven 1 ns after the last falling edge
        write = (0, 0, 0) if self.pending_write is None else (1, *self.pending_write)
        self.pending_write = None
        address = write[1] if write[0] else self.cycle % 16 if self.read_address is None else self.read_address
        self.read_address = None
        if write[0] and write[1] == logic.CONTROL and write[2] & 1 and self.enable_cycle is None:
            self.enable_cycle = self.cycle
        inputs = self.inputs
        apply_inputs(mirror, inputs)
        port.drive(reg_write=write[0], reg_address=address, reg_write_data=write[2], **inputs)

        # rising edge
        before = self.rtl
        now_fs = await port.rise(self.edges_fs)
        time = now_fs * FS
        count = bisect.bisect_left(self.edges_fs, now_fs)
        mirror.rise(count, write[0], address, write[2])
        seen = port.read()
        self._compare(seen, {name: getattr(mirror, name) for name in OUTPUTS}, "rise")
        known = {name: (before[name] if seen[name] is None else seen[name]) for name in OUTPUTS}

        # dco, dtc edge, detector and divider up to the falling edge, from the RTL's outputs
        ratio = logic.RATIO_CODES[before["ratio"]]
        frequency = analog.frequency(known["coarse"], known["medium"], known["fine"], self.parameters.temperature_c,
                                     drawn["dco"]) + self.step_hz
        dtc_edge = analog.dtc_edge(time, before["dtc_code"], drawn["reference"], drawn["dtc"])
        dtc_fs = math.ceil(dtc_edge / FS)
        port.schedule("ckdtc", 1, dtc_fs)
        port.schedule("ckdtc", 0, dtc_fs + HALF_FS)
        mirror.ckdtc()
        if self.start_error_s is not None:
            if before["restart"] and not known["restart"]:
                self.place_cycle = self.cycle + loop.START_EDGE + 1
            elif self.cycle == self.place_cycle:
                analog.place(dtc_edge + self.start_error_s - analog.divider_delay[ratio], frequency, ratio)
            else:
                analog.retune(time + self.lag, frequency)
        else:
            # divider_restart takes at this ckdtc edge the restart that the RTL held at the last falling edge,
            # which the RTL's own output confirms at the next one
            if analog.dco is not None:
                analog.retune(time + self.lag, frequency)
            if before["restart"] and not analog.held:
                analog.hold(analog.restart_arrival(dtc_edge))
            elif not before["restart"] and analog.held:
                analog.release(analog.restart_arrival(dtc_edge), frequency, ratio)
        sample = analog.sample_time(dtc_edge, drawn["detector"])
        edges = analog.advance(sample, ratio, drawn["divider"])
        late = int(analog.decide(sample, frequency))
        edges += analog.advance(time + HALF_FS * FS, ratio, drawn["divider"])
        self._schedule_edges(edges)
        delay = self.decision_s
        if delay is None:
            delay = min(max(sample - time + DECISION_DELAY_S, EARLIEST_S), LATEST_S)
        port.schedule("late", late, now_fs + round(delay / FS))
        last = analog.last_ckdiv[-1]
        self.errors.append(last - dtc_edge if abs(last - dtc_edge) < HALF_FS * FS else math.nan)
        self.frequencies.append(frequency)

        # falling edge
        now_fs = await port.fall(self.edges_fs)
        mirror.fall(late, bisect.bisect_left(self.edges_fs, now_fs))
        seen = port.read()
        self._compare(seen, {name: getattr(mirror, name) for name in OUTPUTS}, "fall")
        self.rtl = {name: (known[name] if seen[name] is None else seen[name]) for name in OUTPUTS}
        self.history.append(dict(self.rtl, late=late, gain=mirror.dpd.table_gain(), state=mirror.sequencer.state))

        # divider up to the next rising edge, on the ratio that the RTL now holds
        edges = analog.advance(time + PERIOD_FS * FS, logic.RATIO_CODES[self.rtl["ratio"]], drawn["divider"])
        self._schedule_edges(edges)
        self.cycle += 1
        await port.input_slot()
        return self.rtl

    async def run(self, cycles, until=None):
        """Step up to cycles edges, or until until(outputs) holds; the edge at which it held, or None."""
        for _ in range(cycles):
            outputs = await self.step()
            if until is not None and until(outputs):
                return self.cycle - 1
        return None

    async def read_register(self, address):
        """The register at address, as reg_read_data gives it after the next rising edge."""
        self.read_address = address
        await self.step()
        return self.rtl["reg_read_data"]

    # start-up

    async def power_on(self, cycles=3):
        """Reset held for cycles edges and released between edges, as at power-up."""
        self.port.cancel()
        self.set_inputs(rst_n=0)
        await self.run(cycles)
        self.set_inputs(rst_n=1)
        await self.run(2)

    async def cold_start(self, word=None, fallback=False):
        """Word and enable written after reset; the edge count starts at the edge that takes enable."""
        await self.power_on()
        integer, fraction = logic.word_fields(self.word if word is None else word)
        self.write(logic.FRACTION, fraction)
        await self.step()
        self.write(logic.INTEGER, integer)
        await self.step()
        self.write(logic.CONTROL, 1 | (int(fallback) << 1))
        await self.step()

    # checks

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failed_checks.append(message)
        return bool(condition)

    def status_bits(self, outputs=None):
        status = (outputs or self.rtl)["status"]
        return {bit for bit in range(7) if status >> bit & 1}

    def since_enable(self, cycle):
        return None if cycle is None else cycle - self.enable_cycle

    def result(self):
        failures = list(self.failed_checks)
        if self.mismatches:
            failures.append(f"{self.mismatches} outputs differ from the mirror, first: "
                            + "; ".join(self.first_mismatches))
        return {"case": self.name, "outcome": "failed" if failures else "passed", "cycles": self.cycle,
                "checks": self.checks, "mismatches": self.mismatches, "unknown": sorted(self.unknown),
                "notes": self.notes, "failures": failures}
