import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import LogicArray

PERIOD_NS = 20.0
ACCESS_NS = 8.0
SETTLE_NS = 200.0
WORDS = 16
WIDTH = 16
ALL_KNOWN = (1 << WIDTH) - 1


def moment(low, high):
    return random.uniform(low, high)


async def wait_ns(time):
    await Timer(round(time * 1000), unit="ps")


def bits(value, known=ALL_KNOWN):
    return "".join(
        ("1" if value >> bit & 1 else "0") if known >> bit & 1 else "X"
        for bit in reversed(range(WIDTH))
    )


class Scoreboard:
    """Expected words and output of the macro, and the tally of checks."""

    def __init__(self, log):
        self.log = log
        self.words = [(0, 0)] * WORDS  # (value, known bits)
        self.dout = bits(0, 0)
        self.generation = 0  # a reset drops the checks still pending
        self.checks = 0
        self.failures = 0

    def write(self, address, value):
        self.words[address] = (value, ALL_KNOWN)

    def cut_write(self, address, old, new):
        value, known = old
        self.words[address] = (value, known & ~(value ^ new))

    def read(self, address):
        self.dout = bits(*self.words[address])

    def check(self, seen, expected, what):
        self.checks += 1
        seen = str(seen).upper()
        if seen != expected:
            self.failures += 1
            if self.failures <= 20:
                self.log.error("%s: DOUT %s, expected %s", what, seen, expected)


class Macro:
    """Drives the pins one cycle at a time. Every method starts and ends on a
    rising edge of CLK; inputs change at a random time inside the cycle, often
    in the high phase of the access before."""

    def __init__(self, dut, board):
        self.dut = dut
        self.board = board

    def idle_inputs(self):
        self.dut.EN.value = 0
        self.dut.WE.value = random.getrandbits(1)
        self.dut.ADDR.value = random.getrandbits(4)
        self.dut.DIN.value = random.getrandbits(WIDTH)

    async def access(self, enable, write, address, data, what, expect=None):
        await wait_ns(moment(0.5, PERIOD_NS - 2.0))
        self.dut.EN.value = enable
        self.dut.WE.value = write
        self.dut.ADDR.value = address
        self.dut.DIN.value = data
        await RisingEdge(self.dut.CLK)
        if expect is not None:
            self.board.dout = expect
        elif enable == 1 and write == 1:
            self.board.write(address, data)
        elif enable == 1:
            self.board.read(address)
        cocotb.start_soon(self.watch(self.board.dout, what, self.board.generation))

    async def watch(self, expected, what, generation):
        await wait_ns(ACCESS_NS + 0.5)
        if generation == self.board.generation:
            self.board.check(self.dut.DOUT.value, expected, f"{what}, after the access time")
        await wait_ns(PERIOD_NS - ACCESS_NS - 1.0)
        if generation == self.board.generation:
            self.board.check(self.dut.DOUT.value, expected, f"{what}, before the next edge")

    async def write(self, address, data):
        await self.access(1, 1, address, data, f"write {address}")

    async def read(self, address):
        await self.access(1, 0, address, random.getrandbits(WIDTH), f"read {address}")

    async def idle(self):
        await self.access(0, random.getrandbits(1), random.getrandbits(4),
                          random.getrandbits(WIDTH), "idle")

    async def reset(self, low_ns, settle=True):
        """RST_N low wherever the bench is in the cycle, held, released, and
        (unless told otherwise) left until the bias has settled."""
        self.board.generation += 1
        self.dut.RST_N.value = 0
        self.board.dout = bits(0)
        await wait_ns(1.0)
        self.board.check(self.dut.DOUT.value, self.board.dout, "reset")
        self.idle_inputs()
        await wait_ns(low_ns)
        self.board.check(self.dut.DOUT.value, self.board.dout, "held in reset")
        self.dut.RST_N.value = 1
        if settle:
            await wait_ns(SETTLE_NS + 5.0)
            self.board.check(self.dut.DOUT.value, self.board.dout, "after release")
        await RisingEdge(self.dut.CLK)


