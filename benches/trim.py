#!/usr/bin/env python3
"""Trim search bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402


def main():
    setting = ngspice.Setting()
    print(f"trim: AC of the whole chain at {setting.corner}, eight codes", flush=True)
    code, figures, _ = chain.search(setting)
    band, flat = figures[code]
    print(f"code = {code}")
    print(f"bw_mhz = {band / 1e6:.4f}")
    print(f"flat_db = {flat:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
