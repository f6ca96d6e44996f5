"""Noise at the slicer input and sensitivity"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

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

# channel noise factor of the DC-light sink, the long-channel value in saturation for its 1 um length
SINK_GAMMA = 2 / 3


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


def shot_noise(current):
    """Shot noise density of a mean photocurrent in A/rtHz: sqrt(2 q I)."""
    if not (math.isfinite(current) and current >= 0):
        raise NoiseError("noise: shot noise needs a finite mean current of zero or more")
    return math.sqrt(2 * ELEMENTARY_CHARGE * current)


def sink_noise(gm, rs, temperature_c, gamma=SINK_GAMMA, gmbs=0.0):
    """Output current noise density of a source-degenerated MOS sink in A/rtHz:
    i^2 = 4 k T (gamma gm + g^2 Rs) / (1 + g Rs)^2 with g = gm + gmbs.

    The source resistor moves the body-source voltage as well as the gate-source voltage, so the body
    transconductance adds to the degeneration. With gmbs at zero this is the textbook form."""
    values = (gm, rs, temperature_c, gamma, gmbs)
    if not all(math.isfinite(value) for value in values):
        raise NoiseError("noise: a value of the sink is not a finite number")
    if not (gm > 0 and rs >= 0 and gamma > 0 and gmbs >= 0 and temperature_c > -273.15):
        raise NoiseError("noise: the sink needs a positive gm and gamma, and an Rs and gmbs of zero or more")
    kelvin = temperature_c + 273.15
    degeneration = gm + gmbs
    power = 4 * BOLTZMANN * kelvin * (gamma * gm + degeneration ** 2 * rs) / (1 + degeneration * rs) ** 2
    return math.sqrt(power)


def sensitivity_with_shot(input_noise, shot_gain, dc=0.0, q=Q_BER_1E6):
    """Peak-to-peak photocurrent for a given Q when the photocurrent's own shot noise joins in.

    At the sensitivity the mean photocurrent is half the peak-to-peak plus the DC light, and each ampere of it adds
    shot_gain (the shot noise power of 1 A, referred to the input as input_noise is) to the noise power. Solving
    i = 2 Q sqrt(n^2 + g (i / 2 + dc)) gives i = Q^2 g + sqrt(Q^4 g^2 + 4 Q^2 (n^2 + g dc))."""
    values = (input_noise, shot_gain, dc, q)
    if not all(math.isfinite(value) for value in values):
        raise NoiseError("noise: a value of the sensitivity is not a finite number")
    if not (input_noise >= 0 and shot_gain >= 0 and dc >= 0 and q > 0):
        raise NoiseError("noise: sensitivity needs a noise, a shot gain and a DC light of zero or more, and a positive Q")
    linear = q ** 2 * shot_gain
    return linear + math.sqrt(linear ** 2 + 4 * q ** 2 * (input_noise ** 2 + shot_gain * dc))


def excess(total, base):
    """RMS that a total holds beyond a base noise: sqrt(total^2 - base^2)."""
    if not (math.isfinite(total) and math.isfinite(base) and base >= 0):
        raise NoiseError("noise: the excess needs finite noises of zero or more")
    if total < base:
        raise NoiseError(f"noise: the total {total:.4g} is below the base {base:.4g}, so it holds no excess")
    return math.sqrt(total ** 2 - base ** 2)
