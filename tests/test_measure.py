"""Receiver measurements"""

import math

import numpy as np
import pytest

from sorlux import measure
from sorlux.measure import MeasureError
from sorlux.prbs import prbs7

FREQ = np.logspace(4, 9, 801)


def single_pole(pole, gain=1.0):
    return gain / np.sqrt(1 + (FREQ / pole) ** 2)


# bandwidth

def test_bandwidth_of_single_pole():
    assert measure.bandwidth(FREQ, single_pole(10e6)) == pytest.approx(10e6, rel=0.01)


def test_bandwidth_ignores_gain():
    assert measure.bandwidth(FREQ, single_pole(20e6, gain=6e3)) == pytest.approx(20e6, rel=0.01)


def test_bandwidth_after_peaking():
    peaked = single_pole(15e6) * (1 + 0.3 * np.exp(-((np.log10(FREQ) - 7.0) / 0.2) ** 2))
    found = measure.bandwidth(FREQ, peaked)
    assert 16e6 < found < 25e6


def test_bandwidth_never_falling_fails():
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth(FREQ, np.ones_like(FREQ))


def test_bandwidth_reference_outside_sweep_fails():
    with pytest.raises(MeasureError, match="reference"):
        measure.bandwidth(FREQ[FREQ > 1e6], single_pole(10e6)[FREQ > 1e6])


def test_bandwidth_garbled_input_fails():
    mag = single_pole(10e6)
    mag[100] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.bandwidth(FREQ, mag)
    with pytest.raises(MeasureError, match="rise"):
        measure.bandwidth(FREQ[::-1], single_pole(10e6)[::-1])
    with pytest.raises(MeasureError, match="length"):
        measure.bandwidth(FREQ, single_pole(10e6)[:-1])


# flatness

def bump(height_db, centre=2e6):
    return 10 ** (height_db * np.exp(-((np.log10(FREQ) - math.log10(centre)) / 0.1) ** 2) / 20)


def test_flatness_of_bump_and_dip():
    assert measure.flatness(FREQ, bump(1.5)) == pytest.approx(1.5, abs=0.02)
    assert measure.flatness(FREQ, bump(-2.5)) == pytest.approx(2.5, abs=0.02)


def test_flatness_outside_band_ignored():
    assert measure.flatness(FREQ, bump(6.0, centre=40e6)) < 0.01


def test_flatness_needs_whole_band():
    inside = FREQ < 3e6
    with pytest.raises(MeasureError, match="ends"):
        measure.flatness(FREQ[inside], bump(1.0)[inside])


# trim choice

def test_pick_code_flattest_in_both_orders():
    assert measure.pick_code({2: (12e6, 1.5), 5: (15e6, 0.5)}) == 5
    assert measure.pick_code({5: (15e6, 0.5), 2: (12e6, 1.5)}) == 5
    assert measure.pick_code({2: (15e6, 0.5), 5: (12e6, 1.5)}) == 2


def test_pick_code_tie_takes_bandwidth_in_both_orders():
    assert measure.pick_code({1: (11e6, 0.7), 6: (14e6, 0.7)}) == 6
    assert measure.pick_code({6: (11e6, 0.7), 1: (14e6, 0.7)}) == 1


def test_pick_code_bad_input_fails():
    with pytest.raises(MeasureError, match="no code"):
        measure.pick_code({})
    with pytest.raises(MeasureError, match="finite"):
        measure.pick_code({0: (math.nan, 1.0), 1: (12e6, 0.5)})


# crossings and sampling

def test_crossings_of_sine():
    t = np.linspace(0, 3e-6, 30001)
    v = 0.9 + 0.9 * np.sin(2 * math.pi * 1e6 * t + 0.1)
    rising = measure.crossings(t, v, 0.9, rising=True)
    falling = measure.crossings(t, v, 0.9, rising=False)
    assert rising == pytest.approx([1e-6 - 0.1 / (2 * math.pi * 1e6) + k * 1e-6 for k in range(3)], abs=1e-10)
    assert falling == pytest.approx([0.5e-6 - 0.1 / (2 * math.pi * 1e6) + k * 1e-6 for k in range(3)], abs=1e-10)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.sample([0, 1], [0, 1], [2])
    assert measure.sample([0, 1], [0, 2], [0.25]) == pytest.approx([0.5])


