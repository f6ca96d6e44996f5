"""Flow reports of rx_bist"""

import math
import re

COUNTS = ("registers", "clocks", "slew", "capacitance", "fanout", "antennas")
SLACKS = ("setup_ns", "hold_ns")
LINE = re.compile(r"judge (\w+) (\S+)")
MOST_SLACK = 1e6


class FlowError(RuntimeError):
    """The flow or its reports do not give a result that can be used."""


def route_violations(report, log):
    """Detailed-route DRC violations listed in the route's DRC report, which must agree with the route log."""
    listed = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    found = re.findall(r"Number of violations = (\d+)", log)
    if not found:
        raise FlowError("the route log gives no number of violations")
    if int(found[-1]) != listed:
        raise FlowError(f"the DRC report lists {listed} violations and the route log ends at {found[-1]}")
    return listed


def read_corner(text, corner):
    """Figures of one corner's timing session, from its lines 'judge KEY VALUE', which must end with 'judge end CORNER'.

    Counts are whole numbers, slacks in ns. A slack as large as MOST_SLACK means no constrained path."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("judge "):
            continue
        found = LINE.fullmatch(line)
        if not found:
            raise FlowError(f"{corner}: line {number} is not a figure: {line[:80]}")
        if found[1] in values:
            raise FlowError(f"{corner}: {found[1]} is given twice")
        values[found[1]] = found[2]
    if values.get("corner") != corner or values.get("end") != corner:
        raise FlowError(f"{corner}: the session did not start and end at this corner")
    if missing := [key for key in COUNTS + SLACKS if key not in values]:
        raise FlowError(f"{corner}: no {', '.join(missing)}")
    figures = {}
    for key in COUNTS:
        if not values[key].isdigit():
            raise FlowError(f"{corner}: {key} is not a count ({values[key][:20]})")
        figures[key] = int(values[key])
    for key in SLACKS:
        try:
            figures[key] = float(values[key])
        except ValueError:
            raise FlowError(f"{corner}: {key} is not a number ({values[key][:20]})") from None
        if not (math.isfinite(figures[key]) and abs(figures[key]) < MOST_SLACK):
            raise FlowError(f"{corner}: {key} of {values[key]} means no constrained path")
    if figures["registers"] == 0 or figures["clocks"] == 0:
        raise FlowError(f"{corner}: the design has no registers or no clock")
    return figures


def combine(corners, drc):
    """Worst slacks over the corners and the violation count of the final design.

    corners maps each corner to its figures from read_corner. Slew, capacitance and fanout violations add up over the
    corners; the antenna check does not depend on the corner, so its largest count is taken."""
    if not corners:
        raise FlowError("no corner was judged")
    result = {"setup_ns": min(figures["setup_ns"] for figures in corners.values()),
              "hold_ns": min(figures["hold_ns"] for figures in corners.values())}
    electrical = sum(figures[key] for figures in corners.values() for key in ("slew", "capacitance", "fanout"))
    antennas = max(figures["antennas"] for figures in corners.values())
    result["violations"] = drc + antennas + electrical
    for corner, figures in corners.items():
        result[f"setup_{corner}_ns"] = figures["setup_ns"]
        result[f"hold_{corner}_ns"] = figures["hold_ns"]
    return result
