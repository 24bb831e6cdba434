"""cocotb tests of velspur_logic in logic_top, one a case of cases.py; each appends its result to the record."""

import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from cases import CASES
from closed_loop import INPUT_FS, OUTPUTS, PERIOD_FS

RECORD = os.environ.get("VELSPUR_LOGIC_RECORD", "record.jsonl")
SELECTED = [name for name in os.environ.get("VELSPUR_LOGIC_CASES", "").split(",") if name]
# sim time past the case's budget before it counts as never finishing
MARGIN_EDGES = 20
PRUNE_EDGES = 64

SIGNALS = {"medium": "medium_band"}


class CocotbPort:
    """velspur_logic in Icarus, as the cases see it."""

    def __init__(self, dut):
        self.dut = dut
        self.outputs = {name: getattr(dut, SIGNALS.get(name, name)) for name in OUTPUTS}
        self.tasks = []
        self.edges = 0

    def cancel(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        self.dut.ckdiv.value = 0
        self.dut.late.value = 0

    def drive(self, **values):
        for name, value in values.items():
            if name == "preset_table":
                value = sum((entry & 0xFFF) << (12 * index) for index, entry in enumerate(value))
            getattr(self.dut, name).value = value

    async def _drive_at(self, signal, value, delay_fs):
        await Timer(delay_fs, "fs")
        signal.value = value

    def schedule(self, name, value, at_fs):
        delay = at_fs - round(get_sim_time("fs"))
        if delay <= 0:
            raise RuntimeError(f"{name} scheduled {-delay} fs in the past")
        self.tasks.append(cocotb.start_soon(self._drive_at(getattr(self.dut, name), value, delay)))

    async def rise(self, edges_fs):
        await RisingEdge(self.dut.ckref)
        await ReadOnly()
        return round(get_sim_time("fs"))

    async def fall(self, edges_fs):
        await FallingEdge(self.dut.ckref)
        await ReadOnly()
        return round(get_sim_time("fs"))

    async def input_slot(self):
        await Timer(INPUT_FS, "fs")
        self.edges += 1
        if self.edges % PRUNE_EDGES == 0:
            self.tasks = [task for task in self.tasks if not task.done()]

    def read(self):
        values = {}
        for name, handle in self.outputs.items():
            value = handle.value
            values[name] = int(value) if value.is_resolvable else None
        return values


def record(entry):
    with open(RECORD, "a") as file:
        file.write(json.dumps(entry) + "\n")


def make_test(name, function, budget):
    async def run(dut):
        try:
            bench = await function(CocotbPort(dut))
        except BaseException as error:
            # cocotb cancels a test at its timeout
            message = f"{type(error).__name__}: {error}"
            if type(error).__name__ == "CancelledError":
                message = f"stopped past its budget of {budget} edges"
            record({"case": name, "outcome": "error", "message": message})
            raise
        result = bench.result()
        record(result)
        assert result["outcome"] == "passed", "; ".join(result["failures"])
    return run


# the reset case runs first, from power-up
for _name, (_function, _budget) in CASES.items():
    if SELECTED and _name != "reset" and _name not in SELECTED:
        continue
    globals()[_name] = cocotb.test(name=_name, timeout_time=(_budget + MARGIN_EDGES) * PERIOD_FS,
                                   timeout_unit="fs")(make_test(_name, _function, _budget))