# error count against the known pattern

def test_align_finds_latency():
    sent = prbs7(154)
    received = [0, 1, 1] + sent[:151]
    assert measure.align(received, sent, 27, 8) == (3, 0)


def test_align_counts_one_error():
    sent = prbs7(154)
    received = [1] * 2 + sent[:152]
    received[100] ^= 1
    assert measure.align(received, sent, 27, 8) == (2, 1)


def test_align_stuck_outputs_fail():
    sent = prbs7(154)
    assert measure.align([0] * 154, sent, 27, 8)[1] == 64
    assert measure.align([1] * 154, sent, 27, 8)[1] == 63


def test_align_inverted_output_fails():
    sent = prbs7(154)
    assert measure.align([1 - bit for bit in sent], sent, 27, 8)[1] > 40


def test_align_bad_input_fails():
    with pytest.raises(MeasureError, match="neither"):
        measure.align([2] * 20, [0] * 20, 10, 4)
    with pytest.raises(MeasureError, match="none to compare"):
        measure.align([0] * 10, [0] * 10, 10, 4)
    with pytest.raises(MeasureError, match="fewer"):
        measure.align([0] * 20, [0] * 19, 10, 4)


# eye height

def test_eye_height_known():
    values = [0.060, 0.052, -0.050, -0.041, 0.070]
    bits = [1, 1, 0, 0, 1]
    assert measure.eye_height(values, bits) == pytest.approx(0.093)


def test_eye_height_swapped_bits_negative():
    values = [0.060, 0.052, -0.050, -0.041, 0.070]
    assert measure.eye_height(values, [0, 0, 1, 1, 0]) == pytest.approx(-0.120)


def test_eye_height_bad_input_fails():
    with pytest.raises(MeasureError, match="both"):
        measure.eye_height([0.1, 0.2], [1, 1])
    with pytest.raises(MeasureError, match="length"):
        measure.eye_height([0.1, 0.2], [1, 0, 1])
    with pytest.raises(MeasureError, match="finite"):
        measure.eye_height([0.1, math.nan], [1, 0])


# power

def test_power_constant_and_ramp():
    t = np.linspace(0, 1e-6, 101)
    assert measure.mean_power(t, np.full_like(t, 100e-6), 1.8, 0, 1e-6) == pytest.approx(180e-6)
    assert measure.mean_power(t, 200e-6 * t / 1e-6, 1.8, 0, 1e-6) == pytest.approx(180e-6)
    assert measure.mean_power(t, 200e-6 * t / 1e-6, 1.8, 0.5e-6, 1e-6) == pytest.approx(270e-6)


def test_power_wrong_sign_or_window_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="sign"):
        measure.mean_power(t, np.full_like(t, -100e-6), 1.8, 0, 1e-6)
    with pytest.raises(MeasureError, match="window"):
        measure.mean_power(t, np.full_like(t, 100e-6), 1.8, 0, 2e-6)


# offset by bisection

def bisection_record(offset, transimpedance=18e3, share=1.0, trials=10, low=-8e-6, high=8e-6, reads=3):
    """Trials of an ideal slicer that flips where V(TIA_OUT) - V(REF) passes -offset times the transimpedance.

    Each trial steps the photocurrent by the middle of the bracket left so far; REF has taken 1 - share of the step,
    and drifts by a further 1% of it over the read clocks."""
    levels, decisions, differences = [], [], []
    bottom, top = low, high
    for _ in range(trials):
        level = (bottom + top) / 2
        values = -transimpedance * share * level * (1 - 0.01 * np.arange(reads) / max(reads - 1, 1))
        bits = [int(-value / transimpedance > offset) for value in values]
        levels.append(level)
        decisions.append(bits)
        differences.append(values)
        if 2 * sum(bits) > reads:
            top = level
        else:
            bottom = level
    return levels, decisions, differences


