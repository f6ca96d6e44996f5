#!/usr/bin/env python3
"""Crossings record"""

import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CROSSINGS = ["ff_hot_low", "ff_hot_high", "tt_low", "tt_high", "ss_cold_low", "ff_cold_high"]

# each block's shortest bench at every crossing, and the longer runs where a case needs them; a plain run also
# runs the rows of the RGB range, since they set RANGE through the run's parameters
RUNS = [(bench, corner, []) for bench in ("tia_loop", "bias_start", "ctle_peak", "slicer", "trim", "test_mode", "model",
                                                   "dcr_loop", "noise", "link")
        for corner in CROSSINGS]
RUNS += [("offset", corner, ["--samples", "20", "--at", "temp=27"]) for corner in ("tt_low", "tt_high")]
RUNS += [("offset", corner, ["--samples", "0"]) for corner in CROSSINGS]
RUNS += [(bench, "ff_hot_low", ["--schematic"]) for bench in ("ctle_peak", "trim", "link")]


def run_bench(bench, runs):
    """Run one bench at its corners in turn, since runs of one bench share a build folder."""
    found = []
    for corner, extra in runs:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra]
        print(f"crossings: {' '.join(command[2:])}", flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        lines = [line.strip() for line in done.stdout.splitlines()
                 if line.startswith(f"{bench} ") or line.startswith("row ")]
        if done.returncode:
            lines.append(f"failed with exit code {done.returncode}: {(done.stderr.strip() or done.stdout.strip())[-300:]}")
        found.append((" ".join(command), lines or ["printed no figure"]))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--benches", nargs="*", help="run only these, and keep the other sections of the record")
    options = parser.parse_args()

    benches = {}
    for bench, corner, extra in RUNS:
        if not options.benches or bench in options.benches:
            benches.setdefault(bench, []).append((corner, extra))
    if options.benches and set(options.benches) - set(benches):
        raise SystemExit(f"crossings: no such bench: {', '.join(sorted(set(options.benches) - set(benches)))}")
    kept = {}
    if options.benches:
        record = (ROOT / options.out).read_text().split("\n## ")
        kept = {part.split("\n", 1)[0]: "## " + part.rstrip("\n") for part in record[1:]}
    with ThreadPoolExecutor(options.jobs) as pool:
        results = dict(zip(benches, pool.map(lambda item: run_bench(*item), benches.items())))

    text = ["# Crossings", "",
            "This file is written by `scripts/crossings.py` (`make crossings`), and is not edited by hand. Each bench "
            "ran once at each crossing of the specification's ranges that the corners of the limits file leave out, "
            "on the extracted netlists of the drawn blocks, unless the command has --schematic. The crossings are defined in `crossings/crossings.toml`. Every line that a run "
            "printed is kept, with the command that made it, failures too.", "",
            "| Crossing | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|",
            "| ff_hot_low | ff | 1.62 V | 85 C | low |", "| ff_hot_high | ff | 1.62 V | 85 C | high |",
            "| tt_low | tt | 1.8 V | 27 C | low |", "| tt_high | tt | 1.8 V | 27 C | high |",
            "| ss_cold_low | ss | 1.62 V | -20 C | low |", "| ff_cold_high | ff | 1.98 V | -20 C | high |", ""]
    for bench in dict.fromkeys(bench for bench, _, _ in RUNS):
        if bench in results:
            text += [f"## {bench}", ""]
            for command, lines in results[bench]:
                text += [f"`{command}`", "", "```", *lines, "```", ""]
        elif bench in kept:
            text += [kept[bench], ""]
    Path(ROOT / options.out).write_text("\n".join(text))
    print(f"crossings: wrote {options.out}", flush=True)


if __name__ == "__main__":
    main()
