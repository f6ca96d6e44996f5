#!/usr/bin/env python3
"""DC light recovery bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402
from sorlux.prbs import prbs7  # noqa: E402

AMBIENT = 200e-6
EDGE = 1e-6
STEP_AT = 20e-6
HOLD = 3e-3
FINAL_PART = 0.5e-3
TOLERANCE = 10e-3
LONGEST_STEP = 5e-6
SENT = 60
FIRST = 12
MOST_LAG = 8
START = 100e-9
SCAN_STEP = 0.5e-9
SERVO = {"servo": (["v(xdut.xdcr.int)"], "v(xdut.xdcr.int)")}


def light_step(setting, name, code, offset, sent, before, after):
    """DC light stepped from before to after with the nominal light at its mean and the clock held, then PRBS7
    with the clock running. Returns the settle time of REF and the PRBS score."""
    data_at = STEP_AT + HOLD
    ambient = f"pwl(0 {before:g} {STEP_AT:.4e} {before:g} {STEP_AT + EDGE:.4e} {after:g})"
    stop = data_at + (len(sent) + 1) * chain.BIT_TIME + offset

    # long steps are allowed while nothing is clocked; 5 us is a third of the averager's time constant
    table = chain.transient(setting, name, f"recovery {name}", chain.prbs_drive(sent, data_at),
                            chain.clock_source(data_at + offset, setting.vdd), code, stop, ambient, SERVO, LONGEST_STEP)
    time = table["time"]
    held = (time >= STEP_AT) & (time <= data_at)
    levels = {key: float(measure.sample(time, table[key], [data_at])[0]) for key in ("ref", "tia_out", "servo")}
    print(f"{name}: REF from {table['ref'][held].min():.3f} to {table['ref'][held].max():.3f} V while held; as the "
          f"clock starts REF {levels['ref']:.4f} V, TIA_OUT {levels['tia_out']:.4f} V, servo {levels['servo']:.3f} V",
          flush=True)
    settle, final = measure.settle_time(time, table["ref"], STEP_AT, data_at, TOLERANCE, FINAL_PART)
    print(f"{name}: REF within {TOLERANCE * 1e3:g} mV of {final:.4f} V from {settle * 1e3:.3f} ms after the step",
          flush=True)

    result = chain.score(table, setting.vdd, data_at, sent, FIRST, MOST_LAG)
    print(f"{name}: latency {result['lag']} bits, {result['errors']} errors in {len(sent) - FIRST} bits, "
          f"{result['hold_errors']} decisions not held through reset, eye {result['eye'] * 1e3:.1f} mV", flush=True)
    return settle, result


def main():
    setting = ngspice.Setting()
    print(f"recovery: trim search at {setting.corner}", flush=True)
    code, _, _ = chain.search(setting)
    sent = prbs7(SENT)

    print(f"recovery: code {code}, eye scan with the slicer idle", flush=True)
    idle = chain.transient(setting, "idle", "recovery idle", chain.prbs_drive(sent, START), "dc 0", code,
                           START + (SENT + 1) * chain.BIT_TIME)
    idle_eye, latency, offset = measure.eye_scan(idle["time"], idle["difference"], sent, START, chain.BIT_TIME,
                                                 FIRST, MOST_LAG, SCAN_STEP)
    print(f"recovery: widest idle eye {idle_eye * 1e3:.1f} mV, {latency} bits late, clock {offset * 1e9:.1f} ns into "
          "each bit", flush=True)

    print(f"recovery: DC light from 0 to {AMBIENT * 1e6:g} uA, clock held for {HOLD * 1e3:g} ms", flush=True)
    settle_up, up = light_step(setting, "up", code, offset, sent, 0.0, AMBIENT)
    print(f"recovery: DC light from {AMBIENT * 1e6:g} uA to 0, clock held for {HOLD * 1e3:g} ms", flush=True)
    settle_down, down = light_step(setting, "down", code, offset, sent, AMBIENT, 0.0)

    print(f"code = {code}")
    print(f"settle_up_ms = {settle_up * 1e3:.4f}")
    print(f"settle_down_ms = {settle_down * 1e3:.4f}")
    print(f"errors = {sum(run['errors'] + run['hold_errors'] for run in (up, down))}")
    print(f"bits = {SENT - FIRST}")
    print(f"eye_up_mv = {up['eye'] * 1e3:.3f}")
    print(f"eye_down_mv = {down['eye'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        sys.exit(1)
