#!/usr/bin/env python3
"""Offset trip from the offset deck's records"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import measure, ngspice  # noqa: E402

TURN = 2.04e-6
REF_START_LIMIT = 5e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise measure.MeasureError("SIGNOFF_VDD is unset")
    record = {key: np.array(value) for key, value in ngspice.read_table(folder / "offset_tran.txt").items()}
    sweep = {key: np.array(value) for key, value in ngspice.read_table(folder / "offset_dc.txt").items()}
    for table, names in ((record, ("time", "clk", "dout", "difference")), (sweep, ("i-sweep", "tia_out"))):
        if missing := [name for name in names if name not in table]:
            raise measure.MeasureError(f"offset: the records lack {', '.join(missing)}")
    if abs(record["difference"][0]) > REF_START_LIMIT:
        raise measure.MeasureError(f"offset: REF did not start at the mean ({record['difference'][0] * 1e3:.1f} mV)")
    transimpedance = -np.polyfit(sweep["i-sweep"], sweep["tia_out"], 1)[0]
    print(f"offset: DC transimpedance {transimpedance / 1e3:.2f} kOhm", flush=True)
    instants, bits = measure.decisions(record["time"], record["clk"], record["dout"], vdd, after=60e-9)
    differences = measure.sample(record["time"], record["difference"], instants)
    offset = measure.offset_trip(instants, np.array(bits), differences, transimpedance, TURN)
    print(f"rt_kohm = {transimpedance / 1e3:.4f}")
    print(f"offset_ua = {offset * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
