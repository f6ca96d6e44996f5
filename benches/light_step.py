#!/usr/bin/env python3
"""DC light steps during PRBS7"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402
from sorlux.prbs import prbs7  # noqa: E402

# step of DC light and the record kept after it
STEPS = ((10e-6, 200e-6), (20e-6, 200e-6))
EDGE = 2e-9
STEP_AFTER = 3e-6
CLEAR = 200
FIRST = 12
MOST_LAG = 8
START = 100e-9
SCAN_STEP = 0.5e-9
IDLE_BITS = 60
RUN_MINUTES = 60

# Move the clock off the LED's edges. A clock edge that ends where an LED edge does gives two breakpoints a
# rounding error apart, which stopped ngspice with a time step too small 135 us into the run.
CLOCK_SHIFT = 0.1e-9


def step_run(setting, code, offset, level, record):
    """PRBS7 with a step of DC light from 0 to level STEP_AFTER into it, and the burst of errors that follows."""
    name = f"step_{level * 1e6:.0f}ua"
    sent = prbs7(round((STEP_AFTER + record) / chain.BIT_TIME))
    step_at = START + STEP_AFTER
    ambient = f"pwl(0 0 {step_at:.10e} 0 {step_at + EDGE:.10e} {level:.4e})"
    stop = START + (len(sent) + 1) * chain.BIT_TIME + offset
    table = chain.transient(setting, name, f"light step {name}", chain.prbs_drive(sent, START),
                            chain.clock_source(START + offset + CLOCK_SHIFT, setting.vdd), code, stop, ambient,
                            minutes=RUN_MINUTES)
    found = chain.burst(table, setting.vdd, START, sent, round(STEP_AFTER / chain.BIT_TIME), FIRST, MOST_LAG, CLEAR)
    span = found["last"] - step_at if found["errors"] else 0.0
    print(f"{name}: latency {found['lag']} bits, {found['before']} errors before the step, {found['hold_errors']} "
          f"decisions not held through reset; {found['errors']} errors after the step"
          + (f", from {(found['first'] - step_at) * 1e6:.2f} to {span * 1e6:.2f} us after it" if found["errors"] else "")
          + ("" if found["over"] else f", and the burst is not over {CLEAR} bits before the record ends"), flush=True)
    return found, span


def main():
    setting = ngspice.Setting()
    print(f"light_step: trim search at {setting.corner}", flush=True)
    code, _, _ = chain.search(setting)

    print(f"light_step: code {code}, eye scan with the slicer idle", flush=True)
    sent = prbs7(IDLE_BITS)
    idle = chain.transient(setting, "idle", "light step idle", chain.prbs_drive(sent, START), "dc 0", code,
                           START + (IDLE_BITS + 1) * chain.BIT_TIME)
    eye, latency, offset = measure.eye_scan(idle["time"], idle["difference"], sent, START, chain.BIT_TIME, FIRST,
                                            MOST_LAG, SCAN_STEP)
    print(f"light_step: widest idle eye {eye * 1e3:.1f} mV, {latency} bits late, clock {offset * 1e9:.1f} ns into "
          "each bit", flush=True)

    # run the steps side by side, one ngspice thread each
    for level, record in STEPS:
        print(f"light_step: DC light from 0 to {level * 1e6:g} uA with a {EDGE * 1e9:g} ns edge, {record * 1e6:g} us "
              "kept after it", flush=True)
    with ThreadPoolExecutor(max_workers=len(STEPS)) as pool:
        found = pool.map(lambda step: step_run(setting, code, offset, *step), STEPS)
        results = dict(zip((level for level, _ in STEPS), found))

    print(f"code = {code}")
    for level, (found, span) in results.items():
        print(f"step_{level * 1e6:.0f}ua_errors = {found['errors']}")
        print(f"step_{level * 1e6:.0f}ua_burst_us = {span * 1e6:.3f}")
        print(f"step_{level * 1e6:.0f}ua_other_errors = {found['before'] + found['hold_errors']}")
        print(f"step_{level * 1e6:.0f}ua_over = {int(found['over'])}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"light_step: {error}", file=sys.stderr)
        sys.exit(1)
