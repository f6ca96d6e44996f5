#!/usr/bin/env python3
"""Offset bench at the searched trim code"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sorlux import chain, measure, ngspice  # noqa: E402

# The offset is read without a ramp, from a bisection of a static step of photocurrent.
# Each trial starts from the operating point at the mean light, where REF sits at TIA_OUT, and steps the photocurrent
# by a level at STEP_AT. The step goes straight into PD, as DC light does, so the LED's 500 kHz pole does not slow it,
# and the CTLE's zero only adds a spike that its pole ends within about 100 ns. The slicer then decides at the three
# rising clock edges of READS, and the majority of the three moves one end of the bracket to the level: ten trials
# halve LOW to HIGH (+-8 uA) to 16 nA. The figure is V(TIA_OUT) - V(REF) at the two trials left at the bracket's
# ends over the DC transimpedance, so REF's drift during a trial (about 2% of the step) does not count.
# A ramp read the CTLE's zero as A0 tau_z times its slope (about 1 uA at 3 uA/us) with opposite signs up and down.
#
# ngspice's default time steps (up to 1 ns here) decided the slicer within about 3 mV of its input near balance,
# 0.7 uA at ff_cold, because they do not follow the latch's regeneration. The bench-only source vfine has corners
# every FINE_STEP from just before each read edge to FINE_AFTER after it, which holds the steps there to 0.1 ns.
# The trip then agrees with runs at 0.05 and 0.1 ns steps throughout within one bracket step. 3 ns after the edge was
# not enough at ss_cold, where the slicer takes longest (up to 6.7 ns to DOUT there, 0.1 mV from the trip), so
# FINE_AFTER is 8 ns. The bench fails if DOUT moves later in a trial more than LATE_BAND from the trip.
MEAN = 0.5
LOW, HIGH = -8e-6, 8e-6
TRIALS = 10
STEP_AT = 40e-9
STEP_EDGE = 10e-9
CLOCK = "pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)"
READS = (175e-9, 225e-9, 275e-9)
DOUT_READ = 27e-9
STOP = READS[-1] + 30e-9
FINE_STEP = 0.1e-9
FINE_BEFORE = 0.2e-9
FINE_AFTER = 8e-9
LATE_BAND = 50e-9  # a trial this near the trip may decide after the fine steps
READ_LIMIT = 2e-9  # each read decision within this of its edge
SETTLE_LIMIT = 0.3e-3  # most the slicer input may move across the reads of the bracket's two end trials
REF_START_LIMIT = 5e-3
SAME_SAMPLE_LIMIT = 1e-6
SAVED = ["clk", "dout", "difference", "equalized"]
TRIAL = re.compile(r"^trial (\S+) x = (\S+) ones = (\S+)\s*$", re.MULTILINE)


def fine_source():
    """A bench-only voltage source into 1 MOhm, whose PWL corners make ngspice step finely after each read edge."""
    corners = []
    for edge in READS:
        corners += list(edge - FINE_BEFORE + FINE_STEP * np.arange(round((FINE_BEFORE + FINE_AFTER) / FINE_STEP) + 1))
    pairs = [f"{when:.5e} {1e-3 * (n % 2):g}" for n, when in enumerate(corners)]
    lines = ["* fine time steps where the slicer regenerates, a corner every 0.1 ns", "vfine fine 0 pwl(0 0"]
    lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return lines + ["+ )", "rfine fine 0 1meg"]


def offset_deck(setting, code):
    reads = "\n".join(f"  meas tran bit{k} find v(dout) at={edge + DOUT_READ:.4e}" for k, edge in enumerate(READS))
    ones = " + ".join(f"(bit{k} gt {setting.vdd / 2:g})" for k in range(len(READS)))
    step = f"{STEP_AT:.4e} {STEP_EDGE:.4e} {STEP_EDGE:.4e} 1 2"
    body = [chain.circuit(f"dc {MEAN:g}", CLOCK, code, ambient=f"pulse(0 0 {step})"), *fine_source(),
            ".control", "set wr_vecnames", "set wr_singlescale",
            "op", "let equalized_dc = v(xdut.eqp) - v(xdut.eqn)", 'echo "equalized_dc = $&equalized_dc"',
            "setplot const", "destroy all",
            "save v(clk) v(dout) v(xdut.tia_out) v(xdut.ref) v(xdut.eqp) v(xdut.eqn)",
            f"let lo = {LOW:g}", f"let hi = {HIGH:g}", "let k = 0",
            f"while k < {TRIALS}",
            "  let x = (lo + hi) / 2",
            f"  alter @iambient[pulse] = [ 0 $&x {step} ]",
            f"  tran 1n {STOP:.4e} 0 1n",
            reads,
            f"  let ones = {ones}",
            "  let clk = v(clk)", "  let dout = v(dout)", "  let difference = v(xdut.tia_out) - v(xdut.ref)",
            "  let equalized = v(xdut.eqp) - v(xdut.eqn)",
            f"  wrdata offset_trial_$&k {' '.join(SAVED)}",
            '  set onesword = "$&ones"', "  setplot const", "  destroy all", "  let ones = $onesword",
            '  echo "trial $&k x = $&x ones = $&ones"',
            f"  if ones gt {len(READS) / 2:g}", "    let hi = x", "  else", "    let lo = x", "  end",
            "  let k = k + 1",
            "end",
            f"dc vled {MEAN - 0.05:g} {MEAN + 0.05:g} 0.025", "let tia_out = v(xdut.tia_out)",
            "wrdata offset_dc.txt tia_out", ".endc"]
    return setting.deck(f"offset at code {code}", "\n".join(body))


def trials(log):
    """The loop's trials from the log: [(level, count of ones)], in order; a missing or garbled one raises."""
    found = TRIAL.findall(log)
    if len(found) != TRIALS:
        raise measure.MeasureError(f"offset: the run printed {len(found)} trials, not {TRIALS}")
    result = []
    for k, (number, level, ones) in enumerate(found):
        try:
            number, level, ones = float(number), float(level), float(ones)
        except ValueError:
            raise measure.MeasureError(f"offset: trial line {k} is not read ({number} {level} {ones})") from None
        if number != k or ones not in range(len(READS) + 1):
            raise measure.MeasureError(f"offset: trial line {k} reads trial {number:g} with {ones:g} ones")
        result.append((level, int(ones)))
    return result


