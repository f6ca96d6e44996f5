"""Offset bench: the bisection's log and trial records"""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sorlux import ngspice
from sorlux.measure import MeasureError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "offset.py"
spec = importlib.util.spec_from_file_location("offset_bench", BENCH)
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

VDD = 1.8


def log_of(lines):
    return "\n".join(["equalized_dc = 1.2E-07", *lines, "bracket done"]) + "\n"


def good_lines():
    return [f"trial {k} x = {x:g} ones = {ones}" for k, (x, ones) in
            enumerate([(0, 0), (4e-6, 3), (2e-6, 3), (1e-6, 3), (5e-7, 0), (7.5e-7, 3), (6.25e-7, 2), (5.625e-7, 1),
                       (5.9375e-7, 0), (6.09375e-7, 3)])]


def test_trials_good():
    found = offset.trials(log_of(good_lines()))
    assert len(found) == offset.TRIALS
    assert found[1] == (4e-6, 3)
    assert found[9] == (6.09375e-7, 3)


def test_trials_missing_or_garbled_fails():
    lines = good_lines()
    with pytest.raises(MeasureError, match="printed 9 trials"):
        offset.trials(log_of(lines[:-1]))
    with pytest.raises(MeasureError, match="not read"):
        offset.trials(log_of(lines[:3] + ["trial 3 x = 1E-0x ones = 3"] + lines[4:]))
    with pytest.raises(MeasureError, match="reads trial"):
        offset.trials(log_of([lines[1], lines[0], *lines[2:]]))
    with pytest.raises(MeasureError, match="reads trial"):
        offset.trials(log_of(lines[:2] + ["trial 2 x = 2E-06 ones = 4"] + lines[3:]))


def write_trial(folder, k, bits, delay=2e-9, start_gap=0.0, drop=None, slope=0.0):
    """A trial record with the bench's clock and DOUT taking each bit delay after its rising edge."""
    t = np.arange(0, offset.STOP + 0.05e-9, 0.1e-9)
    edges = 25.4e-9 + 50e-9 * np.arange(7)
    clock = np.where(((t - 25.4e-9) % 50e-9 < 25e-9) & (t >= 25.4e-9), VDD, 0.0)
    level = np.zeros_like(t)
    for edge, bit in zip(edges[3:6], bits):
        level[t >= edge + delay] = bit * VDD
    level[t >= edges[6] + delay] = bits[-1] * VDD
    difference = np.full_like(t, -2e-3)
    difference[0] = start_gap
    columns = {"time": t, "clk": clock, "dout": level, "difference": difference, "equalized": 0.5e-3 + slope * t}
    if drop:
        del columns[drop]
    lines = [" ".join(columns)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns.values())]
    (folder / f"offset_trial_{k}").write_text("\n".join(lines) + "\n")


def setting(folder):
    return SimpleNamespace(folder=folder, vdd=VDD)


def test_read_trial_good(tmp_path):
    write_trial(tmp_path, 0, [1, 0, 1])
    bits, differences, equalized, late = offset.read_trial(setting(tmp_path), 0, 2)
    assert bits == [1, 0, 1]
    assert differences == pytest.approx([-2e-3] * 3)
    assert equalized == pytest.approx([0.5e-3] * 3)
    assert late == pytest.approx(2.4e-9, abs=0.15e-9)


def test_read_trial_disagrees_with_run_fails(tmp_path):
    write_trial(tmp_path, 3, [1, 1, 0])
    with pytest.raises(MeasureError, match="gives 2 ones where the run counted 3"):
        offset.read_trial(setting(tmp_path), 3, 3)


def test_read_trial_times_late_decision(tmp_path):
    write_trial(tmp_path, 1, [0, 1, 0], delay=offset.FINE_AFTER + 1e-9)
    assert offset.read_trial(setting(tmp_path), 1, 1)[3] == pytest.approx(offset.FINE_AFTER + 1.4e-9, abs=0.15e-9)
    write_trial(tmp_path, 2, [0, 0, 0], delay=offset.FINE_AFTER + 1e-9)
    assert offset.read_trial(setting(tmp_path), 2, 0)[3] == 0.0


def test_check_late():
    levels = [0.0, 4e-6, 2e-6, 1e-6, 0.5e-6]
    on_time = [2e-9] * 5
    offset.check_late(levels, on_time, 0.6e-6)
    near = on_time[:4] + [offset.FINE_AFTER + 2e-9]
    offset.check_late(levels, near, 0.5e-6 + 0.8 * offset.LATE_BAND)
    with pytest.raises(MeasureError, match="trial 4, -60 nA from the trip"):
        offset.check_late(levels, near, 0.56e-6)
    with pytest.raises(MeasureError, match="trial 1"):
        offset.check_late(levels, [2e-9, offset.FINE_AFTER + 0.1e-9, 2e-9, 2e-9, 2e-9], 0.6e-6)


def test_read_trial_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such table"):
        offset.read_trial(setting(tmp_path), 5, 0)
    write_trial(tmp_path, 2, [0, 0, 0], drop="equalized")
    with pytest.raises(MeasureError, match="lacks equalized"):
        offset.read_trial(setting(tmp_path), 2, 0)
    write_trial(tmp_path, 4, [0, 0, 0], start_gap=20e-3)
    with pytest.raises(MeasureError, match="REF did not start"):
        offset.read_trial(setting(tmp_path), 4, 0)
    path = tmp_path / "offset_trial_6"
    write_trial(tmp_path, 6, [0, 0, 0])
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        offset.read_trial(setting(tmp_path), 6, 0)


def test_fine_source_covers_each_read_edge():
    words = " ".join(line.lstrip("+ ") for line in offset.fine_source() if not line.startswith(("*", "r")))
    numbers = [float(word) for word in words.replace("vfine fine 0 pwl(", "").replace(")", "").split()]
    corners = np.array(numbers[0::2])
    assert np.all(np.diff(corners) > 0)
    for edge in offset.READS:
        inside = corners[(corners >= edge - offset.FINE_BEFORE - 1e-12) & (corners <= edge + offset.FINE_AFTER + 1e-12)]
        assert inside[0] <= edge and inside[-1] >= edge + offset.FINE_AFTER - 1e-12
        assert np.max(np.diff(inside)) <= offset.FINE_STEP * 1.001
