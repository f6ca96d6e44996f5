#!/usr/bin/env python3
"""PRBS7 link bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402
from sorlux.prbs import prbs7  # noqa: E402

SENT = 154
COMPARED = 127
MOST_LAG = 8
START = 100e-9
STEP_AT = 20e-9
STEP_CHECK = (1.0e-6, 1.5e-6)
SCAN_STEP = 0.5e-9
AMBIENT = 200e-6

# The weakest light is the model's sensitivity, at most 4 uA pp at every corner, with a margin of 1.5.
LOW_LIGHT = 6e-6
SUPPLY = {"supply": (["i(vip)"], "-i(vip)")}


def prbs_run(setting, name, code, offset, sent, first, ambient="dc 0", light=1.0):
    """PRBS7 through the receiver with the clock at offset into each bit: errors, decisions not held through reset,
    latency, eye and mean power."""
    vdd = setting.vdd
    stop = START + (SENT + 1) * chain.BIT_TIME + offset
    table = chain.transient(setting, name, f"link {name}", chain.prbs_drive(sent, START, light=light),
                            chain.clock_source(START + offset, vdd), code, stop, ambient, SUPPLY)
    result = chain.score(table, vdd, START, sent, first, MOST_LAG)
    result["power"] = measure.mean_power(table["time"], table["supply"], vdd, START, START + SENT * chain.BIT_TIME)
    return result


def main():
    setting = ngspice.Setting()
    vdd = setting.vdd
    print(f"link: trim search at {setting.corner}", flush=True)
    code, _, _ = chain.search(setting)
    sent = prbs7(SENT)
    first = SENT - COMPARED

    print(f"link: code {code}, eye scan with the slicer idle", flush=True)
    idle = chain.transient(setting, "idle", "link idle", chain.prbs_drive(sent, START), "dc 0", code,
                           START + (SENT + 1) * chain.BIT_TIME)
    idle_eye, latency, offset = measure.eye_scan(idle["time"], idle["difference"], sent, START, chain.BIT_TIME,
                                                 first, MOST_LAG, SCAN_STEP)
    print(f"link: widest idle eye {idle_eye * 1e3:.1f} mV, {latency} bits late, clock {offset * 1e9:.1f} ns into each bit",
          flush=True)

    print("link: DC light step", flush=True)
    step = chain.transient(setting, "step", "link step", f"pwl(0 0.5 {STEP_AT:.3e} 0.5 {STEP_AT + 2e-9:.3e} 1)",
                           chain.clock_source(offset, vdd), code, STEP_CHECK[1] + chain.BIT_TIME)
    instants, bits = measure.decisions(step["time"], step["clk"], step["dout"], vdd, STEP_CHECK[0])
    bits = [bit for when, bit in zip(instants, bits) if when <= STEP_CHECK[1]]
    if not bits:
        raise measure.MeasureError("link: no decision in the step window")
    step_errors = bits.count(0)
    print(f"link: {len(bits)} decisions under full light, {step_errors} of them 0", flush=True)

    print("link: PRBS7 at 20 Mb/s", flush=True)
    nominal = prbs_run(setting, "prbs", code, offset, sent, first)
    print(f"link: latency {nominal['lag']} bits, {nominal['errors']} errors in {COMPARED} bits, {step_errors} in the step, "
          f"{nominal['hold_errors']} decisions not held through reset", flush=True)

    print(f"link: PRBS7 with {AMBIENT * 1e6:.0f} uA of DC light", flush=True)
    ambient = prbs_run(setting, "ambient", code, offset, sent, first, f"dc {AMBIENT:.4e}")
    print(f"link: with DC light, {ambient['errors']} errors in {COMPARED} bits, {ambient['hold_errors']} decisions not "
          f"held through reset, eye {ambient['eye'] * 1e3:.1f} mV", flush=True)

    # The weakest light is a row of the white range only.
    weakest = None
    if not setting.rgb:
        low = LOW_LIGHT / chain.PEAK_CURRENT
        print(f"link: PRBS7 at {LOW_LIGHT * 1e6:g} uA peak-to-peak, the weakest light", flush=True)
        weakest = prbs_run(setting, "weakest", code, offset, sent, first, light=low)
        print(f"link: at the weakest light, {weakest['errors']} errors in {COMPARED} bits, {weakest['hold_errors']} "
              f"decisions not held through reset, eye {weakest['eye'] * 1e3:.1f} mV", flush=True)

    print(f"code = {code}")
    print(f"eye_mv = {nominal['eye'] * 1e3:.3f}")
    print(f"errors = {nominal['errors'] + step_errors + nominal['hold_errors']}")
    print(f"bits = {COMPARED}")
    print(f"power_mw = {nominal['power'] * 1e3:.4f}")
    print(f"latency_bits = {nominal['lag']}")
    print(f"idle_eye_mv = {idle_eye * 1e3:.3f}")
    print(f"ambient_eye_mv = {ambient['eye'] * 1e3:.3f}")
    print(f"ambient_errors = {ambient['errors'] + ambient['hold_errors']}")
    print(f"ambient_bits = {COMPARED}")
    if weakest:
        print(f"weakest_eye_mv = {weakest['eye'] * 1e3:.3f}")
        print(f"weakest_errors = {weakest['errors'] + weakest['hold_errors']}")
        print(f"weakest_bits = {COMPARED}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
