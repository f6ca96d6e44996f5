"""Block parameters from simulated AC responses"""

import math

import numpy as np
from scipy.optimize import least_squares

from . import channel

# a fit that leaves more than this is not the block's shape
MOST_RESIDUAL_DB = 0.5

# Fit each block over the band where its form holds. Above 60 MHz the CTLE's
# response takes a shape that its form leaves out, and the low pass has taken
# the response down by then.
TIA_BAND = (10e3, 200e6)
THRESHOLD_BAND = (1e3, 100e6)
CTLE_BAND = (10e3, 60e6)
LOW_PASS_BAND = (100e3, 100e6)

# The gate resistor's pole lies near the TIA's crossover in one range and above it in the
# other, so its fit starts at these multiples of the TIA's 3 dB corner.
TIA_GATE_POLE_STARTS = (1, 2, 4, 20)

# natural logs of parameters beyond this, 1e100 or 1e-100, stand for infinity or zero
LOG_SPAN = 230

# the low pass is a series resistor into gates, so its passband gain is 1
LOW_PASS_GAIN_MISS = 0.01

# the low pass's series resistors are about four times the CTLE's loads
LOAD_SHARE_GUESS = 0.25


class FitError(ValueError):
    """A response that the model's form cannot represent, or data that is not a response."""


def _response(freq, data, low, high, what):
    freq = np.asarray(freq, dtype=float)
    data = np.asarray(data, dtype=complex)
    if freq.ndim != 1 or freq.shape != data.shape:
        raise FitError(f"{what}: frequency and response differ in length or shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(data))):
        raise FitError(f"{what}: a value is not a finite number")
    if np.any(np.diff(freq) <= 0):
        raise FitError(f"{what}: the sweep does not rise strictly")
    if np.any(data == 0):
        raise FitError(f"{what}: the response is zero somewhere")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"{what}: fewer than 8 points between {low:g} and {high:g} Hz")

    # Fix the sign by the low-frequency phase, because an inverting block fits the same form negated
    sign = -1.0 if data[inside][0].real < 0 else 1.0
    return freq[inside], sign * data[inside]


def _least_squares(freq, data, form, guess, what):
    """Least squares on the complex log of model over data, in the log of each positive parameter: returns
    (values, worst magnitude residual in dB)."""
    # a pole that the data does not hold runs off to infinity, so each log is held within LOG_SPAN
    def residual(logs):
        ratio = form(freq, np.exp(np.clip(logs, -LOG_SPAN, LOG_SPAN))) / data
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    if not all(value > 0 and math.isfinite(value) for value in guess):
        raise FitError(f"{what}: the starting guess {guess} is not positive and finite")
    found = least_squares(residual, np.log(guess), method="lm", max_nfev=4000)
    if not found.success:
        raise FitError(f"{what}: the fit did not converge ({found.message})")
    return np.exp(np.clip(found.x, -LOG_SPAN, LOG_SPAN)), 20 / math.log(10) * np.max(np.abs(residual(found.x)[:freq.size]))


def _fit(freq, data, form, guesses, what):
    """The best of the fits from one starting guess or a list of them, which must leave no more than
    MOST_RESIDUAL_DB: returns (values, worst dB)."""
    if not isinstance(guesses[0], (list, tuple)):
        guesses = [guesses]
    best, failures = None, []
    for guess in guesses:
        try:
            values, worst_db = _least_squares(freq, data, form, guess, what)
        except FitError as error:
            failures.append(error)
            continue
        if best is None or worst_db < best[1]:
            best = (values, worst_db)
    if best is None:
        raise failures[0]
    if best[1] > MOST_RESIDUAL_DB:
        raise FitError(f"{what}: the fit misses the response by {best[1]:.2f} dB")
    return best


