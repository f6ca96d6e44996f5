"""BIST testbench results"""

import re

CASES = ("prbs_sequence", "clean_latency_2", "clean_latency_5", "one_error", "three_errors", "settle_error",
         "settle_boundary", "window_first_bit", "window_last_bit", "window_after", "stuck_at_0", "stuck_at_1",
         "inverted", "test_en_drop", "reset_mid_window")
RESET_CASES = ("reset_known",)

CASE = re.compile(r"case (\w+): (PASS|FAIL \S.*)")
SUMMARY = re.compile(r"summary: (\d+) cases, (\d+) failed")
UNKNOWN = re.compile(r"unknown outputs: (\d+)")


class BistError(RuntimeError):
    """The testbench output does not give a result that can be used."""


def read_results(text, cases, unknown=False):
    """The failing cases of one testbench run, in the order printed, and its count of unknown outputs.

    Each name in cases must print one case line, and the summary must come last and agree with them. With
    unknown set, the run must also print its count of unknown outputs; without it, the count returned is None.
    Any other line raises, as does a run that stopped at its clock limit."""
    seen, failed = [], []
    summary = None
    unknowns = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("timeout:"):
            raise BistError(f"the testbench stopped at its clock limit ({line[:80]})")
        if summary is not None:
            raise BistError(f"line {number} follows the summary: {line[:80]}")
        if found := CASE.fullmatch(line):
            name = found[1]
            if name not in cases:
                raise BistError(f"line {number} reports an unknown case {name}")
            if name in seen:
                raise BistError(f"case {name} is reported twice")
            seen.append(name)
            if found[2] != "PASS":
                failed.append(name)
        elif found := SUMMARY.fullmatch(line):
            summary = (int(found[1]), int(found[2]))
        elif unknown and (found := UNKNOWN.fullmatch(line)):
            if unknowns is not None:
                raise BistError("the unknown outputs are reported twice")
            unknowns = int(found[1])
        else:
            raise BistError(f"line {number} is not a case, count or summary: {line[:80]}")
    if missing := [name for name in cases if name not in seen]:
        raise BistError(f"no result for {', '.join(missing)}")
    if summary is None:
        raise BistError("the testbench printed no summary")
    if summary != (len(cases), len(failed)):
        raise BistError(f"the summary gives {summary[0]} cases and {summary[1]} failed, against {len(cases)} and "
                        f"{len(failed)} read")
    if unknown and unknowns is None:
        raise BistError("the testbench printed no count of unknown outputs")
    return failed, unknowns
