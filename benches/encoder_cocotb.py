"""Encoder cocotb bench

Runs inside Icarus under cocotb, started by benches/encoder_bench.py. Drives
rtl/encoder.sv with the cases of encoder_vectors.py and compares each code with
model/encoder.py, then checks the one-cycle latency. It writes its results, one
record a line, to the file named by ENCODER_BENCH_LOG:

| Line | Meaning |
|---|---|
| fail GROUP INDEX WHY TEXT | one failed check; WHY is rtl (RTL against model), model (model against the intended result), unknown (an x or z output) or latency |
| group GROUP checked N failed M | totals of one group |
| end checked N failed M | totals of the run, written last |

A mismatch is counted, not raised: the test fails only when the bench itself breaks.
"""

import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import encoder_vectors
from model import encoder

PERIOD_NS = 10
SETTLE_NS = 1


def pack_fine(fine):
    """Pack fine bits into a word with bit s from S_s."""
    return sum(bit << s for s, bit in enumerate(fine))


def pack_coarse(coarse):
    """Pack coarse bits into a word with bit i from the comparator on T16 (i + 1)."""
    return sum(bit << i for i, bit in enumerate(coarse))


def read_outputs(dut):
    """Return (code, ovr, unr) as integers, or None where any bit is x or z."""
    texts = [str(dut.code.value), str(dut.ovr.value), str(dut.unr.value)]
    if any(set(text) - set("01") for text in texts):
        return None
    return tuple(int(text, 2) for text in texts)


def show(result):
    """Format a result for a log line."""
    if result is None:
        return "code x ovr x unr x"
    return f"code {result[0]} ovr {result[1]} unr {result[2]}"


class Log:
    """Count checks by group and write the bench log."""

    def __init__(self, path):
        self.handle = open(path, "w")
        self.totals = {}

    def check(self, group, passed, why="", text=""):
        checked, failed = self.totals.get(group, (0, 0))
        if not passed:
            self.handle.write(f"fail {group} {checked} {why} {text}\n")
        self.totals[group] = (checked + 1, failed + (0 if passed else 1))

    def close(self):
        for group, (checked, failed) in self.totals.items():
            self.handle.write(f"group {group} checked {checked} failed {failed}\n")
        checked = sum(value[0] for value in self.totals.values())
        failed = sum(value[1] for value in self.totals.values())
        self.handle.write(f"end checked {checked} failed {failed}\n")
        self.handle.close()


async def clock(dut):
    """Drive the clock: high at each cycle's start, low at its middle."""
    while True:
        dut.clk.value = 1
        await Timer(PERIOD_NS // 2, unit="ns")
        dut.clk.value = 0
        await Timer(PERIOD_NS // 2, unit="ns")


async def reset(dut):
    """Hold reset for two cycles with the inputs low, release it at a rising edge."""
    dut.rst_n.value = 0
    dut.fine.value = 0
    dut.coarse.value = 0
    await Timer(2 * PERIOD_NS, unit="ns")
    await RisingEdge(dut.clk)
    dut.rst_n.value = 1


def apply(dut, fine, coarse):
    dut.fine.value = pack_fine(fine)
    dut.coarse.value = pack_coarse(coarse)


async def run_cases(dut, log, cases):
    """Apply one case after each rising edge, as the comparators decide; check it one edge later."""
    previous = None
    for case in cases + [None]:
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")

        # Check the case applied one cycle ago
        if previous is not None:
            model = encoder.encode(previous.fine, previous.coarse)
            rtl = read_outputs(dut)
            word = f"fine 0x{pack_fine(previous.fine):04x} coarse 0b{pack_coarse(previous.coarse):03b}"
            context = f"{previous.label} {word} model {show(model)} rtl {show(rtl)}"
            if rtl is None:
                log.check(previous.group, False, "unknown", context)
            elif rtl != tuple(model):
                log.check(previous.group, False, "rtl", context)
            elif encoder_vectors.model_disagrees(previous, model):
                log.check(previous.group, False, "model",
                          f"{context} intended {show(previous.intended)}")
            else:
                log.check(previous.group, True)
        if case is not None:
            apply(dut, case.fine, case.coarse)
        previous = case


async def run_latency(dut, log):
    """Check that the bits sampled on a falling edge show after the next rising edge, not before.

    Word A is applied after rising edge k and replaced by word B just after
    falling edge k. The output must hold the previous result P through falling
    edge k up to rising edge k + 1, then show A (not B), then B after rising
    edge k + 2.
    """
    words = encoder_vectors.latency_words()
    await RisingEdge(dut.clk)
    await Timer(SETTLE_NS, unit="ns")
    apply(dut, *words[0][:2])
    await FallingEdge(dut.clk)
    await Timer(SETTLE_NS, unit="ns")
    results = [tuple(word[2]) for word in words]
    for index in range(1, len(words) - 1, 2):
        previous, first, second = results[index - 1], results[index], results[index + 1]
        if len({previous, first, second}) != 3:
            raise ValueError(f"latency words {index - 1} to {index + 1} repeat a result")

        # Apply A after rising edge k
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        apply(dut, *words[index][:2])
        seen = read_outputs(dut)
        log.check("latency", seen == previous, "latency",
                  f"word {index} after rising edge k {show(seen)} expected {show(previous)}")

        # Replace A by B just after falling edge k
        await FallingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        seen = read_outputs(dut)
        log.check("latency", seen == previous, "latency",
                  f"word {index} after falling edge k {show(seen)} expected {show(previous)}")
        apply(dut, *words[index + 1][:2])

        # Just before rising edge k + 1 the output still holds P
        await Timer(PERIOD_NS // 2 - 2 * SETTLE_NS, unit="ns")
        seen = read_outputs(dut)
        log.check("latency", seen == previous, "latency",
                  f"word {index} before rising edge k+1 {show(seen)} expected {show(previous)}")

        # After rising edge k + 1 the output shows A
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        seen = read_outputs(dut)
        log.check("latency", seen == first, "latency",
                  f"word {index} after rising edge k+1 {show(seen)} expected {show(first)}")

        # After rising edge k + 2 the output shows B, sampled at falling edge k + 1
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        seen = read_outputs(dut)
        log.check("latency", seen == second, "latency",
                  f"word {index} after rising edge k+2 {show(seen)} expected {show(second)}")
        await FallingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")


@cocotb.test()
async def encoder_bench(dut):
    """Directed, random and latency checks of the encoder against the model."""
    log = Log(os.environ["ENCODER_BENCH_LOG"])
    cases = encoder_vectors.all_cases()
    words = encoder_vectors.latency_words()
    clock_task = cocotb.start_soon(clock(dut))

    await reset(dut)
    dut._log.info("running %d cases", len(cases))
    await run_cases(dut, log, cases)
    dut._log.info("checking latency on %d words", len(words))
    await run_latency(dut, log)
    clock_task.cancel()
    log.close()