def read_trial(setting, k, ones):
    """Trial k's decisions, differences and equalized voltages at its read clocks, checked against its record."""
    table = ngspice.read_table(setting.folder / f"offset_trial_{k}")
    if missing := [name for name in ("time", *SAVED) if name not in table]:
        raise measure.MeasureError(f"offset: trial {k}'s record lacks {', '.join(missing)}")
    record = {key: np.array(value) for key, value in table.items()}
    if abs(record["difference"][0]) > REF_START_LIMIT:
        raise measure.MeasureError(f"offset: REF did not start at the mean in trial {k} "
                                   f"({record['difference'][0] * 1e3:.1f} mV)")
    instants, bits = measure.decisions(record["time"], record["clk"], record["dout"], setting.vdd,
                                       after=READS[0] - 10e-9)
    if len(instants) != len(READS) or np.any(np.abs(instants - np.array(READS)) > READ_LIMIT):
        raise measure.MeasureError(f"offset: trial {k} holds decisions at {np.round(instants * 1e9, 1)} ns, "
                                   f"not at {np.round(np.array(READS) * 1e9, 1)} ns")
    if sum(bits) != ones:
        raise measure.MeasureError(f"offset: trial {k}'s record gives {sum(bits)} ones where the run counted {ones}")
    moves = np.concatenate([measure.crossings(record["time"], record["dout"], setting.vdd / 2, rising)
                            for rising in (True, False)])
    late = max([moved - edge for edge in READS for moved in moves if edge < moved < edge + DOUT_READ], default=0.0)
    differences = measure.sample(record["time"], record["difference"], instants)
    equalized = measure.sample(record["time"], record["equalized"], instants)
    return bits, differences, equalized, late


