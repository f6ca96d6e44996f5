#!/usr/bin/env python3
"""Largest noise contributors from the noise deck's records"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import measure  # noqa: E402

FIGURE = re.compile(r"^(\S+) = (\S+)$")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    records = folder / "noise_contributions.txt"
    log = folder / "run.log"
    for path in (records, log):
        if not path.is_file():
            raise measure.MeasureError(f"{path} is missing")
    values = {}
    for line in records.read_text().splitlines():
        if not line.strip():
            continue
        found = FIGURE.match(line.strip())
        if not found:
            raise measure.MeasureError(f"noise: unread line in {records.name}: {line.strip()[:80]}")
        try:
            values[found[1]] = float(found[2])
        except ValueError:
            raise measure.MeasureError(f"noise: {found[1]} is not a number") from None
    passband = re.findall(r"^passband_kohm = (\S+)", log.read_text(), re.MULTILINE)
    if not passband or "onoise_total" not in values:
        raise measure.MeasureError("noise: the run printed no passband transimpedance or no total")
    transimpedance = float(passband[-1]) * 1e3
    print("noise: largest contributors, referred to the input over 10 kHz to 10 MHz", flush=True)
    for rank, (instance, rms) in enumerate(measure.noise_contributors(values, values["onoise_total"]), 1):
        print(f"noise: {rank}. {instance} {rms / transimpedance * 1e9:.1f} nA", flush=True)
    print("noise: res_xhigh_po is almost silent in ngspice's .noise, so the averager's resistor "
          "(about 0.7 nA by hand) is not in this figure", flush=True)
    share = measure.noise_share(values, values["onoise_total"], "xdut.xdcr")
    print(f"noise: rx_dcr adds {share:.2f}% of the noise power", flush=True)
    print(f"dcr_share_pct = {share:.4f}")
    print(f"largest_contributor_na = {measure.noise_contributors(values, values['onoise_total'], 1)[0][1] / transimpedance * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
