# Arran controller bench against the model

import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic, LogicArray
from cocotb.utils import get_sim_time

from model.arran import Converter, ideal_parameters

PERIOD = 62.5
DECISION = 10.0
PRESET = 0b10_0000_0000
VREF = 0.8
LSB = VREF / 1024
OUTPUTS = ("hold", "strobe_en", "bits", "code", "drdy")

# Falling edges counted from the release of PD or RST_N
# Two pass in the synchroniser, and the conversion's cycles start at the third. Hold rises at
# the eighth, after six cycles of sample, and DRDY at the nineteenth, after ten bit cycles.
FIRST_CYCLE = 3
FIRST_HOLD = 8
FIRST_READY = 19


def number(value):
    """Value of a signal, or None where a bit is unknown."""
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if isinstance(value, LogicArray) else int(value)


def code_inputs(rng):
    """Inputs at both ends of the scale, beyond it, and across it."""
    ends = [-0.05, -0.001, 0.0, 0.5 * LSB, 1.5 * LSB, 2.5 * LSB, 511.5 * LSB, 512 * LSB,
            1021.5 * LSB, 1022.5 * LSB, 1023.5 * LSB, VREF, VREF + 0.001, VREF + 0.05]
    return ends + [rng.uniform(-0.02, VREF + 0.02) for _ in range(160)]


class Board:
    """Expected outputs of the controller, advanced at every falling edge."""

    def __init__(self, dut, converter, rng):
        self.dut = dut
        self.converter = converter
        self.rng = rng
        self.idle = random.Random(2)
        self.group = "start"
        self.checks = 0
        self.failures = 0
        self.group_failures = {}
        self.messages = 0

        self.pd = 0
        self.reset = True
        self.edges = 0
        self.code = 0
        self.pending = None
        self.held = None
        self.inputs = []
        self.drdy_kept = False
        self.completed = 0
        self.observed_ready = 0
        self.last_fall = None
        self.last_sleep = None
        self.release_edges = None
        self.hold_edge = None
        self.strobes_in_sleep = 0

    # Bookkeeping
    def check(self, ok, message):
        self.checks += 1
        if ok:
            return
        self.failures += 1
        self.group_failures[self.group] = self.group_failures.get(self.group, 0) + 1
        if self.messages < 40:
            self.messages += 1
            print(f"logic: FAIL at {get_sim_time('ns'):.2f} ns ({self.group}): {message}", flush=True)

    @property
    def asleep(self):
        return self.reset or self.pd == 1

    @property
    def phase(self):
        if self.asleep or self.edges < FIRST_CYCLE:
            return None
        return (self.edges - FIRST_CYCLE) % 16

    # Stimulus
    # A conversion that has reached DRDY is complete, so PD asserted in the DRDY cycle must
    # still leave a pulse of one whole cycle. RST_N clears it at once.
    def set_pd(self, level):
        if level and not self.asleep and self.expected()["drdy"]:
            self.drdy_kept = True
        self.pd = level
        self.dut.pd.value = level
        self.mark_sleep(level)

    def set_reset(self, asserted):
        self.reset = asserted
        self.dut.rst_n.value = 0 if asserted else 1
        if asserted:
            self.code = 0
            self.drdy_kept = False
        self.mark_sleep(asserted)

    def mark_sleep(self, asserted):
        if asserted:
            self.last_sleep = get_sim_time("ns")
            self.pending = None
            self.held = None
        self.edges = 0
        self.release_edges = None if asserted else 0
        self.hold_edge = None

    def next_input(self):
        if self.inputs:
            return self.inputs.pop(0)
        return self.rng.uniform(0.0, VREF)

    # Edge
    def falling_edge(self):
        self.last_fall = get_sim_time("ns")
        self.drdy_kept = False
        if self.asleep:
            self.edges = 0
            return
        self.edges += 1
        if self.release_edges is not None:
            self.release_edges += 1
        phase = self.phase
        if phase == 5:
            self.held = self.next_input()
            self.pending = self.converter.convert(self.held)
        if phase == 0 and self.edges > FIRST_CYCLE:
            self.code = self.pending
            self.completed += 1

    def expected(self):
        phase = self.phase
        drdy = 1 if self.drdy_kept else 0
        if phase is None:
            return {"hold": 0, "strobe_en": 0, "bits": PRESET, "code": self.code, "drdy": drdy}
        bits = PRESET
        if phase >= 6:
            step = phase - 6
            decided = ~((1 << (10 - step)) - 1) & 0x3FF
            bits = (self.pending & decided) | 1 << (9 - step)
        if phase == 0 and self.edges > FIRST_CYCLE:
            drdy = 1
        return {"hold": int(phase >= 5), "strobe_en": int(phase >= 6), "bits": bits,
                "code": self.code, "drdy": drdy}

    def compare(self, where):
        expected = self.expected()
        for name in OUTPUTS:
            value = number(getattr(self.dut, name).value)
            self.check(value == expected[name], f"{where}: {name} = {value}, expected {expected[name]}")

    def observe_hold(self):
        """Count the falling edges from a release to the first hold."""
        if self.release_edges is None or self.hold_edge is not None:
            return
        if number(self.dut.hold.value) == 1:
            self.hold_edge = self.release_edges
            self.check(self.hold_edge == FIRST_HOLD,
                       f"first hold {self.hold_edge} falling edges after release, expected {FIRST_HOLD}")