def corner_of(freq, magnitude, level):
    """First frequency at which magnitude crosses level, log-interpolated."""
    above = magnitude >= level
    crossing = np.nonzero(above[:-1] != above[1:])[0]
    if not crossing.size:
        return None
    k = crossing[0]
    share = (level - magnitude[k]) / (magnitude[k + 1] - magnitude[k])
    return float(10 ** (math.log10(freq[k]) + share * (math.log10(freq[k + 1]) - math.log10(freq[k]))))


def fit_threshold(freq, tia_out, ref, low, high):
    """The threshold path (TIA_OUT - REF) / TIA_OUT as a high pass: returns (pole in Hz, coupling k, worst dB)."""
    tia_out = np.asarray(tia_out, dtype=complex)
    if np.shape(tia_out) != np.shape(ref) or np.any(tia_out == 0):
        raise FitError("threshold fit: TIA_OUT and REF differ in shape, or TIA_OUT is zero")
    freq, data = _response(freq, (tia_out - np.asarray(ref, dtype=complex)) / tia_out, low, high, "threshold fit")
    corner = corner_of(freq, np.abs(data), np.abs(data[-1]) / math.sqrt(2))
    if corner is None:
        raise FitError("threshold fit: the path never rises 3 dB from its low end")
    (corner, gain), worst = _fit(freq, data, lambda f, p: channel.threshold_path(f, p[0], 1 - p[1]),
                                 [corner, abs(data[-1])], "threshold fit")
    return float(corner), float(1 - gain), worst


def fit_tia(freq, data, low, high):
    """The TIA's transimpedance at the CTLE pair's gate: returns (Tia, worst residual in dB). The two real poles are
    started at several ratios, because they trade places; the lower is returned as pole and the higher as gate_pole."""
    freq, data = _response(freq, data, low, high, "TIA fit")
    rt = abs(data[0])
    corner = corner_of(freq, np.abs(data), rt / math.sqrt(2))
    if corner is None:
        raise FitError("TIA fit: the response never falls 3 dB")
    guesses = [[rt, corner, 0.7, 4 * corner, 6 * corner, ratio * corner] for ratio in TIA_GATE_POLE_STARTS]
    values, worst = _fit(freq, data, lambda f, p: channel.tia(f, channel.Tia(*p)), guesses, "TIA fit")
    rt, natural, quality, first, zero, second = (float(value) for value in values)
    return channel.Tia(rt, natural, quality, min(first, second), zero, max(first, second)), worst


def fit_ctle(freq, data, low, high, load_corner=None):
    """A zero, a pole pair and a third pole, and with load_corner (the low pass's pole in Hz) the low pass's load
    share as well: returns (Ctle, worst residual in dB)."""
    freq, data = _response(freq, data, low, high, "CTLE fit")
    magnitude = np.abs(data)
    gain = magnitude[0]
    zero = corner_of(freq, magnitude, gain * math.sqrt(2))
    if zero is None:
        raise FitError("CTLE fit: the response never rises 3 dB above its DC gain")
    natural = freq[np.argmax(magnitude)]
    guess = [gain, zero, natural, 0.5, 4 * natural]
    if load_corner is None:
        values, worst = _fit(freq, data, lambda f, p: channel.ctle(f, channel.Ctle(*p)), guess, "CTLE fit")
        return channel.Ctle(*(float(value) for value in values)), worst

    if not (math.isfinite(load_corner) and load_corner > 0):
        raise FitError(f"CTLE fit: the low pass's corner {load_corner} is not a positive number")
    values, worst = _fit(freq, data, lambda f, p: channel.ctle(f, channel.Ctle(*p, load_corner)),
                         guess + [LOAD_SHARE_GUESS], "CTLE fit with the low pass's load")
    return channel.Ctle(*(float(value) for value in values), float(load_corner)), worst


def _fit_codes(ctle_responses, corners):
    """Each code's CTLE fit, with the low pass's load where corners maps codes to its poles:
    returns ({code: Ctle}, {code: worst dB}, {code: error})."""
    stages, worst, errors = {}, {}, {}
    for code, (ctle_freq, response) in ctle_responses.items():
        corner = None if corners is None else corners[code]
        try:
            stages[code], worst[code] = fit_ctle(ctle_freq, response, *CTLE_BAND, load_corner=corner)
        except FitError as error:
            errors[code] = error
    return stages, worst, errors


