"""Receiver model"""

import math

import numpy as np
import pytest

from model import channel, fit, noise, offset
from sorlux import measure

FREQ = np.logspace(3, 9, 241)
FLAT_TIA = channel.Tia(20e3, 1e12, 0.5, 1e12, 1e12)


def ctle_at(zero, natural=40e6, quality=0.45, third=200e6, gain=0.3):
    return channel.Ctle(gain, zero, natural, quality, third)


# single pole

def test_pole_corner_and_phase():
    value = channel.pole(10e6, 10e6)
    assert abs(value) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(-45, abs=1e-6)


def test_pole_bandwidth_known():
    assert measure.bandwidth(FREQ, np.abs(channel.pole(FREQ, 3e6))) == pytest.approx(3e6, rel=0.01)


def test_threshold_path_is_high_pass_at_ref_pole():
    path = channel.threshold_path(FREQ, 10e3, coupling=0.02)
    assert abs(path[-1]) == pytest.approx(0.98, rel=1e-4)
    assert abs(channel.threshold_path(10e3, 10e3)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert abs(channel.threshold_path(1e3, 10e3)) < 0.11


# zero against the LED pole

def test_zero_on_led_pole_is_flat():
    stages = {0: ctle_at(500e3, natural=1e12, quality=0.5, third=1e15),
              1: ctle_at(500e3, natural=40e6, quality=0.5, third=1e15)}
    blocks = channel.Blocks(500e3, FLAT_TIA, 1.0, 0.0, stages)
    assert measure.flatness(FREQ, np.abs(channel.equalized(FREQ, blocks, 0))) < 0.001
    response = np.abs(channel.equalized(FREQ, blocks, 1))

    # a double real pole falls 3 dB at sqrt(sqrt(2) - 1) of its frequency
    assert measure.bandwidth(FREQ, response) == pytest.approx(40e6 * math.sqrt(math.sqrt(2) - 1), rel=0.01)


def test_zero_off_led_pole_is_not_flat():
    for zero in (250e3, 1e6):
        blocks = channel.Blocks(500e3, FLAT_TIA, 1.0, 0.0, {0: ctle_at(zero)})
        assert measure.flatness(FREQ, np.abs(channel.equalized(FREQ, blocks, 0))) > 3


def test_peaking_is_lower_pole_over_zero():
    stage = ctle_at(500e3, natural=20e6, quality=0.4)
    low, high = stage.pair
    assert abs(low) < abs(high)
    assert abs(low) * abs(high) == pytest.approx(20e6 ** 2, rel=1e-9)
    assert abs(low) + abs(high) == pytest.approx(20e6 / 0.4, rel=1e-9)
    assert stage.peaking == pytest.approx(abs(low) / 500e3, rel=1e-9)


def test_equalized_unknown_code_fails():
    blocks = channel.Blocks(500e3, FLAT_TIA, 1.0, 0.0, {3: ctle_at(500e3)})
    with pytest.raises(KeyError):
        channel.equalized(FREQ, blocks, 4)


# fits

def test_fit_tia_recovers_parameters():
    stage = channel.Tia(21e3, 80e6, 0.7, 70e6, 130e6)
    found, worst = fit.fit_tia(FREQ, -channel.tia(FREQ, stage), 10e3, 200e6)
    assert worst < 0.01
    assert found.transimpedance == pytest.approx(21e3, rel=1e-3)
    assert found.natural == pytest.approx(80e6, rel=1e-2)
    assert found.quality == pytest.approx(0.7, rel=1e-2)


def test_tia_gate_pole_known():
    flat = channel.Tia(20e3, 1e12, 0.5, 1e12, 1e12, 30e6)
    value = channel.tia(30e6, flat)
    assert abs(value) == pytest.approx(20e3 / math.sqrt(2), rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(-45, abs=0.1)
    assert channel.tia(30e6, channel.Tia(20e3, 1e12, 0.5, 1e12, 1e12)) == pytest.approx(20e3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(70e6, 250e6), (250e6, 70e6)])
def test_fit_tia_recovers_gate_pole_in_either_order(first, second):
    found, worst = fit.fit_tia(FREQ, -channel.tia(FREQ, channel.Tia(21e3, 80e6, 0.7, first, 130e6, second)),
                               10e3, 200e6)
    assert worst < 0.01
    assert found.pole == pytest.approx(70e6, rel=1e-2)
    assert found.gate_pole == pytest.approx(250e6, rel=1e-2)
    assert found.zero == pytest.approx(130e6, rel=1e-2)


def test_fit_tia_without_gate_pole_sends_it_out_of_band():
    found, worst = fit.fit_tia(FREQ, -channel.tia(FREQ, channel.Tia(21e3, 80e6, 0.7, 70e6, 130e6)), 10e3, 200e6)
    assert worst < 0.01
    assert found.gate_pole > 20e9
    assert np.all(np.isfinite([found.pole, found.gate_pole]))


def test_fit_ctle_recovers_zero_and_pair():
    stage = ctle_at(480e3, natural=36e6, quality=0.43, third=190e6)
    found, worst = fit.fit_ctle(FREQ, channel.ctle(FREQ, stage), 10e3, 100e6)
    assert worst < 0.01
    assert found.zero == pytest.approx(480e3, rel=1e-3)
    assert found.natural == pytest.approx(36e6, rel=1e-2)
    assert found.gain == pytest.approx(0.3, rel=1e-3)


def rgb_ctle_at(corner, share=0.26):
    return channel.Ctle(0.245, 4.7e6, 236e6, 0.82, 113e6, share, corner)


def test_output_load_known():
    assert np.allclose(channel.output_load(FREQ, math.inf, 0.25), 1.0)
    assert np.allclose(channel.output_load(FREQ, 20e6, 0.0), 1.0)
    assert channel.output_load(20e6, 20e6, 0.25) == pytest.approx((1 + 1j) / (1 + 1.25j), rel=1e-12)
    assert abs(channel.output_load(1e3, 20e6, 0.25)) == pytest.approx(1.0, abs=1e-6)
    assert abs(channel.output_load(1e12, 20e6, 0.25)) == pytest.approx(0.8, rel=1e-4)
    assert np.angle(channel.output_load(18e6, 20e6, 0.25)) < 0


def test_ctle_holds_its_load():
    stage = rgb_ctle_at(15e6)
    bare = channel.Ctle(0.245, 4.7e6, 236e6, 0.82, 113e6)
    ratio = channel.ctle(FREQ, stage) / channel.ctle(FREQ, bare)
    assert np.allclose(ratio, channel.output_load(FREQ, 15e6, 0.26), rtol=1e-12)


def test_fit_ctle_recovers_load_share():
    print("fitting a CTLE with the low pass's load at 15 MHz")
    data = -channel.ctle(FREQ, rgb_ctle_at(15e6))
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_ctle(FREQ, data, *fit.CTLE_BAND)
    found, worst = fit.fit_ctle(FREQ, data, *fit.CTLE_BAND, load_corner=15e6)
    assert worst < 0.01
    assert found.load_share == pytest.approx(0.26, rel=1e-2)
    assert found.load_corner == 15e6
    assert found.zero == pytest.approx(4.7e6, rel=1e-2)
    assert found.gain == pytest.approx(0.245, rel=1e-3)


def test_fit_ctle_bad_load_corner_fails():
    data = channel.ctle(FREQ, rgb_ctle_at(15e6))
    for corner in (math.nan, math.inf, 0.0, -15e6):
        with pytest.raises(fit.FitError, match="corner"):
            fit.fit_ctle(FREQ, data, *fit.CTLE_BAND, load_corner=corner)


def test_fit_threshold_recovers_pole_and_coupling():
    tia_out = channel.tia(FREQ, channel.Tia(21e3, 80e6, 0.7, 70e6, 130e6))
    ref = tia_out * (1 - channel.threshold_path(FREQ, 9.7e3, 0.003))
    pole, coupling, worst = fit.fit_threshold(FREQ, tia_out, ref, 1e3, 100e6)
    assert pole == pytest.approx(9.7e3, rel=1e-3)
    assert coupling == pytest.approx(0.003, abs=1e-4)
    assert worst < 0.01


def test_fit_wrong_shape_fails():
    notch = channel.ctle(FREQ, ctle_at(480e3)) * (1 - 0.9 * np.exp(-((np.log10(FREQ) - 6.5) / 0.1) ** 2))
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_ctle(FREQ, notch, 10e3, 100e6)


def test_fit_flat_ctle_fails():
    with pytest.raises(fit.FitError, match="never rises"):
        fit.fit_ctle(FREQ, np.full(FREQ.shape, 0.3 + 0j), 10e3, 100e6)


def test_fit_garbled_input_fails():
    data = channel.tia(FREQ, FLAT_TIA)
    data[50] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_tia(FREQ, data, 10e3, 200e6)
    with pytest.raises(fit.FitError, match="length"):
        fit.fit_tia(FREQ, data[:-1], 10e3, 200e6)
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_tia(FREQ[::-1], channel.tia(FREQ, FLAT_TIA), 10e3, 200e6)
    with pytest.raises(fit.FitError, match="fewer than 8"):
        fit.fit_tia(FREQ, channel.tia(FREQ, FLAT_TIA), 10e3, 11e3)


# noise integrals

def test_white_noise_integral():
    density = np.full(FREQ.shape, 10e-9)
    assert noise.integrate(FREQ, density, 1e3, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_rising_noise_integral():
    # a density a f integrates to a sqrt((f2^3 - f1^3) / 3)
    fine = np.logspace(3, 8, 2001)
    found = noise.integrate(fine, 1e-15 * fine, 1e4, 1e7)
    assert found == pytest.approx(1e-15 * math.sqrt((1e21 - 1e12) / 3), rel=1e-3)


def test_noise_band_outside_sweep_fails():
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.integrate(FREQ, np.ones_like(FREQ), 10, 1e6)


def test_noise_garbled_input_fails():
    density = np.ones_like(FREQ)
    density[3] = np.inf
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.integrate(FREQ, density, 1e4, 1e6)
    with pytest.raises(noise.NoiseError, match="negative"):
        noise.integrate(FREQ, -np.ones_like(FREQ), 1e4, 1e6)
    with pytest.raises(noise.NoiseError, match="shape"):
        noise.integrate(FREQ, np.ones(5), 1e4, 1e6)


def test_slicer_estimate_known():
    expected = math.sqrt(8 * noise.BOLTZMANN * 300.15 / (0.5e-3 * 0.5e-9))
    assert noise.slicer_estimate(27.0) == pytest.approx(expected, rel=1e-9)
    assert noise.slicer_estimate(85.0) > noise.slicer_estimate(-20.0)


def test_slicer_input_adds_in_power():
    found = noise.slicer_input(np.array([3e-12]), np.array([1e3 + 1e3j]), np.array([4e-9 * math.sqrt(2)]))
    assert found[0] == pytest.approx(math.sqrt((3e-12 * math.sqrt(2e6)) ** 2 + 32e-18), rel=1e-9)


def test_sensitivity_equation():
    assert noise.sensitivity(100e-9) == pytest.approx(2 * 4.753 * 100e-9, rel=1e-12)
    assert noise.sensitivity(100e-9, offset=-0.1e-6) == pytest.approx(2 * 4.753 * 100e-9 + 0.2e-6, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity(-1e-9)


# offset referral

def test_input_offset_through_gains():
    assert offset.input_offset(1e-3, 0.0, 0.3, 20e3) == pytest.approx(50e-9, rel=1e-12)
    assert offset.input_offset(0.0, 3e-3, 0.3, 20e3) == pytest.approx(0.5e-6, rel=1e-12)
    assert offset.input_offset(1e-3, -0.3e-3, 0.3, 20e3) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(ValueError):
        offset.input_offset(1e-3, 0.0, 0.0, 20e3)


def test_tail_offset_known():
    assert offset.tail_offset(0.01, 37, 60e-6, 0.9e-3) == pytest.approx(0.01 * 37 * 60e-6 / 0.9e-3, rel=1e-12)
    with pytest.raises(ValueError):
        offset.tail_offset(0.01, 0.5, 60e-6, 0.9e-3)


def test_fit_blocks_recovers_every_block():
    stage = channel.Tia(21e3, 80e6, 0.7, 70e6, 130e6)
    tia_out = channel.tia(FREQ, stage)
    ref = tia_out * (1 - channel.threshold_path(FREQ, 9.7e3, 0.003))
    responses = {code: (FREQ, channel.ctle(FREQ, ctle_at(zero))) for code, zero in ((0, 650e3), (7, 350e3))}
    blocks, misses = fit.fit_blocks(500e3, FREQ, tia_out, ref, responses)
    assert blocks.led_pole == 500e3
    assert blocks.tia.transimpedance == pytest.approx(21e3, rel=1e-3)
    assert blocks.ref_pole == pytest.approx(9.7e3, rel=1e-3)
    assert blocks.ctle[0].zero == pytest.approx(650e3, rel=1e-3)
    assert blocks.ctle[7].zero == pytest.approx(350e3, rel=1e-3)
    assert set(misses) == {"tia", "threshold", 0, 7}


def test_fit_blocks_takes_the_tia_at_the_gate():
    stage = channel.Tia(21e3, 80e6, 0.7, 70e6, 130e6)
    tia_out = channel.tia(FREQ, stage)
    gate = tia_out * channel.pole(FREQ, 150e6)
    ref = tia_out * (1 - channel.threshold_path(FREQ, 9.7e3, 0.003))
    responses = {0: (FREQ, channel.ctle(FREQ, ctle_at(650e3)))}
    blocks, _ = fit.fit_blocks(500e3, FREQ, tia_out, ref, responses, gate=gate)
    assert blocks.tia.gate_pole == pytest.approx(150e6, rel=1e-2)
    assert blocks.ref_pole == pytest.approx(9.7e3, rel=1e-3)
    blocks, _ = fit.fit_blocks(500e3, FREQ, tia_out, ref, responses)
    assert blocks.tia.gate_pole > 20e9
    with pytest.raises(fit.FitError, match="length"):
        fit.fit_blocks(500e3, FREQ, tia_out, ref, responses, gate=gate[:-1])


# DC light

def test_shot_noise_known():
    assert noise.shot_noise(1e-3) == pytest.approx(17.9e-12, rel=2e-3)
    assert noise.shot_noise(210e-6) == pytest.approx(math.sqrt(2 * 1.602176634e-19 * 210e-6), rel=1e-12)
    assert noise.shot_noise(0.0) == 0.0


def test_shot_noise_bad_input_fails():
    for current in (-1e-6, math.nan, math.inf):
        with pytest.raises(noise.NoiseError):
            noise.shot_noise(current)


def test_sink_noise_limits():
    four_kt = 4 * noise.BOLTZMANN * 300.15
    assert noise.sink_noise(1e-3, 0.0, 27.0, gamma=2 / 3) == pytest.approx(math.sqrt(four_kt * 2 / 3 * 1e-3), rel=1e-9)
    assert noise.sink_noise(1.0, 1e6, 27.0) == pytest.approx(math.sqrt(four_kt / 1e6), rel=1e-5)


def test_sink_noise_known():
    four_kt = 4 * noise.BOLTZMANN * 300.15

    # gm Rs = 1: (gamma gm + gm^2 Rs) / 4
    assert noise.sink_noise(1e-3, 1e3, 27.0, gamma=2 / 3) == pytest.approx(math.sqrt(four_kt * (5 / 3) * 1e-3 / 4),
                                                                           rel=1e-9)

    # the body transconductance degenerates but adds no channel noise: (gamma gm + 4 gm^2 Rs) / 9
    assert noise.sink_noise(1e-3, 1e3, 27.0, gamma=2 / 3, gmbs=1e-3) == pytest.approx(
        math.sqrt(four_kt * (14 / 3) * 1e-3 / 9), rel=1e-9)
    assert noise.sink_noise(1e-3, 1e3, 85.0) > noise.sink_noise(1e-3, 1e3, -20.0)


def test_sink_noise_bad_input_fails():
    for gm, rs, gamma, gmbs in ((0.0, 1e3, 2 / 3, 0.0), (-1e-3, 1e3, 2 / 3, 0.0), (1e-3, -1e3, 2 / 3, 0.0),
                                (1e-3, 1e3, 0.0, 0.0), (1e-3, 1e3, 2 / 3, -1e-4), (math.nan, 1e3, 2 / 3, 0.0),
                                (1e-3, math.nan, 2 / 3, 0.0), (1e-3, math.inf, 2 / 3, 0.0)):
        with pytest.raises(noise.NoiseError):
            noise.sink_noise(gm, rs, 27.0, gamma=gamma, gmbs=gmbs)
    with pytest.raises(noise.NoiseError):
        noise.sink_noise(1e-3, 1e3, -300.0)


def test_sensitivity_with_shot_known():
    assert noise.sensitivity_with_shot(1e-7, 0.0) == pytest.approx(noise.sensitivity(1e-7), rel=1e-12)

    # shot noise alone: i = 2 Q sqrt(g i / 2), so i = 2 Q^2 g
    assert noise.sensitivity_with_shot(0.0, 1e-9, q=2.0) == pytest.approx(8e-9, rel=1e-12)

    # DC light alone sets the noise when it is far above the signal: i = 2 Q sqrt(g dc)
    found = noise.sensitivity_with_shot(0.0, 1e-12, dc=1.0, q=4.0)
    assert found == pytest.approx(8e-6, rel=1e-5)
    assert found > 8e-6

    # a root of the equation it solves
    n, g, dc, q = 3e-7, 2e-8, 2e-4, 4.753
    i = noise.sensitivity_with_shot(n, g, dc, q)
    assert i == pytest.approx(2 * q * math.sqrt(n ** 2 + g * (i / 2 + dc)), rel=1e-12)


def test_sensitivity_with_shot_bad_input_fails():
    for values in ((-1e-7, 1e-8, 0.0), (1e-7, -1e-8, 0.0), (1e-7, 1e-8, -1e-6), (math.nan, 1e-8, 0.0),
                   (1e-7, math.inf, 0.0)):
        with pytest.raises(noise.NoiseError):
            noise.sensitivity_with_shot(*values)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity_with_shot(1e-7, 1e-8, 0.0, q=0.0)


def test_excess_in_both_orders():
    assert noise.excess(5e-9, 3e-9) == pytest.approx(4e-9, rel=1e-12)
    assert noise.excess(3e-9, 3e-9) == 0.0
    with pytest.raises(noise.NoiseError, match="below"):
        noise.excess(3e-9, 5e-9)
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.excess(math.nan, 3e-9)


# low pass before the slicer

def test_low_pass_fit_recovers_pole():
    data = channel.pole(FREQ, 20e6)
    corner, worst = fit.fit_low_pass(FREQ, data, *fit.LOW_PASS_BAND)
    assert corner == pytest.approx(20e6, rel=1e-3)
    assert worst < 0.01


def test_low_pass_fit_above_band():
    corner, _ = fit.fit_low_pass(FREQ, channel.pole(FREQ, 600e6), *fit.LOW_PASS_BAND)
    assert corner == pytest.approx(600e6, rel=0.02)


def test_low_pass_fit_rejects_gain_and_garbage():
    with pytest.raises(fit.FitError):
        fit.fit_low_pass(FREQ, 0.5 * channel.pole(FREQ, 20e6), *fit.LOW_PASS_BAND)
    garbled = channel.pole(FREQ, 20e6)
    garbled[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_low_pass(FREQ, garbled, *fit.LOW_PASS_BAND)
    with pytest.raises(fit.FitError):
        fit.fit_low_pass(FREQ[:-1], channel.pole(FREQ, 20e6), *fit.LOW_PASS_BAND)


def test_low_pass_in_chain():
    stages = {0: ctle_at(500e3, natural=1e12, quality=0.5, third=1e15)}
    plain = channel.Blocks(500e3, FLAT_TIA, 1.0, 0.0, stages)
    filtered = channel.Blocks(500e3, FLAT_TIA, 1.0, 0.0, stages, {0: 12e6})
    assert measure.bandwidth(FREQ, np.abs(channel.equalized(FREQ, filtered, 0))) == pytest.approx(12e6, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQ, np.abs(channel.equalized(FREQ, plain, 0)))
    with pytest.raises(KeyError):
        channel.equalized(FREQ, channel.Blocks(500e3, FLAT_TIA, 1.0, 0.0, stages, {1: 12e6}), 0)


def test_rising_steps():
    falling = {code: 40e6 / (1 + 0.4 * code) for code in range(8)}
    assert fit.rising_steps(falling, range(8)) == 0
    swapped = dict(falling)
    swapped[1], swapped[2] = falling[2], falling[1]
    assert fit.rising_steps(swapped, range(8)) == 1
    assert fit.rising_steps(dict(zip(range(8), sorted(falling.values()))), range(8)) == 7
    with pytest.raises(fit.FitError):
        fit.rising_steps({code: falling[code] for code in range(7)}, range(8))
    with pytest.raises(fit.FitError):
        fit.rising_steps({**falling, 3: math.nan}, range(8))


def test_fit_blocks_leaves_out_a_misfit_code():
    freq = np.logspace(2, 9, 281)
    tia = channel.tia(freq, channel.Tia(20e3, 80e6, 0.7, 150e6, 300e6))
    ref = tia * channel.pole(freq, 10e3)
    good = channel.ctle(freq, ctle_at(500e3))
    notched = good * (1 + 0.5 * np.exp(-np.log(freq / 20e6) ** 2 / 0.02))
    responses = {0: (freq, good), 1: (freq, notched)}
    with pytest.raises(fit.FitError):
        fit.fit_blocks(500e3, freq, tia, ref, responses)
    blocks, misses = fit.fit_blocks(500e3, freq, tia, ref, responses, leave_out_misfits=True)
    assert sorted(blocks.ctle) == [0]
    assert ("left_out", 1) in misses and ("left_out", 0) not in misses
    with pytest.raises(fit.FitError):
        fit.fit_blocks(500e3, freq, tia, ref, {1: (freq, notched)}, leave_out_misfits=True)


def test_fit_blocks_adds_the_load_where_needed():
    tia = channel.tia(FREQ, channel.Tia(21e3, 80e6, 0.7, 70e6, 130e6))
    ref = tia * (1 - channel.threshold_path(FREQ, 9.7e3, 0.003))
    corners = {0: 70e6, 7: 15e6}
    passes = {code: (FREQ, channel.pole(FREQ, corner)) for code, corner in corners.items()}

    print("fitting blocks with the low pass's load at every code")
    rgb = {code: (FREQ, channel.ctle(FREQ, rgb_ctle_at(corner))) for code, corner in corners.items()}
    blocks, misses = fit.fit_blocks(5e6, FREQ, tia, ref, rgb, passes)
    assert sorted(blocks.ctle) == [0, 7]
    for code, corner in corners.items():
        assert blocks.ctle[code].load_share == pytest.approx(0.26, rel=1e-2)
        assert blocks.ctle[code].load_corner == pytest.approx(corner, rel=1e-3)

    print("fitting blocks whose CTLE fits without the load")
    white = {code: (FREQ, channel.ctle(FREQ, ctle_at(zero))) for code, zero in ((0, 650e3), (7, 350e3))}
    blocks, _ = fit.fit_blocks(500e3, FREQ, tia, ref, white, passes)
    assert all(stage.load_share == 0.0 and stage.load_corner == math.inf for stage in blocks.ctle.values())

    with pytest.raises(fit.FitError, match="codes"):
        fit.fit_blocks(5e6, FREQ, tia, ref, rgb, {0: passes[0]})