async def monitor(dut, board):
    """Compare every output after each falling edge and at each rising edge."""
    while True:
        await FallingEdge(dut.clk)
        board.falling_edge()
        await ReadOnly()
        board.compare("after the falling edge")
        board.observe_hold()
        await RisingEdge(dut.clk)
        await ReadOnly()
        board.compare("at the rising edge")


async def comparator(dut, board):
    """Answer each strobe with the model's decision, and anything else between strobes."""
    while True:
        await RisingEdge(dut.clk)
        enabled = number(dut.strobe_en.value) == 1
        if enabled and board.asleep:
            board.strobes_in_sleep += 1
        strobe = enabled and board.pd == 0
        decision = board.idle.randint(0, 1)
        bits = number(dut.bits.value)
        if strobe and bits is not None:
            vin = board.held if board.held is not None else 0.0
            decision = board.converter.decide(board.converter.top_plate(vin, bits))
        dut.cmp.value = Logic("X")
        await Timer(DECISION, unit="ns")
        dut.cmp.value = decision


async def ready_pulses(dut, board):
    """Time each DRDY pulse."""
    rise = None
    while True:
        await dut.drdy.value_change
        await ReadOnly()
        now = get_sim_time("ns")
        value = number(dut.drdy.value)
        if value is None:
            board.check(False, "DRDY is unknown")
            continue
        if value == 1:
            rise = now
            board.observed_ready += 1
        elif rise is not None:
            if not (board.reset and board.last_sleep == now):
                board.check(abs(now - rise - PERIOD) < 1e-6, f"DRDY high for {now - rise:.2f} ns")
            rise = None


async def steady(dut, name, board):
    """Outputs change only on a falling edge or when PD or RST_N is asserted."""
    while True:
        await getattr(dut, name).value_change
        now = get_sim_time("ns")
        board.check(now in (board.last_fall, board.last_sleep), f"{name} changed between edges")


async def cycle_edge(dut, board, phase):
    """Wait for the falling edge that starts a given cycle of a running conversion."""
    while True:
        await FallingEdge(dut.clk)
        await ReadOnly()
        if board.phase == phase and board.edges > FIRST_READY:
            return


async def completed_after(dut, board, count):
    while board.completed < count:
        await FallingEdge(dut.clk)
    await ReadOnly()


