#!/usr/bin/env python3
"""BIST logic simulation bench"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import bist  # noqa: E402

DESIGN = Path("rtl/rx_bist.sv")
TESTBENCH = Path("rtl/tb/rx_bist_tb.sv")
RESET_TESTBENCH = Path("rtl/tb/rx_bist_reset_tb.sv")
SETTLES = (16, 40, 2500)
RESET_CLOCKS = 1000
SECONDS = 120


def tool(command, what):
    """Run one tool and return its standard output; a failure, a time-out or any warning raises."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise bist.BistError(f"{what}: {command[0]} ran over {SECONDS} s") from None
    if done.returncode or done.stderr.strip():
        lines = [line.strip() for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        telling = [line for line in lines if line.startswith(("timeout:", "FATAL", "ERROR")) or "error" in line]
        detail = (telling or lines or [f"exit code {done.returncode}"])[0]
        raise bist.BistError(f"{what}: {command[0]} failed ({detail[:160]})")
    return done.stdout


def simulate(folder, name, top, testbench, clocks, parameters=()):
    """Compile one testbench into the run's folder, run it and keep its log."""
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    for key, value in parameters:
        command += ["-P", f"{top}.{key}={value}"]
    tool(command + [str(DESIGN), str(testbench)], f"{name}: compile")
    print(f"{name}: compiled, simulating", flush=True)
    output = tool(["vvp", "-n", str(image), f"+most_clocks={clocks}"], f"{name}: simulation")
    (folder / f"{name}.log").write_text(output)
    return output


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bist.BistError("SIGNOFF_DIR is unset (use 'signoff sim CONFIG bist_sim')")
    folder = Path(folder)
    if missing := [str(path) for path in (DESIGN, TESTBENCH, RESET_TESTBENCH) if not path.is_file()]:
        raise bist.BistError(f"{', '.join(missing)} not found; run from the project's root")
    if missing := [name for name in ("iverilog", "vvp") if not shutil.which(name)]:
        raise bist.BistError(f"{', '.join(missing)} not on PATH")
    failures = 0

    # Check the case set at each settle count
    for settle in SETTLES:
        name = f"settle_{settle}"
        clocks = 2 * (len(bist.CASES) + 1) * (settle + 300)
        output = simulate(folder, name, "rx_bist_tb", TESTBENCH, clocks, [("SETTLE_BITS", settle)])
        failed, _ = bist.read_results(output, bist.CASES)
        for line in output.splitlines():
            if "FAIL" in line:
                print(f"{name}: {line.strip()}", flush=True)
        print(f"{name}: {len(bist.CASES)} cases, {len(failed)} failed", flush=True)
        failures += len(failed)

    # Check for unknown outputs after reset
    output = simulate(folder, "reset", "rx_bist_reset_tb", RESET_TESTBENCH, RESET_CLOCKS)
    failed, unknown = bist.read_results(output, bist.RESET_CASES, unknown=True)
    for line in output.splitlines():
        print(f"reset: {line.strip()}", flush=True)
    failures += len(failed)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (bist.BistError, OSError) as error:
        print(f"bist_sim: {error}", file=sys.stderr)
        sys.exit(1)