@pytest.mark.parametrize("offset", [1.03e-6, -0.71e-6, 0.02e-6, -5.3e-6])
def test_bisection_trip_known(offset):
    found, bottom, top = measure.bisection_trip(*bisection_record(offset), 18e3, -8e-6, 8e-6)
    assert found == pytest.approx(offset, abs=0.02e-6)
    assert top - bottom == pytest.approx(16e-6 / 2 ** 10)
    assert (bottom + top) / 2 == pytest.approx(offset, abs=0.01e-6 + 0.01 * abs(offset))


def test_bisection_trip_uses_transimpedance():
    record = bisection_record(1.03e-6, transimpedance=9e3)
    assert measure.bisection_trip(*record, 9e3, -8e-6, 8e-6)[0] == pytest.approx(1.03e-6, abs=0.02e-6)
    assert measure.bisection_trip(*record, 18e3, -8e-6, 8e-6)[0] == pytest.approx(0.515e-6, abs=0.01e-6)


def test_bisection_trip_reads_difference_not_step():
    # REF took a fifth of the step, so the slicer needs a step of 1.25 uA for 1 uA of difference
    found, bottom, top = measure.bisection_trip(*bisection_record(1e-6, share=0.8), 18e3, -8e-6, 8e-6)
    assert found == pytest.approx(1e-6, abs=0.02e-6)
    assert (bottom + top) / 2 == pytest.approx(1.25e-6, abs=0.02e-6)


def test_bisection_trip_takes_majority():
    levels, decisions, differences = bisection_record(0.4e-6)
    kinds = [int(sum(bits) > 1) for bits in decisions]
    dithered = [[kind, 1 - kind, kind] for kind in kinds]
    assert measure.bisection_trip(levels, dithered, differences, 18e3, -8e-6, 8e-6)[0] == pytest.approx(0.4e-6,
                                                                                                        abs=0.02e-6)
    assert measure.majority([1, 0, 1]) == 1
    assert measure.majority([0]) == 0
    with pytest.raises(MeasureError, match="odd"):
        measure.majority([1, 0])
    with pytest.raises(MeasureError, match="neither"):
        measure.majority([1, 2, 0])


def test_bisection_trip_no_flip_fails():
    with pytest.raises(MeasureError, match="no majority of ones"):
        measure.bisection_trip(*bisection_record(9e-6), 18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="no majority of zeros"):
        measure.bisection_trip(*bisection_record(-9e-6), 18e3, -8e-6, 8e-6)


def test_bisection_trip_swapped_sign_or_decisions_fails():
    levels, decisions, differences = bisection_record(1.03e-6)
    with pytest.raises(MeasureError, match="does not fall"):
        measure.bisection_trip(levels, decisions, [-values for values in differences], 18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="bracket"):
        measure.bisection_trip(levels, [[1 - bit for bit in bits] for bits in decisions], differences, 18e3,
                               -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="bracket"):
        measure.bisection_trip([-level for level in levels], decisions, differences, 18e3, -8e-6, 8e-6)


def test_bisection_trip_garbled_fails():
    levels, decisions, differences = bisection_record(0.3e-6)
    bad = [values.copy() for values in differences]
    bad[4][1] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.bisection_trip(levels, decisions, bad, 18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="length"):
        measure.bisection_trip(levels[:-1], decisions, differences, 18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="decisions"):
        measure.bisection_trip(levels, decisions, [values[:2] for values in differences], 18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="stepped"):
        measure.bisection_trip([levels[0], levels[2], *levels[2:]], decisions, differences, 18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="positive"):
        measure.bisection_trip(levels, decisions, differences, -18e3, -8e-6, 8e-6)
    with pytest.raises(MeasureError, match="empty"):
        measure.bisection_trip([], [], [], 18e3, -8e-6, 8e-6)


# decisions

