#!/usr/bin/env python3
"""PRBS7 link bench"""

import sys
from pathlib import Path

import numpy as np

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
REF_START_LIMIT = 5e-3
SAVED = ["clk", "dout", "difference", "ref", "tia_out", "supply"]


def transient(setting, name, drive, clock, code, stop):
    """Run one transient of the receiver and return its table."""
    body = [chain.circuit(drive, clock, code), ".control", "set wr_vecnames", "set wr_singlescale",
            "save v(clk) v(dout) v(xdut.eqp) v(xdut.eqn) v(xdut.ref) v(xdut.tia_out) i(vip)",
            f"tran 0.5n {stop:.4e}",
            "let clk = v(clk)", "let dout = v(dout)", "let difference = v(xdut.eqp) - v(xdut.eqn)",
            "let ref = v(xdut.ref)", "let tia_out = v(xdut.tia_out)", "let supply = -i(vip)",
            f"wrdata {name}.txt {' '.join(SAVED)}", ".endc"]
    ngspice.run(setting, name, setting.deck(f"link {name}", "\n".join(body)))
    table = ngspice.read_table(setting.folder / f"{name}.txt")
    if missing := [column for column in ["time", *SAVED] if column not in table]:
        raise ngspice.SimulationError(f"{name}.txt lacks {', '.join(missing)}")
    table = {key: np.array(value) for key, value in table.items()}
    start_gap = abs(table["ref"][0] - table["tia_out"][0])
    print(f"{name}: REF - TIA_OUT at t = 0 is {start_gap * 1e3:.2f} mV", flush=True)
    if start_gap > REF_START_LIMIT:
        raise ngspice.SimulationError(f"{name}: REF did not start at the mean ({start_gap * 1e3:.1f} mV from TIA_OUT)")
    return table


def main():
    setting = ngspice.Setting()
    vdd = setting.vdd
    print(f"link: trim search at {setting.corner}", flush=True)
    code, _, _ = chain.search(setting)
    sent = prbs7(SENT)
    first = SENT - COMPARED

    print(f"link: code {code}, eye scan with the slicer idle", flush=True)
    idle = transient(setting, "idle", chain.prbs_drive(sent, START), "dc 0", code, START + (SENT + 1) * chain.BIT_TIME)
    idle_eye, latency, offset = measure.eye_scan(idle["time"], idle["difference"], sent, START, chain.BIT_TIME,
                                                 first, MOST_LAG, SCAN_STEP)
    print(f"link: widest idle eye {idle_eye * 1e3:.1f} mV, {latency} bits late, clock {offset * 1e9:.1f} ns into each bit",
          flush=True)

    print("link: DC light step", flush=True)
    step = transient(setting, "step", f"pwl(0 0.5 {STEP_AT:.3e} 0.5 {STEP_AT + 2e-9:.3e} 1)",
                     chain.clock_source(offset, vdd), code, STEP_CHECK[1] + chain.BIT_TIME)
    instants, bits = measure.decisions(step["time"], step["clk"], step["dout"], vdd, STEP_CHECK[0])
    bits = [bit for when, bit in zip(instants, bits) if when <= STEP_CHECK[1]]
    if not bits:
        raise measure.MeasureError("link: no decision in the step window")
    step_errors = bits.count(0)
    print(f"link: {len(bits)} decisions under full light, {step_errors} of them 0", flush=True)

    print("link: PRBS7 at 20 Mb/s", flush=True)
    stop = START + (SENT + 1) * chain.BIT_TIME + offset
    table = transient(setting, "prbs", chain.prbs_drive(sent, START), chain.clock_source(START + offset, vdd), code, stop)
    instants, received = measure.decisions(table["time"], table["clk"], table["dout"], vdd, START)
    slots = np.floor((instants - START) / chain.BIT_TIME).astype(int)
    if len(received) < SENT or list(slots[:SENT]) != list(range(SENT)):
        raise measure.MeasureError(f"link: {len(received)} decisions do not fill the {SENT} bit slots one each")
    received = received[:SENT]
    late = measure.late_bits(table["time"], table["clk"], table["dout"], vdd, instants[:SENT])
    hold_errors = sum(early != held for early, held in zip(received, late))
    lag, errors = measure.align(received, sent, first, MOST_LAG)
    values = measure.sample(table["time"], table["difference"], instants[first:SENT])
    expected = [sent[k - lag] for k in range(first, SENT)]
    eye = measure.eye_height(values, expected)
    power = measure.mean_power(table["time"], table["supply"], vdd, START, START + SENT * chain.BIT_TIME)
    print(f"link: latency {lag} bits, {errors} errors in {COMPARED} bits, {step_errors} in the step, "
          f"{hold_errors} decisions not held through reset", flush=True)

    print(f"code = {code}")
    print(f"eye_mv = {eye * 1e3:.3f}")
    print(f"errors = {errors + step_errors + hold_errors}")
    print(f"bits = {COMPARED}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"latency_bits = {lag}")
    print(f"idle_eye_mv = {idle_eye * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
