"""Noise at the slicer input and sensitivity"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23

# Personick Q for a bit error ratio of 1e-6 (FSO receiver thesis, Table 3.2)
Q_BER_1E6 = 4.753

# Slicer noise is an estimate, because ngspice has no periodic noise analysis.
# Each side of the input pair integrates its own channel noise on its drain
# node until the latch takes over, so v^2 = 4 k T gamma / (gm T) a side. The
# transconductance and integration time are estimates for the 48/0.18 um pair
# at its evaluation current, not simulated figures.
SLICER_GM = 0.5e-3
SLICER_INTEGRATION = 0.5e-9
SLICER_GAMMA = 1.0


class NoiseError(ValueError):
    """A noise density that cannot be integrated."""


def integrate(freq, density, low, high):
    """RMS of a density (units per root hertz) from low to high, trapezoidal in linear frequency.

    The ends are interpolated in log frequency and log power."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise NoiseError("noise: frequency and density differ in shape or have fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseError("noise: a value is not a finite number")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or freq[0] <= 0:
        raise NoiseError("noise: the sweep does not rise strictly from above 0 Hz, or a density is negative")
    if not (freq[0] <= low < high <= freq[-1]):
        raise NoiseError(f"noise: the band {low:g} to {high:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    power = np.maximum(density, 1e-300) ** 2
    ends = np.exp(np.interp(np.log([low, high]), np.log(freq), np.log(power)))
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = np.concatenate([[ends[0]], power[inside], [ends[1]]])
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))


def slicer_estimate(temperature_c, gm=SLICER_GM, integration=SLICER_INTEGRATION, gamma=SLICER_GAMMA):
    """Estimated slicer input noise in V rms, both sides of the pair: sqrt(2 * 4 k T gamma / (gm T))."""
    if not (gm > 0 and integration > 0 and gamma > 0 and temperature_c > -273.15):
        raise NoiseError("noise: the slicer estimate needs a positive gm, time and gamma")
    kelvin = temperature_c + 273.15
    return math.sqrt(2 * 4 * BOLTZMANN * kelvin * gamma / (gm * integration))


def slicer_input(front_density, front_transfer, ctle_density):
    """Density at the slicer input: the TIA's input noise through the front end, and the CTLE's own."""
    return np.sqrt(np.abs(np.asarray(front_density) * np.asarray(front_transfer)) ** 2
                   + np.asarray(ctle_density, dtype=float) ** 2)


def sensitivity(input_noise, q=Q_BER_1E6, offset=0.0):
    """Peak-to-peak photocurrent for a given Q: i_pp = 2 Q i_n (FSO receiver thesis, equation 3.3).

    An input-referred offset moves the threshold off the eye's centre, so it adds twice its size."""
    if not (input_noise >= 0 and q > 0):
        raise NoiseError("noise: sensitivity needs a noise of zero or more and a positive Q")
    return 2 * (q * input_noise + abs(offset))
