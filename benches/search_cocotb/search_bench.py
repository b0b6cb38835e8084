"""cocotb bench of kaods_search around the model: detector settling, comparator at the falling edge."""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from cases import CORNERS, Detector, expected, load_params, thresholds

PERIOD_PS = 1000
SEED = 20261222
LIMIT_EDGES = 60
# cycles after en rises at which en falls again, then cycles held low
DROPS = [(1, 2), (3, 1), (9, 1), (10, 4), (17, 2), (26, 1), (33, 3), (41, 1)]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.detector = None
        self.trip = None
        self.cases = 0
        self.checks = 0
        self.failures = []

    def check(self, label, ok, detail):
        self.checks += 1
        if not ok:
            self.failures.append(f"{label}: {detail}")
            self.dut._log.error("FAIL %s: %s", label, detail)

    async def comparator(self):
        # decide at every falling edge from the code that the search has driven since the last rising edge
        while True:
            await FallingEdge(self.dut.clk)
            now_ns = cocotb.utils.get_sim_time("ns")
            if self.detector is None:
                continue
            code = self.dut.code.value
            if not code.is_resolvable:
                self.dut.dec.value = 0
                continue
            self.detector.step(int(code), now_ns - PERIOD_PS / 2000)
            self.dut.dec.value = int(self.detector.level(now_ns) > self.trip)

    def use(self, corner, threshold):
        now_ns = cocotb.utils.get_sim_time("ns")
        code = self.dut.code.value
        start = int(code) if code.is_resolvable else 15
        self.detector = Detector(corner["amp_v"], corner["tau_ns"], corner["delay_ns"], start, now_ns)
        self.trip = threshold

    async def raise_en(self, phase_ps):
        await RisingEdge(self.dut.clk)
        await Timer(phase_ps, "ps")
        self.dut.en.value = 1

    async def lower_en(self, phase_ps):
        await RisingEdge(self.dut.clk)
        await Timer(phase_ps, "ps")
        self.dut.en.value = 0

    async def finish(self, label, want):
        """Edges from en to done, then the result against the model's search."""
        edges = 0
        while edges < LIMIT_EDGES:
            await RisingEdge(self.dut.clk)
            edges += 1
            await ReadOnly()
            if self.dut.done.value.is_resolvable and int(self.dut.done.value) == 1:
                break
        self.cases += 1
        done = self.dut.done.value
        self.check(label, done.is_resolvable and int(done) == 1, f"done not seen within {LIMIT_EDGES} cycles")
        code, fail = self.dut.code.value, self.dut.fail.value
        self.check(label, code.is_resolvable and int(code) == want.code, f"code {code}, model {want.code}")
        self.check(label, fail.is_resolvable and int(fail) == int(want.fail), f"fail {fail}, model {int(want.fail)}")
        self.check(label, edges == want.cycles, f"{edges} cycles from en to done, model {want.cycles}")

    async def cleared(self, label):
        # done falls two edges after en, once through the synchroniser
        for _ in range(2):
            await RisingEdge(self.dut.clk)
        await ReadOnly()
        done = self.dut.done.value
        self.check(label, done.is_resolvable and int(done) == 0, "done still high two cycles after en fell")

    async def release(self, label, rng):
        await Timer(5 * PERIOD_PS, "ps")
        await self.lower_en(rng.randrange(10, PERIOD_PS - 10))
        for _ in range(3):
            await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.check(label, self.dut.done.value.is_resolvable and int(self.dut.done.value) == 0, "done still high after en fell")
        await Timer(1, "ps")


@cocotb.test()
async def search_against_model(dut):
    table = load_params(os.environ["KAODS_SEARCH_PARAMS"])
    rng = random.Random(SEED)
    bench = Bench(dut)

    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    dut.en.value = 0
    dut.dec.value = 0
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    cocotb.start_soon(bench.comparator())

    for name in CORNERS:
        corner = table[name]
        outcomes = set()
        for kind, threshold in thresholds(corner["amp_v"], corner["trip_v"]):
            want = expected(corner["amp_v"], threshold)
            outcomes.add(want.lowest)
            label = f"{name} {kind} thr {threshold:.4f} V lowest {want.lowest}"
            bench.use(corner, threshold)
            await bench.raise_en(rng.randrange(10, PERIOD_PS - 10))
            await bench.finish(label, want)
            await bench.release(label, rng)
        bench.check(f"{name} outcomes", len(outcomes) == 17, f"outcomes seen {sorted(outcomes)}")

        # en dropped and raised again mid-search: the new search starts from scratch
        want = expected(corner["amp_v"], corner["trip_v"])
        for after, low_cycles in DROPS:
            label = f"{name} en dropped {after} cycles in for {low_cycles}"
            bench.use(corner, corner["trip_v"])
            await bench.raise_en(rng.randrange(10, PERIOD_PS - 10))
            for _ in range(after - 1):
                await RisingEdge(dut.clk)
            await bench.lower_en(rng.randrange(10, PERIOD_PS - 10))
            cocotb.start_soon(bench.cleared(label))
            for _ in range(low_cycles):
                await RisingEdge(dut.clk)
            await bench.raise_en(rng.randrange(10, PERIOD_PS - 10))
            await bench.finish(label, want)
            await bench.release(label, rng)

    result = {"cases": bench.cases, "checks": bench.checks, "failures": len(bench.failures),
              "failed": bench.failures}
    with open(os.environ["KAODS_COCOTB_RESULT"], "w") as out:
        json.dump(result, out, indent=1)
    assert not bench.failures, f"{len(bench.failures)} failed checks"
