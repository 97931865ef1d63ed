"""Decimator against the bit-true model"""

import cocotb

import harness
import streams
from model.decimator import RATIO, sinc2


def compare(expected, flagged):
    """Mismatched, missing and extra words of one stream."""
    mismatches = sum(1 for edge, code in expected.items() if edge in flagged and flagged[edge] != code)
    missing = sum(1 for edge in expected if edge not in flagged)
    extra = sum(1 for edge in flagged if edge not in expected)
    return mismatches, missing, extra


@cocotb.test()
async def words_match_model(dut):
    harness.start_clock(dut)
    dut.RST_N.value = 1
    dut.BIT.value = 0

    record = {"streams": {}, "mismatches": 0, "missing": 0, "extra": 0, "unknown": 0, "words": 0}
    for name, bits in streams.cases().items():
        codes = sinc2(bits)
        expected = {RATIO * (index + 2): int(code) for index, code in enumerate(codes)}

        await harness.reset(dut)
        flagged, unknowns = await harness.run_bits(dut, bits)

        # count the errors of this stream
        mismatches, missing, extra = compare(expected, flagged)
        dut._log.info(
            "%-14s %6d bits, %4d words expected, %4d flagged: %d mismatched, %d missing, %d extra, %d unknown",
            name, len(bits), len(expected), len(flagged), mismatches, missing, extra, unknowns)
        record["streams"][name] = {
            "bits": len(bits), "expected": len(expected), "flagged": len(flagged),
            "mismatches": mismatches, "missing": missing, "extra": extra, "unknown": unknowns}
        record["mismatches"] += mismatches
        record["missing"] += missing
        record["extra"] += extra
        record["unknown"] += unknowns
        record["words"] += len(expected)

    failures = record["mismatches"] + record["missing"] + record["extra"] + record["unknown"]
    record["failures"] = failures
    harness.write_record("bench", record)
    assert failures == 0, f"{failures} words differ from the model"
