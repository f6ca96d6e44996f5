"""Channel response"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Tia:
    """Shunt-feedback TIA with the photodiode at its input, seen at the CTLE pair's gate: the
    loop's pole pair, a pole and zero of the output node with the CTLE's input on it, and the
    pole of the CTLE's gate resistor into the pair's gate. The response does not tell the two
    real poles apart, so a fit reports the lower as pole. A gate pole at infinity leaves the
    resistor out."""

    transimpedance: float
    natural: float
    quality: float
    pole: float
    zero: float
    gate_pole: float = math.inf


@dataclass(frozen=True)
class Ctle:
    """Source-degenerated CTLE at one trim code: a zero, a pole pair and a third pole, and the
    low pass's load on the outputs.

    The pair holds p1 of the degeneration and the output pole, which are real when Q is
    0.5 or less. The third pole stands for the cascode and source nodes. The low pass's
    series resistor R and capacitance C load RD above its corner 1 / RC, which adds a zero
    there and a pole at 1 / (R + RD) C. load_share is RD / R, and a share of 0 leaves the
    load out."""

    gain: float
    zero: float
    natural: float
    quality: float
    third_pole: float
    load_share: float = 0.0
    load_corner: float = math.inf

    @property
    def pair(self):
        """The pair's two poles in Hz, lower first; complex if Q is over 0.5."""
        spread = np.sqrt(complex(1 - 4 * self.quality ** 2))
        return tuple(sorted(self.natural / (2 * self.quality) * np.array([1 - spread, 1 + spread]), key=abs))

    @property
    def peaking(self):
        """Ideal peaking P = p1 / z from the lower pole of the pair."""
        return abs(self.pair[0]) / self.zero


@dataclass(frozen=True)
class Blocks:
    """Every block's parameters at one corner; ctle maps each trim code to its Ctle.

    ref_coupling is the share of TIA_OUT that reaches REF above the averager pole, through
    the CTLE's input capacitance. low_pass maps each trim code to the pole in Hz of the RC low
    pass between the CTLE and the slicer, or is None for a chain without it."""

    led_pole: float
    tia: Tia
    ref_pole: float
    ref_coupling: float
    ctle: dict
    low_pass: dict = None


def pole(freq, corner):
    """1 / (1 + s / wp)"""
    return 1 / (1 + 1j * np.asarray(freq, dtype=float) / corner)


def second_order(freq, natural, quality):
    """1 / (1 + s / (Q w0) + s^2 / w0^2)"""
    x = np.asarray(freq, dtype=float) / natural
    return 1 / (1 - x ** 2 + 1j * x / quality)


def tia(freq, stage):
    """Rt (1 + s / wz) / ((1 + s / (Q w0) + s^2 / w0^2) (1 + s / wp) (1 + s / wg))"""
    freq = np.asarray(freq, dtype=float)
    return (stage.transimpedance * second_order(freq, stage.natural, stage.quality) * pole(freq, stage.pole)
            * pole(freq, stage.gate_pole) * (1 + 1j * freq / stage.zero))


def output_load(freq, corner, share):
    """(1 + s / wl) / (1 + (1 + RD / R) s / wl), the low pass's R and C across the CTLE's RD"""
    x = 1j * np.asarray(freq, dtype=float) / corner
    return (1 + x) / (1 + (1 + share) * x)


def ctle(freq, stage):
    """A0 (1 + s / wz) / ((1 + s / (Q wp) + s^2 / wp^2) (1 + s / wp3)), times the low pass's load"""
    freq = np.asarray(freq, dtype=float)
    return (stage.gain * (1 + 1j * freq / stage.zero) * second_order(freq, stage.natural, stage.quality)
            * pole(freq, stage.third_pole) * output_load(freq, stage.load_corner, stage.load_share))


def threshold_path(freq, ref_pole, coupling=0.0):
    """TIA_OUT less REF over TIA_OUT: (1 - k) (s / wr) / (1 + s / wr), the running mean taken out."""
    freq = np.asarray(freq, dtype=float)
    return (1 - coupling) * (1j * freq / ref_pole) * pole(freq, ref_pole)


def low_pass(freq, blocks, code):
    """The RC low pass before the slicer at a trim code: 1 / (1 + s / wl), or 1 where the chain has none."""
    if blocks.low_pass is None:
        return np.ones(np.shape(freq), dtype=complex)
    if code not in blocks.low_pass:
        raise KeyError(f"no low-pass pole for trim code {code}")
    return pole(freq, blocks.low_pass[code])


def equalized(freq, blocks, code):
    """Slicer input over peak photocurrent, in ohms: LED, TIA, threshold, CTLE and low pass in cascade."""
    return pole(freq, blocks.led_pole) * front_end(freq, blocks, code)


def front_end(freq, blocks, code):
    """Slicer input over photocurrent at the photodiode, in ohms, without the LED."""
    if code not in blocks.ctle:
        raise KeyError(f"no CTLE parameters for trim code {code}")
    return (tia(freq, blocks.tia) * threshold_path(freq, blocks.ref_pole, blocks.ref_coupling) * ctle(freq, blocks.ctle[code])
            * low_pass(freq, blocks, code))
