"""ngspice runs for command benches"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|Undefined parameter|is not a valid .* line|Too (few|many) parameters",
                   re.MULTILINE)


class SimulationError(RuntimeError):
    """ngspice did not give a result that can be used."""


class Setting:
    """The run's corner, files and folder, as signoff hands them to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim CONFIG BENCH')")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.rgb = trim_range(environ.get("SIGNOFF_RANGE", "0"))
        self.root = Path.cwd()

    def deck(self, title, body):
        """A whole deck: the run's models and cells, the top-level wiring, then body."""
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f'.include "{self.root / "cells" / "sorlux_rx.sp"}"', body, ".end", ""])


def trim_range(text):
    """The RANGE pin's level from a run's parameter: 0 for the white LED, 1 for the phosphor-free RGB LED."""
    try:
        level = float(text)
    except ValueError:
        raise SimulationError(f"range '{text[:20]}' is not a number") from None
    if level not in (0.0, 1.0):
        raise SimulationError(f"range {level:g} is not 0 (white LED) or 1 (RGB LED)")
    return level == 1.0


def run(setting, name, text, minutes=20):
    """Run a deck in the run's folder and return its log; any ngspice error raises."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(text)
    print(f"{name}: ngspice started", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    found = [line.strip() for line in output.split("\n") if ERROR.search(line)]
    if done.returncode or found:
        raise SimulationError(f"{name}: ngspice failed ({(found or [f'exit code {done.returncode}'])[0][:160]}); see {log}")
    if "Transient op finished" in output:
        raise SimulationError(f"{name}: the operating point converged only by the transient fallback; see {log}")
    print(f"{name}: ngspice done", flush=True)
    return output


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: the table has no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path}: a row has other than {len(names)} columns")
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    return {name: [row[k] for row in values] for k, name in enumerate(names)}


def echoed(log, names):
    """The last value that a run echoed as 'name = number', for each name; a missing or garbled one raises."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
        if not values:
            raise SimulationError(f"the run printed no {name}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise SimulationError(f"{name} is not a number ({values[-1][:40]})") from None
    return found


def complex_column(table, name):
    """The complex vector that a table holds as NAME_re and NAME_im."""
    for part in ("re", "im"):
        if f"{name}_{part}" not in table:
            raise SimulationError(f"the table has no column {name}_{part}")
    return np.array(table[f"{name}_re"]) + 1j * np.array(table[f"{name}_im"])