async def start(dut):
    random.seed(int(os.environ.get("SEQ_BENCH_SEED", "1")))
    board = Scoreboard(dut._log)
    macro = Macro(dut, board)
    dut.RST_N.value = 0
    dut.IREF.value = 0
    dut.TRIM.value = 5
    macro.idle_inputs()
    cocotb.start_soon(Clock(dut.CLK, PERIOD_NS, unit="ns").start(start_high=False))
    await wait_ns(3 * PERIOD_NS + 3.0)
    board.check(dut.DOUT.value, bits(0), "in reset from power-up")
    dut.IREF.value = 1
    await wait_ns(5.0)
    dut.RST_N.value = 1
    board.dout = bits(0)
    await wait_ns(SETTLE_NS + 5.0)
    await RisingEdge(dut.CLK)
    return macro, board


def record(board, name):
    folder = os.environ.get("SEQ_BENCH_RESULTS")
    if folder:
        with open(os.path.join(folder, f"{name}.json"), "w") as stream:
            json.dump({"checks": board.checks, "failures": board.failures}, stream)


# TRAFFIC

@cocotb.test()
async def traffic(dut):
    macro, board = await start(dut)

    # every word written, then read back
    for address in range(WORDS):
        await macro.write(address, random.getrandbits(WIDTH))
    for address in range(WORDS):
        await macro.read(address)

    # write then read the same address, back to back
    for _ in range(40):
        address = random.randrange(WORDS)
        await macro.write(address, random.getrandbits(WIDTH))
        await macro.read(address)

    # reads after writes of other words, and the reverse
    for _ in range(40):
        first, second = random.sample(range(WORDS), 2)
        await macro.read(first)
        await macro.write(second, random.getrandbits(WIDTH))
        await macro.read(first)

    # random traffic with idle cycles
    for _ in range(600):
        kind = random.random()
        if kind < 0.35:
            await macro.write(random.randrange(WORDS), random.getrandbits(WIDTH))
        elif kind < 0.75:
            await macro.read(random.randrange(WORDS))
        else:
            for _ in range(random.randint(1, 4)):
                await macro.idle()

    # reset in the middle of traffic, in either phase and in reads
    for _ in range(12):
        for _ in range(random.randint(2, 6)):
            if random.random() < 0.5:
                await macro.write(random.randrange(WORDS), random.getrandbits(WIDTH))
            else:
                await macro.read(random.randrange(WORDS))
        await macro.read(random.randrange(WORDS))
        await wait_ns(moment(0.2, PERIOD_NS - 0.5))
        await macro.reset(moment(5.0, 100.0))
        for address in random.sample(range(WORDS), 4):
            await macro.read(address)

    # reset that cuts a write short
    for _ in range(6):
        address = random.randrange(WORDS)
        data = random.getrandbits(WIDTH)
        old = board.words[address]
        await macro.write(address, data)
        await wait_ns(moment(1.0, 8.0))
        await macro.reset(moment(5.0, 50.0))
        board.cut_write(address, old, data)
        await macro.read(address)
        await macro.write(address, random.getrandbits(WIDTH))
        await macro.read(address)

    record(board, "traffic")


# MISUSE

@cocotb.test()
async def misuse(dut):
    macro, board = await start(dut)
    unknown = bits(0, 0)
    for address in range(WORDS):
        await macro.write(address, random.getrandbits(WIDTH))

    # a read 40 to 60 ns after release
    await wait_ns(3.0)
    await macro.reset(20.0, settle=False)
    await macro.access(1, 0, 3, 0, "read 40 to 60 ns after release", expect=unknown)
    for _ in range(11):
        await macro.idle()
    await macro.read(5)

    # a read with IREF off, then again once the bias has settled
    await macro.idle()
    dut.IREF.value = 0
    await macro.access(1, 0, 5, 0, "read with IREF off", expect=unknown)
    await macro.idle()
    dut.IREF.value = 1
    for _ in range(11):
        await macro.idle()
    await macro.read(5)

    # a read of an unknown address
    await macro.access(1, 0, LogicArray("01XX"), 0, "read of an unknown address", expect=unknown)
    await macro.read(6)

    # an unknown enable with WE high: the output and the word that it names
    old = board.words[9]
    await macro.access(LogicArray("X"), 1, 9, 0x1234, "unknown enable", expect=unknown)
    board.cut_write(9, old, 0x1234)
    await macro.read(9)
    await macro.idle()

    record(board, "misuse")