def check_late(levels, lates, trip):
    """Fail if the slicer moved DOUT later than FINE_AFTER after a read edge in a trial more than LATE_BAND from trip.

    Near balance the latch takes longer, so a trial that lands within LATE_BAND of the trip may decide after the fine
    steps end, and either decision moves the figure by less than LATE_BAND. Further out a late decision means that the
    slicer is slower than the fine steps allow for, and its decisions there may be the integrator's."""
    for k, (level, late) in enumerate(zip(levels, lates)):
        if late > FINE_AFTER and abs(level - trip) > LATE_BAND:
            raise measure.MeasureError(f"offset: DOUT moved {late * 1e9:.1f} ns after a read clock in trial {k}, "
                                       f"{(level - trip) * 1e9:+.0f} nA from the trip, past the "
                                       f"{FINE_AFTER * 1e9:g} ns of fine time steps")


def main():
    setting = ngspice.Setting()
    print(f"offset: trim search at {setting.corner}", flush=True)
    code, figures, searched = chain.search(setting)

    print(f"offset: code {code}, bisection of a photocurrent step", flush=True)
    log = ngspice.run(setting, "offset", offset_deck(setting, code))
    level_dc = ngspice.echoed(log, ["equalized_dc"])["equalized_dc"]
    # The search and the bisection are two ngspice runs of one sample; both must draw the same mismatch.
    if abs(level_dc - searched[code]) > SAME_SAMPLE_LIMIT:
        raise measure.MeasureError(f"offset: the bisection run's slicer input at the mean ({level_dc * 1e3:.4f} mV) "
                                   f"differs from the search's ({searched[code] * 1e3:.4f} mV), so the two runs "
                                   "did not draw the same mismatch")

    sweep = {key: np.array(value) for key, value in ngspice.read_table(setting.folder / "offset_dc.txt").items()}
    if missing := [name for name in ("v-sweep", "tia_out") if name not in sweep]:
        raise measure.MeasureError(f"offset: the DC sweep lacks {', '.join(missing)}")
    transimpedance = -np.polyfit(sweep["v-sweep"] * chain.PEAK_CURRENT, sweep["tia_out"], 1)[0]
    print(f"offset: DC transimpedance {transimpedance / 1e3:.2f} kOhm", flush=True)

    levels, decisions, differences, equalized, lates = [], [], [], [], []
    for k, (level, ones) in enumerate(trials(log)):
        bits, values, inputs, late = read_trial(setting, k, ones)
        moved = f", DOUT moved {late * 1e9:.2f} ns after a read edge" if late else ""
        print(f"offset: trial {k}, step {level * 1e6:+.4f} uA, decisions {''.join(map(str, bits))}, "
              f"slicer input {inputs.mean() * 1e3:+.4f} mV{moved}", flush=True)
        levels.append(level)
        decisions.append(bits)
        differences.append(values)
        equalized.append(inputs)
        lates.append(late)
    offset, bottom, top = measure.bisection_trip(levels, decisions, differences, transimpedance, LOW, HIGH)
    check_late(levels, lates, (bottom + top) / 2)
    for k in (levels.index(bottom), levels.index(top)):
        if np.ptp(equalized[k]) > SETTLE_LIMIT:
            raise measure.MeasureError(f"offset: the slicer input moved {np.ptp(equalized[k]) * 1e3:.3f} mV across the "
                                       f"read clocks of trial {k}, so the step had not settled")
    print(f"code = {code}")
    print(f"bw_mhz = {figures[code][0] / 1e6:.4f}")
    print(f"rt_kohm = {transimpedance / 1e3:.4f}")
    print(f"step_ua = {(bottom + top) / 2 * 1e6:.4f}")
    print(f"offset_ua = {offset * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
