#!/usr/bin/env python3
"""Offset breakdown by device group"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "breakdown"
CONFIG = "crossings/crossings.toml"

# devices whose mismatch each run keeps, by cell; every other device of these models is matched
GROUPS = {
    "slicer pair": {"rx_slicer": {"xinp", "xinn"}},
    "slicer latch and clocking": {"rx_slicer": {"xlpr", "xlps", "xlnr", "xlns", "xrsr", "xrss", "xtail", "xkeep",
                                                "xckp", "xckn", "xqp1", "xqp2", "xqn1", "xqn2", "xbp1", "xbp2",
                                                "xbn1", "xbn2", "xop", "xon", "xobp", "xobn"}},
    "CTLE pair and cascodes": {"rx_ctle": {"xmpa", "xmpb", "xmca", "xmcb"}},
    "CTLE tails": {"rx_ctle": {"xmta", "xmtb"}},
    "CTLE loads": {"rx_ctle": {"xrdp", "xrdn"}},
    "CTLE bleed sinks": {"rx_ctle": {"xmbp", "xmbn", "xmbr", "xmbd"}},
    "everything else": None,
    "all": "all",
}
MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po")


def reference_run(corner, temp):
    """One signoff run of the offset bench, for its header and netlist."""
    print(f"breakdown: reference run at {corner}, {temp} C", flush=True)
    subprocess.run(["signoff", "sim", CONFIG, "offset", "--corner", corner, "--samples", "0", "--at", f"temp={temp}"],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    folders = sorted((ROOT / "build/signoff/crossings.sim.offset/spec/offset").glob(f"{corner}_temp_*"))
    if len(folders) != 1:
        raise SystemExit(f"breakdown: expected one reference folder, found {len(folders)}")
    return folders[0]


def switchable_models(header):
    """Copies of the kit's model files whose devices take their own mismatch_factor."""
    models = BUILD / "models"
    models.mkdir(parents=True, exist_ok=True)
    lines = []
    for line in header.read_text().splitlines():
        path = re.match(r'\.include\s+"?(\S+?(models_fet|models_resistors)\.spice)"?$', line)
        if path:
            text = Path(path.group(1)).read_text()
            for model in MODELS:
                text, count = re.subn(rf"^(\.subckt\s+{model}\s+\S+\s+\S+\s+\S+(\s+\S+)?\s+mult=1)\s*$",
                                      r"\1 mismatch_factor=1", text, flags=re.MULTILINE)
                if count > 1:
                    raise SystemExit(f"breakdown: {model} is defined {count} times")
            copy = models / Path(path.group(1)).name
            copy.write_text(text)
            line = f".include {copy}"
        lines.append(line)
    return lines


def group_netlist(netlist, keep):
    """The netlist with every switchable device outside the group matched."""
    lines, cell = [], None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0].lower().startswith("x") and cell and any(model in words for model in MODELS):
            inside = keep == "all" or (keep is not None and words[0].lower() in keep.get(cell, set()))
            outside_groups = keep is None and not any(
                words[0].lower() in devices.get(cell, set()) for devices in GROUPS.values() if isinstance(devices, dict))
            if not (inside or outside_groups):
                line = f"{line} mismatch_factor=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_one(group, seed, header_lines, netlist, corner, vdd, temp):
    folder = BUILD / corner / re.sub(r"\W+", "_", group) / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = [line for line in header_lines]
    header = [re.sub(r"^\.param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1", line) for line in header]
    header = [re.sub(r"^\.option seed=\d+", f".option seed={seed}", line) for line in header]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text(group_netlist(netlist, GROUPS[group]))
    environ = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(vdd), SIGNOFF_CORNER=corner,
                   SIGNOFF_TEMP=str(temp), SIGNOFF_SEED=str(seed),
                   SPICE_USERINIT_DIR=str(BUILD / "spice"))
    done = subprocess.run([sys.executable, "benches/offset.py"], cwd=ROOT, env=environ, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^offset_ua = (\S+)", done.stdout, re.MULTILINE)
    code = re.search(r"^code = (\d)", done.stdout, re.MULTILINE)
    if done.returncode or not found:
        print(f"breakdown: {group} sample {seed} failed, see {folder / 'command.log'}", flush=True)
        return None
    return float(found.group(1)), int(code.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_low")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--groups", nargs="*", default=list(GROUPS), choices=list(GROUPS))
    options = parser.parse_args()

    reference = reference_run(options.corner, options.temp)
    (BUILD / "spice").mkdir(parents=True, exist_ok=True)
    (BUILD / "spice" / ".spiceinit").write_text((ROOT / "build/signoff/crossings.sim.offset/spice/.spiceinit").read_text())
    header_lines = switchable_models(reference / "header.spice")
    if not any(".temp" in line for line in header_lines):
        raise SystemExit("breakdown: the reference header has no .temp line")
    vdd = float(re.search(r"^\.param vdd=(\S+)", (reference / "header.spice").read_text(), re.MULTILINE).group(1))
    seeds = range(1, options.samples + 1)
    with ThreadPoolExecutor(options.jobs) as pool:
        jobs = {(group, seed): pool.submit(run_one, group, seed, header_lines, reference / "cells.spice",
                                           options.corner, vdd, options.temp)
                for group in options.groups for seed in seeds}
        results = {key: job.result() for key, job in jobs.items()}

    lines = [f"Offset breakdown at {options.corner}, {options.temp:g} C, {options.samples} samples (seeds 1 to "
             f"{options.samples}), schematic", "", "| Group | Sigma (uA) | Share of the variance | Codes | Failed |",
             "|---|---|---|---|---|"]
    total = None
    for group in options.groups:
        values = [results[(group, seed)] for seed in seeds if results[(group, seed)] is not None]
        failed = options.samples - len(values)
        if len(values) < 2:
            lines.append(f"| {group} | | | | {failed} |")
            continue
        sigma = statistics.stdev(value for value, _ in values)
        if group == "all":
            total = sigma
        codes = ", ".join(str(code) for code in sorted({code for _, code in values}))
        lines.append(f"| {group} | {sigma:.3f} | SHARE_{group} | {codes} | {failed} |")
    text = "\n".join(lines)
    for group in options.groups:
        values = [results[(group, seed)][0] for seed in seeds if results[(group, seed)] is not None]
        share = f"{statistics.stdev(values) ** 2 / total ** 2 * 100:.0f}%" if total and len(values) > 1 else ""
        text = text.replace(f"SHARE_{group} ", f"{share} ")
    print(text)
    (BUILD / f"{options.corner}_{options.temp:g}.md").write_text(text + "\n")


if __name__ == "__main__":
    main()
