"""Decimator reset test"""

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import harness
import streams
from model.decimator import FULL_SCALE, RATIO


class Watch:
    """Counts unknown outputs and word errors from the first reset on."""

    def __init__(self, dut):
        self.dut = dut
        self.unknown = 0
        self.errors = 0
        self.checks = 0
        self.notes = []

    def error(self, text):
        self.errors += 1
        self.notes.append(text)
        self.dut._log.error(text)

    def look(self, where):
        """Sample both outputs and count each one that is unknown."""
        self.checks += 1
        valid, code = harness.sample(self.dut)
        for name, value in (("VALID", valid), ("CODE", code)):
            if value is None:
                self.unknown += 1
                self.dut._log.error("%s unknown %s", name, where)
        return valid, code

    def look_in_reset(self, where):
        valid, code = self.look(where)
        if valid not in (None, 0) or code not in (None, 0):
            self.error(f"outputs not cleared {where}: VALID {valid}, CODE {code}")

    async def hold_reset(self, cycles):
        """Check the outputs at both edges while RST_N stays low."""
        for _ in range(cycles):
            await RisingEdge(self.dut.CLK)
            await ReadOnly()
            self.look_in_reset("at a rising edge in reset")
            await FallingEdge(self.dut.CLK)
            await ReadOnly()
            self.look_in_reset("at a falling edge in reset")

    async def assert_reset(self, delay_ns, where):
        """Pull RST_N low delay_ns after a rising edge and check the clear at once."""
        await RisingEdge(self.dut.CLK)
        await Timer(delay_ns, unit="ns")
        self.dut.RST_N.value = 0
        await Timer(1, unit="ns")
        await ReadOnly()
        self.look_in_reset(where)
        await Timer(1, unit="ns")

    async def release(self):
        await Timer(harness.RELEASE_NS, unit="ns")
        self.dut.RST_N.value = 1

    async def constant_run(self, bits, frames, name):
        """Check that the first flagged word of a constant input is the settled one."""
        def check(edge, valid, code):
            self.unknown += (valid is None) + (code is None)

        flagged, _ = await harness.run_bits(self.dut, bits[:frames * RATIO], check)
        self.checks += frames * RATIO
        settled = FULL_SCALE * (2 * float(bits.mean()) - 1)
        expected_edges = [RATIO * frame for frame in range(2, frames + 1)]

        if sorted(flagged) != expected_edges:
            self.error(f"{name}: VALID at edges {sorted(flagged)}, expected {expected_edges}")
        if flagged:
            first = flagged[min(flagged)]
            last = flagged[max(flagged)]
            self.dut._log.info("%s: first flagged word %d, settled word %d, expected %d",
                               name, first, last, settled)
            if first != last or first != settled:
                self.error(f"{name}: first flagged word {first}, settled {last}, expected {settled:g}")


@cocotb.test()
async def outputs_known_after_reset(dut):
    harness.start_clock(dut)
    watch = Watch(dut)

    # power-up reset with BIT undriven
    dut.RST_N.value = 0
    await Timer(10, unit="ns")
    await ReadOnly()
    watch.look_in_reset("at power-up reset")
    await watch.hold_reset(4)
    await watch.release()
    dut._log.info("released from power-up reset")
    await watch.constant_run(streams.ones(5 * RATIO), 5, "ones after power-up")

    # reset mid-frame
    dut.BIT.value = 1
    for _ in range(RATIO + 45):
        await RisingEdge(dut.CLK)
    await watch.assert_reset(800, "after a mid-frame reset")
    dut.BIT.value = "X"
    await watch.hold_reset(2)
    await watch.release()
    dut._log.info("released from a mid-frame reset")
    await watch.constant_run(streams.zeros(4 * RATIO), 4, "zeros after a mid-frame reset")

    # reset pulse shorter than a clock period
    for _ in range(50):
        await RisingEdge(dut.CLK)
    await Timer(700, unit="ns")
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    watch.look_in_reset("in a short reset pulse")
    await Timer(600, unit="ns")
    dut.RST_N.value = 1
    dut._log.info("released from a short reset pulse")
    await watch.constant_run(streams.alternating(4 * RATIO).astype(int), 4, "alternating after a short pulse")

    # reset while VALID is high
    dut.BIT.value = 1
    for _ in range(RATIO - 1):
        await RisingEdge(dut.CLK)
    await RisingEdge(dut.CLK)
    await ReadOnly()
    valid, _ = watch.look("on a strobe")
    if valid != 1:
        watch.error("no strobe at the end of a frame of a running decimator")
    await Timer(100, unit="ns")
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    await ReadOnly()
    watch.look_in_reset("after a reset on the strobe")
    await watch.hold_reset(1)
    await watch.release()
    dut._log.info("released from a reset on the strobe")
    await watch.constant_run(streams.ones(3 * RATIO), 3, "ones after a reset on the strobe")

    dut._log.info("%d output samples, %d unknown outputs, %d word errors",
                  watch.checks, watch.unknown, watch.errors)
    harness.write_record("reset", {"unknown": watch.unknown, "errors": watch.errors,
                                   "checks": watch.checks, "notes": watch.notes})
    assert watch.unknown == 0, f"{watch.unknown} unknown outputs after reset"
    assert watch.errors == 0, f"{watch.errors} word errors after reset"