def fit_low_pass(freq, data, low, high):
    """One real pole: returns (pole in Hz, worst residual in dB)."""
    freq, data = _response(freq, data, low, high, "low-pass fit")
    corner = corner_of(freq, np.abs(data), np.abs(data[0]) / math.sqrt(2))

    # A bypassed low pass keeps its corner above the band, so start the fit there
    if corner is None:
        corner = 10 * freq[-1]
    (gain, corner), worst = _fit(freq, data, lambda f, p: p[0] * channel.pole(f, p[1]), [abs(data[0]), corner],
                                 "low-pass fit")
    if abs(gain - 1) > LOW_PASS_GAIN_MISS:
        raise FitError(f"low-pass fit: the passband gain is {gain:.3f}, not 1")
    return float(corner), worst


def rising_steps(poles, codes):
    """Steps from one code to the next at which a pole does not fall, as each added capacitance must make it."""
    codes = list(codes)
    if sorted(poles) != codes:
        raise FitError(f"low-pass poles for codes {sorted(poles)}, not {codes}")
    if not all(math.isfinite(poles[code]) and poles[code] > 0 for code in codes):
        raise FitError("a low-pass pole is not a positive number")
    return sum(poles[high] >= poles[low] for low, high in zip(codes, codes[1:]))


def fit_blocks(led_pole, freq, tia_out, ref, ctle_responses, low_pass_responses=None, leave_out_misfits=False,
               gate=None):
    """Every block's parameters from the block runs: TIA_OUT and REF over a small-signal photocurrent on one sweep,
    {code: (freq, CTLE response)}, and {code: (freq, slicer input over CTLE output)} where the chain has a low pass.
    Returns (Blocks, {"tia", "threshold", code or ("low_pass", code): worst residual in dB}).

    Where the CTLE has a gate resistor, gate is the same photocurrent's response at the pair's gate and the TIA is
    fitted to it; each CTLE response must then be the one from that gate, not from INN.

    Where the chain has a low pass and a code's CTLE response misses the form without its load, every code is fitted
    with the load. With leave_out_misfits, a code whose CTLE response the form cannot represent is left out of
    Blocks.ctle and its error is kept in misses under ("left_out", code); a fit with no CTLE code left fails."""
    tia, tia_miss = fit_tia(freq, tia_out if gate is None else gate, *TIA_BAND)
    ref_pole, coupling, threshold_miss = fit_threshold(freq, tia_out, ref, *THRESHOLD_BAND)
    misses = {"tia": tia_miss, "threshold": threshold_miss}

    # low pass
    poles = None
    if low_pass_responses is not None:
        if sorted(low_pass_responses) != sorted(ctle_responses):
            raise FitError(f"low-pass responses for codes {sorted(low_pass_responses)}, CTLE responses for "
                           f"{sorted(ctle_responses)}")
        poles = {}
        for code, (pass_freq, response) in low_pass_responses.items():
            poles[code], misses[("low_pass", code)] = fit_low_pass(pass_freq, response, *LOW_PASS_BAND)

    # CTLE, with the low pass's load once a code needs it
    # The load's doublet lies on the degeneration pole where the zero is low, and there the
    # response does not fix its share, so the form without it is tried first.
    stages, worst, errors = _fit_codes(ctle_responses, None)
    if errors and poles is not None:
        stages, worst, errors = _fit_codes(ctle_responses, poles)
    if errors and not leave_out_misfits:
        raise next(iter(errors.values()))
    misses.update(worst)
    misses.update({("left_out", code): str(error) for code, error in errors.items()})
    if not stages:
        raise FitError("CTLE fit: no trim code's response fits the form")
    return channel.Blocks(led_pole, tia, ref_pole, coupling, stages, poles), misses
