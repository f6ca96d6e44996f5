"""Bench helpers: PRBS, tables, chain circuit"""

import math
from pathlib import Path

import numpy as np
import pytest

from sorlux import chain, ngspice
from sorlux.measure import MeasureError
from sorlux.prbs import prbs7

CASES = Path(__file__).parent / "cases"


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))


def test_prbs7_starts_from_all_ones():
    assert prbs7(8) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_bad_state_fails():
    with pytest.raises(ValueError):
        prbs7(10, state=0)


def test_read_table_good():
    table = ngspice.read_table(CASES / "wrdata_good.txt")
    assert table["frequency"] == [1e4, 1e5, 1e6]
    assert table["magnitude"][2] == 1.8e4


@pytest.mark.parametrize("name, words", [("wrdata_ragged.txt", "columns"), ("wrdata_garbled.txt", "not a number"),
                                         ("wrdata_header_only.txt", "no data"), ("absent.txt", "no such")])
def test_read_table_bad_fails(name, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.read_table(CASES / name)


def test_setting_outside_signoff_fails():
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_DIR"):
        ngspice.Setting({})


def test_trim_bits():
    assert chain.bits_of(6) == [0, 1, 1]
    assert chain.bits_of(1) == [1, 0, 0]
    with pytest.raises(ValueError):
        chain.bits_of(8)


def test_latch_nodeset_sets_dout_high_in_the_receiver():
    # Q high and QB low give DOUT high; the receiver's circuit carries it once, on its own slicer
    assert chain.latch_nodeset("xdut.xslicer") == ".nodeset v(xdut.xslicer.q)={vdd} v(xdut.xslicer.qb)=0"
    lines = chain.circuit("dc 0.5", "dc 0").split("\n")
    assert lines.count(chain.latch_nodeset("xdut.xslicer")) == 1


def test_prbs_drive_levels_and_edges():
    text = chain.prbs_drive([1, 1, 0], 100e-9)
    numbers = [float(word) for word in text[4:-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, 0.5)
    assert (100e-9, 0.5) in points and (102e-9, 1.0) in points
    assert (200e-9, 1.0) in points and (202e-9, 0.0) in points
    assert all(b[0] >= a[0] for a, b in zip(points, points[1:]))



def test_prbs_drive_scaled_light():
    numbers = [float(word) for word in chain.prbs_drive([1, 0], 100e-9, light=0.3)[4:-1].split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0.0, 0.15)
    assert (102e-9, 0.3) in points and (152e-9, 0.0) in points
    assert max(level for _, level in points) == pytest.approx(0.3)
    for light in (0.0, -0.3, 1.5):
        with pytest.raises(ValueError):
            chain.prbs_drive([1, 0], 100e-9, light=light)


def test_drive_and_clock_keep_edges_late_in_a_run():
    start = 3.02e-3
    numbers = [float(word) for word in chain.prbs_drive([1, 0], start)[4:-1].split()]
    times = numbers[::2]
    assert min(abs(t - (start + 2e-9)) for t in times) < 1e-13
    assert min(abs(t - (start + 50e-9)) for t in times) < 1e-13
    phase = float(chain.clock_source(start + 1.5e-9, 1.8).split()[2])
    assert phase == pytest.approx(start + 1.5e-9, abs=1e-13)


def test_circuit_polarity_and_pins():
    text = chain.circuit("dc 0.5", "dc 0", code=5)
    assert "gpd vdd_pd pd led 0" in text
    assert "vtrim0 trim0_in 0 {1*vdd}" in text and "vtrim1 trim1_in 0 {0*vdd}" in text and "vtrim2 trim2_in 0 {1*vdd}" in text
    assert "xdut vdd_ip 0 pd clk dout trim0 trim1 trim2 test_en range iinj inj_data sorlux_rx" in text


def test_circuit_range_sets_pin_and_led_pole():
    white = chain.circuit("dc 0.5", "dc 0", code=3)
    rgb = chain.circuit("dc 0.5", "dc 0", code=3, rgb=True)
    assert "vrange range_in 0 {0*vdd}" in white and "vrange range_in 0 {1*vdd}" in rgb
    white_cap = float(next(line for line in white.splitlines() if line.startswith("cled")).split()[3])
    rgb_cap = float(next(line for line in rgb.splitlines() if line.startswith("cled")).split()[3])

    # rled is 1 kOhm, so each cap gives its LED pole
    assert 1 / (2 * math.pi * 1e3 * white_cap) == pytest.approx(500e3, rel=1e-5)
    assert 1 / (2 * math.pi * 1e3 * rgb_cap) == pytest.approx(5e6, rel=1e-5)
    assert chain.led_pole(False) == 500e3 and chain.led_pole(True) == 5e6


@pytest.mark.parametrize("text, rgb", [("0", False), ("1", True), ("1.0", True), ("0.0", False)])
def test_trim_range_levels(text, rgb):
    assert ngspice.trim_range(text) is rgb


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "rgb", ""])
def test_trim_range_bad_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.trim_range(text)


