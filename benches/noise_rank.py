#!/usr/bin/env python3
"""Stico noise contributions"""

import collections
import os
import re
import sys
from pathlib import Path

# ngspice names each device's integrated input noise inoise_total_<device>
# and adds one entry per noise source with a suffix. The r3_cmc resistor
# model's "body ..." entries carry a wrong transfer (values near 1 A), so
# only its plain entry is read.
SOURCE_SUFFIX = re.compile(
    r"_(flicker|thermal|idid|ididedge|ibd|ibs|igd|igig|igs|igb|rbulk|rdrain|rsource|rgate|rwell|rs|rd|shot|1overf)$")


class RawError(Exception):
    pass


def read_ascii_raw(path):
    """Return the first point of an ASCII raw file as {name: value}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise RawError(f"{path} is not an ASCII raw file") from error
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(fields[2])
    words = " ".join(lines[values_at + 1:]).split()
    try:
        values = [float(word) for word in words[1:1 + count]]
    except ValueError as error:
        raise RawError(f"{path}: bad value") from error
    if len(values) != count:
        raise RawError(f"{path}: {len(values)} values for {count} variables")
    return dict(zip(names, values))


def contributions(variables):
    """Input-referred noise of each device in A rms, and the total."""
    total_name = "i(inoise_total)"
    if total_name not in variables:
        raise RawError("no inoise_total in the integrated noise")
    devices = collections.defaultdict(float)
    for name, value in variables.items():
        match = re.fullmatch(r"i\(inoise_total_(.+)\)", name)
        if not match:
            continue
        device = match.group(1)
        if " " in device or SOURCE_SUFFIX.search(device):
            continue
        device = re.sub(r"^[nr]\.", "", device)
        device = re.sub(r"\.n?sg13_lv_[np]mos$|\.nr1$|\.r1$", "", device)
        devices[device] += value * value
    return {name: power ** 0.5 for name, power in devices.items()}, variables[total_name]


def report(path, title, count):
    devices, total = contributions(read_ascii_raw(path))
    summed = sum(value * value for value in devices.values()) ** 0.5

    # the device sum must account for the total, or the parse missed sources
    if abs(summed - total) > 0.02 * total:
        raise RawError(f"{path.name}: devices sum to {summed * 1e12:.1f} pA against {total * 1e12:.1f} pA")
    blocks = collections.defaultdict(float)
    for name, value in devices.items():
        blocks[name.rsplit(".", 1)[0] if "." in name else name] += value * value
    shares = ", ".join(f"{name} {power ** 0.5 * 1e12:.1f}" for name, power in
                       sorted(blocks.items(), key=lambda item: -item[1]))
    print(f"noise, {title}: {total * 1e12:.1f} pA rms input-referred; by block (pA): {shares}")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:count]:
        print(f"noise, {title}: {name:32s} {value * 1e12:8.2f} pA")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    count = int(sys.argv[1]) if len(sys.argv) > 1 else 12
    try:
        report(folder / "noise_int.raw", "both DAC halves", count)
        report(folder / "noise_sink.raw", "sink half alone", count)
    except RawError as error:
        sys.exit(f"noise_rank: {error}")


if __name__ == "__main__":
    main()
