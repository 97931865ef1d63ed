#!/usr/bin/env python3
"""Channel waveform plot"""

# Generator of doc/channel_200na.png, from the +200 nA step of a channel run:
#   python3 doc/plot_channel.py build/signoff/stico/spec/channel/tt/step_+200na.txt "CI run of revision REV"

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import meas  # noqa: E402

NAMES = ["v(clk)", "v(we)", "v(xch.vint)", "v(xch.sum)", "v(xch.d)"]
FIRST_CYCLE = 100
CYCLES = 8


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py STEP_DATA RUN")
    time, signals = meas.read_wrdata(sys.argv[1], NAMES)
    clock = meas.crossings(time, signals["v(clk)"], 0.6, rising=True)
    start, stop = clock[FIRST_CYCLE], clock[FIRST_CYCLE + CYCLES]
    window = (time >= start) & (time <= stop)
    micro = (time[window] - start) * 1e6

    # draw the loop nodes and the electrode
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(micro, signals["v(xch.vint)"][window], label="VINT")
    axes[0].plot(micro, signals["v(xch.sum)"][window], label="SUM")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(micro, signals["v(clk)"][window], label="CLK", color="grey")
    axes[1].plot(micro, signals["v(xch.d)"][window], label="D")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right")
    axes[2].plot(micro, (signals["v(we)"][window] - 0.8) * 1e3, color="tab:red")
    axes[2].set_ylabel("WE - VSET (mV)")
    axes[2].set_xlabel("time from clock edge %d (us)" % FIRST_CYCLE)
    figure.suptitle(f"Channel at +200 nA, typical corner, core extracted\n{sys.argv[2]}", fontsize=10)
    figure.tight_layout()
    output = Path(__file__).resolve().parent / "channel_200na.png"
    figure.savefig(output, dpi=80)
    print(f"plot_channel: wrote {output}")


if __name__ == "__main__":
    main()
