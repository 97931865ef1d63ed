"""Decimator testbench helpers"""

import json
import os
from pathlib import Path

from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

PERIOD_NS = 2604
BIT_DELAY_NS = 54
RELEASE_NS = 1000


def start_clock(dut):
    Clock(dut.CLK, PERIOD_NS, unit="ns").start(start_high=False)


def unknown(signal):
    return not signal.value.is_resolvable


def sample(dut):
    """VALID and CODE as integers, or None for an unknown output."""
    valid = None if unknown(dut.VALID) else int(dut.VALID.value)
    code = None if unknown(dut.CODE) else dut.CODE.value.to_signed()
    return valid, code


async def reset(dut, cycles=3):
    """Assert RST_N between edges and release it mid-cycle."""
    await RisingEdge(dut.CLK)
    await Timer(300, unit="ns")
    dut.RST_N.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.CLK)
    await Timer(RELEASE_NS, unit="ns")
    dut.RST_N.value = 1


async def run_bits(dut, bits, on_edge=None):
    """Feed bits from a release; the first edge after it samples bits[0].

    Returns {edge: code} for every edge that flags VALID, and the number of
    edges at which an output was unknown.
    """
    flagged = {}
    unknowns = 0
    dut.BIT.value = int(bits[0])
    for edge in range(1, len(bits) + 1):
        await RisingEdge(dut.CLK)
        await ReadOnly()
        valid, code = sample(dut)
        if valid is None or code is None:
            unknowns += 1
        elif valid:
            flagged[edge] = code
        if on_edge is not None:
            on_edge(edge, valid, code)
        await Timer(BIT_DELAY_NS, unit="ns")
        if edge < len(bits):
            dut.BIT.value = int(bits[edge])
    return flagged, unknowns


def write_record(name, record):
    """Leave the counts for the bench script, if it asked for them."""
    folder = os.environ.get("STICO_DECIMATOR_RESULTS")
    if folder:
        path = Path(folder) / f"{name}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
