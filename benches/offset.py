#!/usr/bin/env python3
"""Offset bench at the searched trim code"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402

# photocurrent from the mean down 6 uA, up to 6 uA above in 4 us and back in 4 us, as LED drive
# At 6 uA/us the figure read up to 0.5 uA high, so the ramp is 3 uA/us.
MEAN = 0.5
SWING = 6e-6 / chain.PEAK_CURRENT
TURN = 4.04e-6
STOP = 8.1e-6
REF_START_LIMIT = 5e-3
SAME_SAMPLE_LIMIT = 1e-6
SAVED = ["clk", "dout", "difference", "equalized"]


def ramp_drive():
    low, high = MEAN - SWING, MEAN + SWING
    return f"pwl(0 {MEAN:g} 20n {MEAN:g} 40n {low:g} {TURN:.4e} {high:g} {TURN + 4e-6:.4e} {low:g})"


def offset_deck(setting, code):
    clock = "pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)"
    body = [chain.circuit(ramp_drive(), clock, code), ".control", "set wr_vecnames", "set wr_singlescale",
            "op", "let equalized_dc = v(xdut.eqp) - v(xdut.eqn)", 'echo "equalized_dc = $&equalized_dc"',
            "save v(clk) v(dout) v(xdut.tia_out) v(xdut.ref) v(xdut.eqp) v(xdut.eqn)",
            f"tran 1n {STOP:.4e}",
            "let clk = v(clk)", "let dout = v(dout)", "let difference = v(xdut.tia_out) - v(xdut.ref)",
            "let equalized = v(xdut.eqp) - v(xdut.eqn)",
            f"wrdata offset_tran.txt {' '.join(SAVED)}", "destroy all",
            f"dc vled {MEAN - 0.05:g} {MEAN + 0.05:g} 0.025", "let tia_out = v(xdut.tia_out)",
            "wrdata offset_dc.txt tia_out", ".endc"]
    return setting.deck(f"offset at code {code}", "\n".join(body))


def main():
    setting = ngspice.Setting()
    print(f"offset: trim search at {setting.corner}", flush=True)
    code, figures, searched = chain.search(setting)

    print(f"offset: code {code}, photocurrent ramps", flush=True)
    log = ngspice.run(setting, "offset", offset_deck(setting, code))
    found = re.findall(r"^equalized_dc = (\S+)", log, re.MULTILINE)
    if not found:
        raise measure.MeasureError("offset: the run printed no equalized_dc")
    # The search and the ramp are two ngspice runs of one sample; both must draw the same mismatch.
    if abs(float(found[-1]) - searched[code]) > SAME_SAMPLE_LIMIT:
        raise measure.MeasureError(f"offset: the ramp run's slicer input at the mean ({float(found[-1]) * 1e3:.4f} mV) "
                                   f"differs from the search's ({searched[code] * 1e3:.4f} mV), so the two runs "
                                   "did not draw the same mismatch")

    record = {key: np.array(value) for key, value in ngspice.read_table(setting.folder / "offset_tran.txt").items()}
    sweep = {key: np.array(value) for key, value in ngspice.read_table(setting.folder / "offset_dc.txt").items()}
    for table, names in ((record, ("time", *SAVED)), (sweep, ("v-sweep", "tia_out"))):
        if missing := [name for name in names if name not in table]:
            raise measure.MeasureError(f"offset: the records lack {', '.join(missing)}")
    if abs(record["difference"][0]) > REF_START_LIMIT:
        raise measure.MeasureError(f"offset: REF did not start at the mean ({record['difference'][0] * 1e3:.1f} mV)")
    transimpedance = -np.polyfit(sweep["v-sweep"] * chain.PEAK_CURRENT, sweep["tia_out"], 1)[0]
    print(f"offset: DC transimpedance {transimpedance / 1e3:.2f} kOhm", flush=True)
    instants, bits = measure.decisions(record["time"], record["clk"], record["dout"], setting.vdd, after=60e-9)
    differences = measure.sample(record["time"], record["difference"], instants)
    offset = measure.offset_trip(instants, np.array(bits), differences, transimpedance, TURN)
    print(f"code = {code}")
    print(f"bw_mhz = {figures[code][0] / 1e6:.4f}")
    print(f"rt_kohm = {transimpedance / 1e3:.4f}")
    print(f"offset_ua = {offset * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