def test_setting_reads_range():
    environ = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8",
               "SIGNOFF_CORNER": "tt"}
    assert not ngspice.Setting(environ).rgb
    assert ngspice.Setting({**environ, "SIGNOFF_RANGE": "1"}).rgb
    with pytest.raises(ngspice.SimulationError):
        ngspice.Setting({**environ, "SIGNOFF_RANGE": "3"})


def test_echoed_takes_last_value():
    log = "x = 1\nrt_kohm = 18.5\nnoise\nrt_kohm = 21.25\n"
    assert ngspice.echoed(log, ["rt_kohm", "x"]) == {"rt_kohm": 21.25, "x": 1.0}


def test_echoed_missing_or_garbled_fails():
    with pytest.raises(ngspice.SimulationError, match="printed no"):
        ngspice.echoed("rt = 1\n", ["rt_kohm"])
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.echoed("rt_kohm = nine\n", ["rt_kohm"])


def test_complex_column():
    table = {"h_re": [1.0, 0.0], "h_im": [0.0, -2.0]}
    assert list(ngspice.complex_column(table, "h")) == [1 + 0j, -2j]
    with pytest.raises(ngspice.SimulationError, match="h_im"):
        ngspice.complex_column({"h_re": [1.0]}, "h")


def test_wire_loads_good():
    loads = chain.wire_loads(CASES / "wires_good.txt")
    assert loads == {"A": pytest.approx(15e-15), "B": pytest.approx(0.2e-12)}


@pytest.mark.parametrize("name, words", [("wires_garbled.txt", "not read"), ("wires_not_to_vss.txt", "VSS"),
                                         ("absent.sp", "no top-level")])