def clocked(bits, vdd=1.8, period=50e-9, latency=10e-9):
    """A clock and an output that takes each bit latency after the rising edge, on a fine grid."""
    t = np.arange(0, (len(bits) + 1) * period, 0.1e-9)
    clock = np.where((t % period) < period / 2, vdd, 0.0)
    index = np.floor((t - latency) / period).astype(int)
    out = np.where(index >= 0, np.array(bits + [bits[-1]])[np.clip(index, 0, len(bits))], 0) * vdd
    return t, clock, out


def test_decisions_read_each_bit():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, clock, out = clocked(bits)
    instants, found = measure.decisions(t, clock, out, 1.8, after=1e-9)
    assert found[:7] == bits[1:]
    assert instants[0] == pytest.approx(50e-9, abs=0.2e-9)


def test_decisions_on_falling_clock_differ():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, clock, out = clocked(bits)
    _, found = measure.decisions(t, 1.8 - clock, out, 1.8, after=1e-9)
    assert found[:7] != bits[1:]


# eye scan

def smoothed_record(bits, delay, bit_time=50e-9, start=100e-9, amplitude=0.05):
    """A bipolar NRZ record through a first-order filter, delayed by a known time."""
    t = np.arange(0, start + (len(bits) + 4) * bit_time, 0.25e-9)
    level = np.zeros_like(t)
    index = np.floor((t - start - delay) / bit_time).astype(int)
    inside = (index >= 0) & (index < len(bits))
    level[inside] = amplitude * (2 * np.array(bits)[index[inside]] - 1)
    out = np.zeros_like(t)
    for k in range(1, len(t)):
        out[k] = out[k - 1] + (level[k] - out[k - 1]) * 0.25e-9 / 8e-9
    return t, out


def test_eye_scan_finds_late_centre():
    bits = prbs7(60)
    t, v = smoothed_record(bits, delay=62e-9)
    eye, latency, phase = measure.eye_scan(t, v, bits, 100e-9, 50e-9, 10, 3, 1e-9)
    assert 62e-9 + 25e-9 <= latency * 50e-9 + phase <= 62e-9 + 50e-9
    assert eye == pytest.approx(0.1, abs=0.01)