async def pulse(dut, board, setter, start, width):
    """Assert PD or RST_N start ns after a falling edge for width ns, then await a conversion."""
    await Timer(start, unit="ns")
    setter(1)
    settle = min(1.0, width / 2)
    await Timer(settle, unit="ns")
    board.compare("while asserted")
    await Timer(width - settle, unit="ns")
    setter(0)
    await completed_after(dut, board, board.completed + 1)


@cocotb.test()
async def controller(dut):
    rng = random.Random(1)
    converter = Converter(ideal_parameters(), seed=1)
    board = Board(dut, converter, rng)

    # Start in reset
    dut.pd.value = 0
    dut.rst_n.value = 0
    dut.cmp.value = 0
    Clock(dut.clk, PERIOD, unit="ns").start(start_high=False)
    cocotb.start_soon(monitor(dut, board))
    cocotb.start_soon(comparator(dut, board))
    cocotb.start_soon(ready_pulses(dut, board))
    for name in OUTPUTS:
        cocotb.start_soon(steady(dut, name, board))
    await Timer(3 * PERIOD + PERIOD / 4, unit="ns")
    board.compare("in reset")

    # Convert the code set
    board.group = "codes"
    inputs = code_inputs(rng)
    codes = {converter.convert(vin) for vin in inputs}
    board.check({0, 1, 1022, 1023} <= codes, "the input set misses an end code")
    board.inputs = list(inputs)
    board.set_reset(False)
    await completed_after(dut, board, len(inputs))
    report(board, f"{len(inputs)} inputs converted")

    # Assert PD in every cycle, in each phase
    board.group = "pd_every_cycle"
    for phase in range(16):
        for offset in (PERIOD / 4, 3 * PERIOD / 4):
            await cycle_edge(dut, board, phase)
            await pulse(dut, board, board.set_pd, offset, 2.5 * PERIOD)
    report(board, "PD asserted in each of the 16 cycles, in both phases")

    # Assert RST_N in every cycle and release it in each phase
    board.group = "reset_every_cycle"
    for phase in range(16):
        for width in (1.5 * PERIOD, 2 * PERIOD):
            await cycle_edge(dut, board, phase)
            await pulse(dut, board, board.set_reset, PERIOD / 4, width)
    report(board, "RST_N asserted in each of the 16 cycles, released in both phases")

    # Pulse PD for less than a cycle
    board.group = "pd_short"
    shapes = [(PERIOD * 0.25, 2.0), (PERIOD * 0.625, 2.0), (PERIOD * 0.375, 15.0),
              (PERIOD * 0.875, 15.0), (PERIOD * 0.25, PERIOD - 5.0)]
    for phase in (0, 3, 5, 6, 10, 15):
        for start, width in shapes:
            await cycle_edge(dut, board, phase)
            await pulse(dut, board, board.set_pd, start, width)
    report(board, "PD pulses shorter than a cycle")

    # Pulse PD for one to three cycles
    board.group = "pd_cycles"
    for phase in (0, 6, 15):
        for cycles in (1, 2, 3):
            for start in (PERIOD / 4, 3 * PERIOD / 4):
                await cycle_edge(dut, board, phase)
                await pulse(dut, board, board.set_pd, start, cycles * PERIOD)
    report(board, "PD pulses of one to three cycles")

    # Account for every DRDY
    board.group = "totals"
    await Timer(PERIOD, unit="ns")
    board.check(board.observed_ready == board.completed,
                f"{board.observed_ready} DRDY pulses for {board.completed} completed conversions")
    board.check(board.strobes_in_sleep == 0, f"{board.strobes_in_sleep} strobes in PD or reset")
    report(board, "done")
    write_result(board)


def report(board, what):
    print(f"logic: {what}: {board.completed} conversions, {board.checks} checks, "
          f"{board.failures} failed so far", flush=True)


def write_result(board):
    lines = [f"checks = {board.checks}", f"failures = {board.failures}"]
    lines += [f"failures.{group} = {count}" for group, count in sorted(board.group_failures.items())]
    Path(os.environ["ARRAN_LOGIC_RESULT"]).write_text("\n".join(lines) + "\n")