def test_wire_loads_bad_fails(name, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        chain.wire_loads(CASES / name)


def test_wire_loads_of_the_top_level():
    loads = chain.wire_loads()
    assert set(loads) >= {"TIA_OUT", "REF", "EQP", "EQN", "VBP", "VBT"}


def test_ac_sweep_matches_ngspice_steps():
    freq, sweep = chain.ac_sweep()
    assert sweep == "dec 40 10000 3e+08"
    assert freq.size == 180
    assert freq[0] == pytest.approx(10e3)
    assert freq[40] == pytest.approx(100e3)
    assert 290e6 < freq[-1] <= 300e6


def test_kit_pins_levels_and_clock():
    lines = chain.kit_pins((("trim0", "trim_b0"), ("test_en", 1)), "dc 0")
    assert "vtrim0 trim0_in 0 {trim_b0*vdd}" in lines
    assert "vtest_en test_en_in 0 {1*vdd}" in lines
    assert "vclk clk_in 0 dc 0" in lines
    assert any(line.startswith("xbuf_clk ") and line.endswith("sky130_fd_sc_hd__clkbuf_4") for line in lines)


def prbs_record(sent, lag, flip=None, unheld=None, vdd=1.8, start=100e-9, phase=10e-9):
    """Clock, DOUT and slicer input of a receiver that returns sent[n - lag] at decision n."""
    count = len(sent)
    t = np.arange(0, start + (count + 2) * chain.BIT_TIME, 0.25e-9)
    since = t - start - phase
    slot = np.floor(since / chain.BIT_TIME).astype(int)
    clk = np.where((since >= 0) & (since % chain.BIT_TIME < chain.BIT_TIME / 2), vdd, 0.0)
    received = [sent[n - lag] if n >= lag else 0 for n in range(count)]
    if flip is not None:
        received[flip] ^= 1
    bit = np.array([received[min(max(n, 0), count - 1)] for n in slot])
    late = since % chain.BIT_TIME > chain.BIT_TIME - 5e-9
    if unheld is not None:
        bit = np.where((slot == unheld) & late, 1 - bit, bit)
    dout = np.where(since >= 2e-9, bit * vdd, 0.0)
    # the slicer input holds each bit from half a bit before its decision to half a bit after
    centred = np.clip(np.floor((since + chain.BIT_TIME / 2) / chain.BIT_TIME).astype(int), 0, count - 1)
    difference = np.where(np.array(received)[centred] == 1, 0.1, -0.1)
    return {"time": t, "clk": clk, "dout": dout, "difference": difference}


@pytest.mark.parametrize("lag", [1, 3])
def test_score_known_answer(lag):
    sent = prbs7(40)
    found = chain.score(prbs_record(sent, lag), 1.8, 100e-9, sent, 12, 8)
    assert (found["errors"], found["hold_errors"], found["lag"]) == (0, 0, lag)
    assert found["eye"] == pytest.approx(0.2, abs=1e-9)


def test_score_counts_errors_and_unheld_decisions():
    sent = prbs7(40)
    found = chain.score(prbs_record(sent, 1, flip=20), 1.8, 100e-9, sent, 12, 8)
    assert (found["errors"], found["hold_errors"], found["lag"]) == (1, 0, 1)
    assert found["eye"] == pytest.approx(0.0, abs=1e-9)
    found = chain.score(prbs_record(sent, 1, unheld=25), 1.8, 100e-9, sent, 12, 8)
    assert (found["errors"], found["hold_errors"]) == (0, 1)


def test_score_missing_decisions_fail():
    sent = prbs7(40)
    record = prbs_record(sent, 1)
    short = {key: value[record["time"] < 100e-9 + 30 * chain.BIT_TIME] for key, value in record.items()}
    with pytest.raises(MeasureError, match="bit slots"):
        chain.score(short, 1.8, 100e-9, sent, 12, 8)


def test_burst_known_answer():
    sent = prbs7(80)
    record = prbs_record(sent, 1, flip=50)
    found = chain.burst(record, 1.8, 100e-9, sent, 40, 12, 8, 20)
    assert (found["before"], found["hold_errors"], found["lag"], found["errors"]) == (0, 0, 1, 1)
    assert found["first"] == found["last"] == pytest.approx(100e-9 + 10e-9 + 50 * chain.BIT_TIME, abs=0.2e-9)
    assert found["over"]
    clean = chain.burst(prbs_record(sent, 2), 1.8, 100e-9, sent, 40, 12, 8, 20)
    assert (clean["errors"], clean["lag"], clean["first"], clean["last"], clean["over"]) == (0, 2, None, None, True)


def test_burst_counts_errors_before_the_step_apart():
    sent = prbs7(80)
    found = chain.burst(prbs_record(sent, 1, flip=30), 1.8, 100e-9, sent, 40, 12, 8, 20)
    assert (found["before"], found["errors"]) == (1, 0)


def test_burst_not_over_and_missing_decisions():
    sent = prbs7(80)
    late = chain.burst(prbs_record(sent, 1, flip=70), 1.8, 100e-9, sent, 40, 12, 8, 20)
    assert (late["errors"], late["over"]) == (1, False)
    with pytest.raises(MeasureError, match="no room"):
        chain.burst(prbs_record(sent, 1), 1.8, 100e-9, sent, 40, 12, 8, 41)
    record = prbs_record(sent, 1)
    short = {key: value[record["time"] < 100e-9 + 60 * chain.BIT_TIME] for key, value in record.items()}
    with pytest.raises(MeasureError, match="bit slots"):
        chain.burst(short, 1.8, 100e-9, sent, 40, 12, 8, 20)
