#!/usr/bin/env python3
"""BIST place and route bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import flow  # noqa: E402

CONFIG = Path("flow/rx_bist/config.mk")
SDC = Path("flow/rx_bist/constraint.sdc")
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_MINUTES = 18
JUDGE_MINUTES = 3

JUDGE = """\
read_liberty {liberty}
read_db {database}
read_spef {parasitics}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "judge corner {corner}"
puts "judge registers [llength [all_registers]]"
puts "judge clocks [llength [all_clocks]]"

# Run report_check_types ahead of the counts, because the fanout count alone crashes this OpenROAD.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "judge slew [sta::max_slew_violation_count]"
puts "judge capacitance [sta::max_capacitance_violation_count]"
puts "judge fanout [sta::max_fanout_violation_count]"
puts "judge antennas [check_antennas -report_file {antenna_report}]"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "judge setup_ns [format %.4f [expr {{[sta::worst_slack_cmd max] * 1e9}}]]"
puts "judge hold_ns [format %.4f [expr {{[sta::worst_slack_cmd min] * 1e9}}]]"
puts "judge end {corner}"
"""


def run(command, folder, log, minutes, what):
    """Run a tool in folder with its output in log; a failure or a time-out raises."""
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise flow.FlowError(f"{what} ran over {minutes} minutes; see {log}") from None
    text = Path(log).read_text(errors="replace")
    if done.returncode:
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line or "Error" in line]
        raise flow.FlowError(f"{what} failed ({(errors or [f'exit code {done.returncode}'])[0][:160]}); see {log}")
    return text


def make_variables(make, folder, names):
    """Values of the flow's own variables, as its print- targets give them."""
    done = subprocess.run(make + [f"print-{name}" for name in names], cwd=folder, capture_output=True, text=True,
                          timeout=120)
    values = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.MULTILINE))
    if done.returncode or any(not values.get(name) for name in names):
        raise flow.FlowError(f"the flow gives no value for {', '.join(names)} ({done.stderr.strip()[:160]})")
    return {name: values[name].strip() for name in names}


def read(path):
    if not path.is_file():
        raise flow.FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise flow.FlowError("SIGNOFF_DIR is unset (use 'signoff sim CONFIG bist_flow')")
    folder = Path(folder).resolve()
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise flow.FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise flow.FlowError("PDK_ROOT is unset")
    if missing := [str(path) for path in (CONFIG, SDC) if not path.is_file()]:
        raise flow.FlowError(f"{', '.join(missing)} not found; run from the project's root")
    if missing := [name for name in TOOLS if not shutil.which(name)]:
        raise flow.FlowError(f"{', '.join(missing)} not on PATH")

    # Start from an empty work folder so that no stage is taken as done
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    make = ["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work}",
            f"FLOW_HOME={home}"]
    places = make_variables(make, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # Run the stock flow to its final stage
    print("bist_flow: synthesis to final report, sky130hd, 20 MHz", flush=True)
    start = time.monotonic()
    run(make + ["finish"], work, folder / "flow.log", FLOW_MINUTES, "the flow")
    print(f"bist_flow: flow done in {time.monotonic() - start:.0f} s", flush=True)
    results, reports, logs = (Path(places[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
    database = results / "6_final.odb"
    parasitics = results / "6_final.spef"
    if missing := [str(path) for path in (database, parasitics) if not path.is_file()]:
        raise flow.FlowError(f"the flow wrote no {', '.join(missing)}")

    # Count the routing violations
    drc = flow.route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    print(f"bist_flow: {drc} detailed-route DRC violations", flush=True)

    # Time the final layout at each corner in a session of its own
    corners = {}
    for corner in CORNERS:
        liberty = places[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise flow.FlowError(f"{corner}: expected one Liberty file, got {len(liberty)}")
        script = folder / f"judge_{corner}.tcl"
        script.write_text(JUDGE.format(liberty=liberty[0], database=database, parasitics=parasitics,
                                       sdc=SDC.resolve(), corner=corner,
                                       antenna_report=folder / f"antennas_{corner}.rpt"))
        text = run(["openroad", "-no_init", "-exit", str(script)], folder, folder / f"judge_{corner}.log",
                   JUDGE_MINUTES, f"{corner} timing")
        if errors := [line for line in text.splitlines() if line.startswith("[ERROR")]:
            raise flow.FlowError(f"{corner} timing: {errors[0][:160]}")
        figures = flow.read_corner(text, corner)
        print(f"bist_flow: {corner}: setup {figures['setup_ns']:.3f} ns, hold {figures['hold_ns']:.3f} ns, "
              f"{figures['slew']} slew, {figures['capacitance']} capacitance, {figures['fanout']} fanout and "
              f"{figures['antennas']} antenna violations, {figures['registers']} registers", flush=True)
        corners[corner] = figures

    result = flow.combine(corners, drc)
    print(f"violations = {result['violations']}")
    for key in ("setup_ns", "hold_ns", *(f"{kind}_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold"))):
        print(f"{key} = {result[key]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        sys.exit(1)