def test_eye_scan_short_record_fails():
    bits = prbs7(60)
    t, v = smoothed_record(bits, delay=10e-9)
    with pytest.raises(MeasureError, match="ends"):
        measure.eye_scan(t[: len(t) // 2], v[: len(t) // 2], bits, 100e-9, 50e-9, 10, 3, 1e-9)


def test_late_bits_hold_and_reset_low():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    t, clock, out = clocked(bits)
    instants, found = measure.decisions(t, clock, out, 1.8, after=1e-9)
    assert measure.late_bits(t, clock, out, 1.8, instants[:-1]) == found[:-1]
    dropped = np.where(clock > 0.9, out, 0.0)
    assert measure.late_bits(t, clock, dropped, 1.8, instants[:-1]) == [0] * (len(instants) - 1)


def test_late_bits_without_next_edge_fails():
    t, clock, out = clocked([1, 0, 1])
    instants, _ = measure.decisions(t, clock, out, 1.8, after=1e-9)
    with pytest.raises(MeasureError, match="no rising edge"):
        measure.late_bits(t, clock, out, 1.8, instants)


# noise contributors

def noise_values(shares):
    values = {"onoise_total": float(np.sqrt(sum(share ** 2 for share in shares.values())))}
    for instance, share in shares.items():
        if ".xr" in instance:
            values[f"onoise_total_r.{instance}.rhead"] = share / np.sqrt(2)
            values[f"onoise_total_r.{instance}.rbody"] = share / np.sqrt(2)
            values[f"onoise_total_r.{instance}.rbody_thermal"] = share / np.sqrt(2)
        else:
            values[f"onoise_total.m.{instance}.msky130_fd_pr__nfet_01v8"] = share
            values[f"onoise_total.m.{instance}.msky130_fd_pr__nfet_01v8.id"] = share * 0.9
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_noise_contributors_known_ranking(order):
    shares = dict(list({"xdut.xtia.xr2": 3e-4, "xdut.xctle.xmbp": 2e-4, "xdut.xtia.xmn": 1e-4}.items())[::order])
    values = noise_values(shares)
    ranked = measure.noise_contributors(values, values["onoise_total"], most=2)
    assert [name for name, _ in ranked] == ["xdut.xtia.xr2", "xdut.xctle.xmbp"]
    assert ranked[0][1] == pytest.approx(3e-4, rel=1e-6)


def test_noise_contributors_must_add_up():
    values = noise_values({"xdut.xtia.xr2": 3e-4, "xdut.xtia.xmn": 1e-4})
    with pytest.raises(measure.MeasureError, match="give"):
        measure.noise_contributors(values, 2 * values["onoise_total"])


def test_noise_contributors_bad_input_fails():
    with pytest.raises(measure.MeasureError, match="no device"):
        measure.noise_contributors({"onoise_total": 1e-4, "inoise_total": 1e-3}, 1e-4)
    values = noise_values({"xdut.xtia.xmn": 1e-4})
    values["onoise_total.m.xdut.xtia.xmn.msky130_fd_pr__nfet_01v8"] = float("nan")
    with pytest.raises(measure.MeasureError, match="not a noise value"):
        measure.noise_contributors(values, 1e-4)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.noise_contributors(values, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_share_known_answer(order):
    shares = dict(list({"xdut.xdcr.xms": 1e-4, "xdut.xtia.xr2": 3e-4, "xdut.xdcr.xrs": 1e-4}.items())[::order])
    values = noise_values(shares)
    assert measure.noise_share(values, values["onoise_total"], "xdut.xdcr") == pytest.approx(100 * 2 / 11, rel=1e-6)
    assert measure.noise_share(values, values["onoise_total"], "xdut.xtia") == pytest.approx(100 * 9 / 11, rel=1e-6)


def test_noise_share_needs_the_block():
    values = noise_values({"xdut.xdcrx.xms": 1e-4, "xdut.xtia.xr2": 3e-4})
    with pytest.raises(measure.MeasureError, match="no device of xdut.xdcr"):
        measure.noise_share(values, values["onoise_total"], "xdut.xdcr")
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.noise_share(values, 0, "xdut.xdcr")


def step_record(tau, rising=True):
    t = np.linspace(0, 4e-3, 8001)
    v = np.where(t > 1e-3, 1 - np.exp(-(t - 1e-3) / tau), 0.0)
    return t, (0.5 + v if rising else 1.5 - v)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("tau", [0.1e-3, 0.2e-3])
def test_settle_time_of_a_single_pole(tau, rising):
    t, v = step_record(tau, rising)
    settle, final = measure.settle_time(t, v, 1e-3, 4e-3, 0.01, 0.5e-3)
    assert settle == pytest.approx(tau * math.log(100), rel=2e-3)
    assert final == pytest.approx(1.5 if rising else 0.5, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_takes_the_last_exit(sign):
    t = np.linspace(0, 4e-3, 40001)
    after = np.clip(t - 1e-3, 0, None)
    ring = sign * 0.05 * np.exp(-after / 0.3e-3) * np.cos(2 * math.pi * after / 0.4e-3)
    v = 1.0 + np.where(t > 1e-3, ring, sign * 0.05)
    settle, _ = measure.settle_time(t, v, 1e-3, 4e-3, 0.01, 0.5e-3)
    exits = after[(np.abs(ring) > 0.01) & (t > 1e-3)]
    assert settle == pytest.approx(exits.max(), abs=2e-6)
    assert 0.3e-3 < settle < 0.6e-3


def test_settle_time_bad_records_fail():
    t, v = step_record(0.2e-3)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settle_time(t, np.ones_like(t), 1e-3, 4e-3, 0.01, 0.5e-3)
    with pytest.raises(MeasureError, match="still changes"):
        measure.settle_time(t, t * 100, 1e-3, 4e-3, 0.01, 0.5e-3)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.settle_time(t, v, 1e-3, 5e-3, 0.01, 0.5e-3)
    with pytest.raises(MeasureError, match="positive"):
        measure.settle_time(t, v, 1e-3, 4e-3, 0, 0.5e-3)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.settle_time(t, garbled, 1e-3, 4e-3, 0.01, 0.5e-3)
    with pytest.raises(MeasureError, match="still changes"):
        measure.settle_time(*step_record(1.2e-3), 1e-3, 4e-3, 0.01, 0.5e-3)


# ramp hold

def held_ramp(rising_first=True):
    """REF settling to a level after a ramp starts at 1 ms, and a threshold error with a bump and a dip."""
    t = np.linspace(0, 2e-3, 20001)
    after = np.clip(t - 1e-3, 0, None)
    ref = 0.3 + 0.05 * (1 - np.exp(-after / 50e-6))
    sign = 1 if rising_first else -1
    difference = (2e-3 + sign * 0.03 * np.exp(-((after - 50e-6) / 10e-6) ** 2)
                  - sign * 0.05 * np.exp(-((after - 150e-6) / 10e-6) ** 2) + 0.01 * (1 - np.exp(-after / 20e-6)))
    return t, ref, difference


@pytest.mark.parametrize("rising_first", [True, False])
def test_ramp_hold_known_answer(rising_first):
    t, ref, difference = held_ramp(rising_first)
    found = measure.ramp_hold(t, ref, difference, 1e-3, 1.5e-3, 100e-6)
    drift = 2 * 0.05 * (np.exp(-8) - 2 * np.exp(-9) + np.exp(-10))
    assert found["drift"] == pytest.approx(drift, rel=1e-3)
    assert found["threshold"] == pytest.approx(0.01, abs=1e-5)
    assert found["peak"] == pytest.approx((-0.05 if rising_first else 0.05) + 0.01, abs=2e-4)


def test_ramp_hold_picks_the_larger_of_bump_and_dip_in_both_orders():
    t = np.linspace(0, 1e-3, 10001)
    ref = np.full_like(t, 0.3)
    bump = 0.04 * np.exp(-((t - 0.3e-3) / 10e-6) ** 2)
    dip = -0.02 * np.exp(-((t - 0.6e-3) / 10e-6) ** 2)
    assert measure.ramp_hold(t, ref, bump + dip, 0.1e-3, 0.9e-3, 50e-6)["peak"] == pytest.approx(0.04, abs=1e-5)
    assert measure.ramp_hold(t, ref, -bump - dip, 0.1e-3, 0.9e-3, 50e-6)["peak"] == pytest.approx(-0.04, abs=1e-5)
    later = 0.04 * np.exp(-((t - 0.6e-3) / 10e-6) ** 2) - 0.02 * np.exp(-((t - 0.3e-3) / 10e-6) ** 2)
    assert measure.ramp_hold(t, ref, later, 0.1e-3, 0.9e-3, 50e-6)["peak"] == pytest.approx(0.04, abs=1e-5)


def test_ramp_hold_drift_of_a_moving_ref():
    t = np.linspace(0, 1e-3, 10001)
    ref = 0.3 - 20.0 * t
    found = measure.ramp_hold(t, ref, np.zeros_like(t), 0.1e-3, 0.9e-3, 40e-6)
    assert found["drift"] == pytest.approx(-20.0 * 40e-6, rel=1e-3)
    assert found["threshold"] == 0


def test_ramp_hold_bad_records_fail():
    t, ref, difference = held_ramp()
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.ramp_hold(t, ref, difference, 1e-3, 2.5e-3, 100e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.ramp_hold(t, ref, difference, 1e-3, 1.05e-3, 100e-6)
    with pytest.raises(MeasureError, match="positive"):
        measure.ramp_hold(t, ref, difference, 1e-3, 1.5e-3, 0)
    with pytest.raises(MeasureError, match="length"):
        measure.ramp_hold(t, ref, difference[:-1], 1e-3, 1.5e-3, 100e-6)
    garbled = difference.copy()
    garbled[12000] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.ramp_hold(t, ref, garbled, 1e-3, 1.5e-3, 100e-6)


# error burst

def test_error_burst_known_answer():
    sent = prbs7(100)
    received = [0, 0] + sent[:98]
    for k in (40, 43, 47):
        received[k] ^= 1
    assert measure.error_burst(received, sent, 2, 30) == (3, 40, 47)
    assert measure.error_burst(received, sent, 2, 44) == (1, 47, 47)
    assert measure.error_burst(received, sent, 2, 48) == (0, None, None)


def test_error_burst_at_the_wrong_lag_runs_to_the_end():
    sent = prbs7(100)
    received = [0] + sent[:99]
    assert measure.error_burst(received, sent, 1, 10) == (0, None, None)
    count, first, last = measure.error_burst(received, sent, 2, 10)
    assert count > 20 and first < 20 and last > 80


def test_error_burst_bad_input_fails():
    sent = prbs7(100)
    with pytest.raises(MeasureError, match="neither"):
        measure.error_burst([2] + sent[1:], sent, 0, 10)
    with pytest.raises(MeasureError, match="fewer"):
        measure.error_burst(sent, sent[:50], 0, 10)
    with pytest.raises(MeasureError, match="leave none"):
        measure.error_burst(sent, sent, 0, 100)
    with pytest.raises(MeasureError, match="leave none"):
        measure.error_burst(sent, sent, 5, 2)


# rate search

def limit_trial(limit, tried=None):
    def trial(rate):
        if tried is not None:
            tried.append(rate)
        return rate <= limit
    return trial


@pytest.mark.parametrize("limit", [0.7, 0.33, 2.9])
def test_rate_search_brackets_the_limit(limit):
    tried = measure.rate_search(limit_trial(limit), 0.2, 0.05, 3.2, 5)
    assert len(tried) == 5 and tried[0] == (0.2, True)
    fastest = measure.fastest_passing(tried)
    assert limit / (3.2 / 0.2) ** (1 / 16) < fastest <= limit


def test_rate_search_below_the_first_rate():
    tried = measure.rate_search(limit_trial(0.1), 0.2, 0.05, 3.2, 3)
    assert [passed for _, passed in tried] == [False, True, False]
    assert tried[1][0] == pytest.approx(0.1)
    assert measure.fastest_passing(tried) == pytest.approx(0.1)


def test_rate_search_bad_bracket_fails():
    with pytest.raises(MeasureError, match="between"):
        measure.rate_search(limit_trial(1), 5, 0.05, 3.2, 5)
    with pytest.raises(MeasureError, match="between"):
        measure.rate_search(limit_trial(1), 0.2, 0, 3.2, 5)
    with pytest.raises(MeasureError, match="one run"):
        measure.rate_search(limit_trial(1), 0.2, 0.05, 3.2, 0)


def test_rate_search_passes_on_trial_errors():
    def broken(rate):
        raise MeasureError("no decisions")
    with pytest.raises(MeasureError, match="no decisions"):
        measure.rate_search(broken, 0.2, 0.05, 3.2, 5)


@pytest.mark.parametrize("tried, fastest", [
    ([(0.2, True), (0.8, False), (0.4, True)], 0.4),
    ([(0.4, True), (0.8, False), (0.2, True)], 0.4),
    ([(0.2, True), (0.4, False), (0.8, True)], 0.2),
    ([(0.8, True), (0.4, False), (0.2, True)], 0.2),
    ([(0.2, False), (0.1, False)], 0.0),
])
def test_fastest_passing_in_any_order(tried, fastest):
    assert measure.fastest_passing(tried) == fastest


def test_fastest_passing_bad_input_fails():
    with pytest.raises(MeasureError, match="no rate"):
        measure.fastest_passing([])
    with pytest.raises(MeasureError, match="verdict"):
        measure.fastest_passing([(0.2, "yes")])
    with pytest.raises(MeasureError, match="verdict"):
        measure.fastest_passing([(-0.2, True)])
    with pytest.raises(MeasureError, match="verdict"):
        measure.fastest_passing([(math.nan, True)])
