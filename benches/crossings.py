#!/usr/bin/env python3
"""Stico crossings"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/stico.toml"
KIT_MODELS = "/ihp-sg13g2/libs.tech/ngspice/models/"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Each crossing is run from the deck that signoff writes at its base corner,
# with the model sections, temperature and supply rewritten. The passives
# are set apart from the MOS corner, which signoff's corners cannot do.
CROSSINGS = {
    "ss_cold_bcs": {"base": "slow", "mos": "ss", "passives": "bcs", "temp": -20, "vdd": 1.08},
    "ff_hot_low": {"base": "fast", "mos": "ff", "passives": "bcs", "temp": 85, "vdd": 1.08},
    "ff_hot_wcs": {"base": "fast", "mos": "ff", "passives": "wcs", "temp": 85, "vdd": 1.32},
}
BLOCK_BENCHES = ["integrator_op", "integrator_tran", "bias_op", "startup", "dac_step", "conveyor_stb",
                 "integrator_stb", "comparator_tran"]
CHANNEL_STEPS = "0,250,-250"


def header_lines(crossing):
    """Model, temperature and supply lines for one crossing."""
    mos, passives = crossing["mos"], crossing["passives"]
    models = os.environ.get("PDK_ROOT", "/opt/pdk") + KIT_MODELS
    return [
        f"* crossing: {mos}, {crossing['vdd']} V, {crossing['temp']} C, passives {passives}",
        f".lib {models}cornerMOSlv.lib mos_{mos}",
        f".lib {models}cornerMOShv.lib mos_{mos}",
        f".lib {models}cornerRES.lib res_{passives}",
        f".lib {models}cornerCAP.lib cap_{passives}",
        f".lib {models}cornerHBT.lib hbt_{passives}",
        f".lib {models}cornerDIO.lib dio_{mos}",
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
    ]


def rewrite(deck_text, crossing):
    """Replace the corner lines of a deck that signoff wrote."""
    kept = [line for line in deck_text.splitlines()
            if not (line.startswith(".lib ") or line.startswith(".temp ") or line.startswith(".param vdd=")
                    or line.startswith("* run at"))]
    return "\n".join(header_lines(crossing) + kept) + "\n"


def signoff_sim(bench, corner):
    """Let signoff write and run a bench at a corner; return its run folder."""
    out = Path("build") / "signoff" / f"crossings.{bench}.{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / out / "spec" / bench / corner
    if not (folder / "run.sp").exists():
        raise RuntimeError(f"signoff wrote no deck for {bench} at {corner}:\n{done.stdout[-2000:]}")
    return folder


def figures(text):
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def run_block(bench, name, crossing, out, written):
    # write each deck once per base corner, since both fast crossings use it
    key = (bench, crossing["base"])
    if key not in written:
        try:
            written[key] = signoff_sim(*key)
        except RuntimeError as error:
            return bench, f"failed ({error})", []
    source = written[key]
    folder = out / name / bench
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(rewrite(deck.read_text(), crossing))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    status = "ran" if done.returncode == 0 else f"failed (exit {done.returncode})"
    return bench, status, figures(done.stdout)


def run_channel(name, crossing, out, vset):
    """Run the channel bench at one crossing through a header of its own."""
    folder = out / name / f"channel_vset_{vset}"
    folder.mkdir(parents=True, exist_ok=True)
    # the noise bench instantiates all five blocks, so its cells.spice holds them
    base = signoff_sim("noise", crossing["base"])
    init = base.parents[2] / "spice" / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    options = next(line for line in (base / "run.sp").read_text().splitlines() if line.startswith(".option"))
    stdcells = next(line for line in (base / "run.sp").read_text().splitlines() if "sg13g2_stdcell" in line)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines(crossing) + [options, stdcells]) + "\n")
    netlist = folder / "cells.spice"
    shutil.copy(base / "cells.spice", netlist)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD=str(crossing["vdd"]), SIGNOFF_CORNER=name)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py"), "--steps", CHANNEL_STEPS,
                           "--cycles", "64", "--settle", "16", "--vset", str(vset)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "channel.log").write_text(done.stdout + done.stderr)
    status = "ran" if done.returncode == 0 else f"failed (exit {done.returncode})"
    return f"channel at VSET {vset} V", status, figures(done.stdout)


def report(name, bench, status, found):
    values = ", ".join(f"{key}={value:.4g}" for key, value in found) or "no figures"
    print(f"crossings: {name} {bench} {status}: {values}", flush=True)
    return status != "ran"


def main():
    parser = argparse.ArgumentParser(description="Stico block benches at the crossings")
    parser.add_argument("--only", help="one crossing")
    parser.add_argument("--benches", default=",".join(BLOCK_BENCHES))
    parser.add_argument("--channel", action="store_true", help="also the channel at VSET 0.75 V at ss_cold_bcs")
    parser.add_argument("--jobs", type=int, default=2, help="block benches run side by side")
    args = parser.parse_args()
    out = ROOT / "build" / "crossings"
    names = [args.only] if args.only else list(CROSSINGS)
    failed = 0
    written = {}
    for name in names:
        crossing = CROSSINGS[name]
        print(f"crossings: {name}: {crossing}", flush=True)

        # block benches, side by side
        benches = [bench for bench in args.benches.split(",") if bench]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for result in pool.map(lambda bench: run_block(bench, name, crossing, out, written), benches):
                failed += report(name, *result)
        if args.channel and name == "ss_cold_bcs":
            failed += report(name, *run_channel(name, crossing, out, 0.75))
    print(f"crossings: {failed} runs failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
