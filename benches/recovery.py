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

# ramps of DC light; a rate in A/s is the same number in uA/us
RAMP_AT = 20e-6
RAMP_SPAN = 180e-6
RAMP_HOLD_MOST = 1e-3
RAMP_FINAL_PART = 30e-6
RATE_FIRST = 0.2
RATE_LOW = 0.05
RATE_HIGH = 3.2
RATE_RUNS = 5

# Move the ramps' clock off the LED's edges. A clock edge that ends where an LED edge does gives two breakpoints a
# rounding error apart, which stopped ngspice with a time step too small in a long run of the light_step bench.
CLOCK_SHIFT = 0.1e-9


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


def light_ramp(setting, name, code, offset, sent, rate, rising):
    """DC light ramped at rate, up to RAMP_SPAN or down to AMBIENT - RAMP_SPAN as the run ends, with the clock held
    and the nominal light at its mean, then PRBS7 while the ramp goes on. The hold is what RAMP_SPAN leaves, at
    most RAMP_HOLD_MOST. Returns whether the rate passes (REF still and no error) and the PRBS score."""
    data = (len(sent) + 1) * chain.BIT_TIME + offset
    hold = min(RAMP_HOLD_MOST, RAMP_SPAN / rate - data)
    data_at = RAMP_AT + hold
    stop = data_at + data
    slope = rate if rising else -rate
    end = RAMP_SPAN if rising else AMBIENT - RAMP_SPAN
    begin = end - slope * (stop - RAMP_AT)
    print(f"{name}: DC light from {begin * 1e6:.1f} to {end * 1e6:.1f} uA at {rate:.3g} uA/us, clock held for "
          f"{hold * 1e6:.0f} us", flush=True)

    # end the PWL past the run, because a breakpoint at its last instant gave time points that print as equal
    beyond = stop + chain.BIT_TIME
    ambient = f"pwl(0 {begin:.6e} {RAMP_AT:.10e} {begin:.6e} {beyond:.10e} {end + slope * chain.BIT_TIME:.6e})"
    table = chain.transient(setting, name, f"recovery {name}", chain.prbs_drive(sent, data_at),
                            chain.clock_source(data_at + offset + CLOCK_SHIFT, setting.vdd), code, stop, ambient, SERVO,
                            LONGEST_STEP)

    # judge the rate, which fails while REF still moves, because the servo has not caught the ramp then
    held = measure.ramp_hold(table["time"], table["ref"], table["difference"], RAMP_AT, data_at, RAMP_FINAL_PART)
    levels = {key: float(measure.sample(table["time"], table[key], [data_at])[0]) for key in ("ref", "tia_out", "servo")}
    result = chain.score(table, setting.vdd, data_at, sent, FIRST, MOST_LAG)
    settled = abs(held["drift"]) <= TOLERANCE
    passed = settled and result["errors"] + result["hold_errors"] == 0
    print(f"{name}: threshold error at the slicer {held['peak'] * 1e3:.1f} mV at most while held, "
          f"{held['threshold'] * 1e3:.1f} mV as the clock starts; REF {levels['ref']:.4f} V, moving "
          f"{held['drift'] * 1e3:.1f} mV over the last {RAMP_FINAL_PART * 1e6:g} us, TIA_OUT {levels['tia_out']:.4f} V, "
          f"servo {levels['servo']:.3f} V", flush=True)
    print(f"{name}: {result['errors']} errors in {len(sent) - FIRST} bits, {result['hold_errors']} decisions not held "
          f"through reset, eye {result['eye'] * 1e3:.1f} mV; {'passes' if passed else 'fails'}"
          f"{'' if settled else ', REF not settled'}", flush=True)
    return passed, result


def ramp_search(setting, code, offset, sent, rising):
    """Rate search of one direction. Returns the fastest passing rate, and the score at RATE_FIRST."""
    direction = "up" if rising else "down"
    scores = {}

    def trial(rate):
        passed, scores[rate] = light_ramp(setting, f"ramp_{direction}_{len(scores) + 1}", code, offset, sent, rate,
                                          rising)
        return passed

    tried = measure.rate_search(trial, RATE_FIRST, RATE_LOW, RATE_HIGH, RATE_RUNS)
    fastest = measure.fastest_passing(tried)
    print(f"recovery: ramps {direction}, " + ", ".join(f"{rate:.3g} {'passes' if passed else 'fails'}"
                                                       for rate, passed in tried)
          + f"; fastest passing {fastest:.3g} uA/us", flush=True)
    return fastest, scores[RATE_FIRST]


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

    print(f"recovery: DC light ramps, {RATE_RUNS} rates each way from {RATE_FIRST:g} uA/us", flush=True)
    ramp_up, first_up = ramp_search(setting, code, offset, sent, True)
    ramp_down, first_down = ramp_search(setting, code, offset, sent, False)

    print(f"code = {code}")
    print(f"settle_up_ms = {settle_up * 1e3:.4f}")
    print(f"settle_down_ms = {settle_down * 1e3:.4f}")
    print(f"errors = {sum(run['errors'] + run['hold_errors'] for run in (up, down))}")
    print(f"bits = {SENT - FIRST}")
    print(f"eye_up_mv = {up['eye'] * 1e3:.3f}")
    print(f"eye_down_mv = {down['eye'] * 1e3:.3f}")
    print(f"ramp_up_ua_per_us = {ramp_up:.4g}")
    print(f"ramp_down_ua_per_us = {ramp_down:.4g}")
    print(f"ramp_ua_per_us = {min(ramp_up, ramp_down):.4g}")
    print(f"ramp_errors = {sum(run['errors'] + run['hold_errors'] for run in (first_up, first_down))}")
    print(f"ramp_eye_up_mv = {first_up['eye'] * 1e3:.3f}")
    print(f"ramp_eye_down_mv = {first_down['eye'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        sys.exit(1)
