"""Receiver measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def _curve(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{what}: the two columns differ in length or shape")
    if x.size < 2:
        raise MeasureError(f"{what}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: a value is not a finite number")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the sweep does not rise strictly")
    return x, y


def _gain_db(freq, mag, reference, what):
    freq, mag = _curve(freq, mag, what)
    if np.any(mag <= 0):
        raise MeasureError(f"{what}: a magnitude is zero or negative")
    if not freq[0] <= reference <= freq[-1]:
        raise MeasureError(f"{what}: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not hold the {reference:g} Hz reference")
    level = np.interp(math.log10(reference), np.log10(freq), 20 * np.log10(mag))
    return freq, 20 * np.log10(mag) - level


def bandwidth(freq, mag, reference=100e3, drop_db=3.0):
    """Frequency in Hz where the gain first falls drop_db below its value at the reference."""
    freq, gain = _gain_db(freq, mag, reference, "bandwidth")
    above = np.nonzero((freq > reference) & (gain < -drop_db))[0]
    if not above.size:
        raise MeasureError(f"bandwidth: the gain never falls {drop_db:g} dB below its {reference:g} Hz value up to {freq[-1]:g} Hz")
    k = above[0]
    if freq[k - 1] < reference:
        return float(freq[k])
    share = (-drop_db - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(10 ** (math.log10(freq[k - 1]) + share * (math.log10(freq[k]) - math.log10(freq[k - 1]))))


def flatness(freq, mag, low=100e3, high=5e6):
    """Largest deviation in dB, either sign, from the gain at low, over low to high."""
    freq, gain = _gain_db(freq, mag, low, "flatness")
    if freq[-1] < high:
        raise MeasureError(f"flatness: the sweep ends at {freq[-1]:g} Hz, below {high:g} Hz")
    inside = gain[(freq >= low) & (freq <= high)]
    end = np.interp(math.log10(high), np.log10(freq), gain)
    return float(max(np.max(np.abs(inside), initial=0.0), abs(end)))


def pick_code(results):
    """The trim code with the flattest response; of equally flat codes, the one with more bandwidth.

    results maps each code to (bandwidth in Hz, flatness in dB)."""
    if not results:
        raise MeasureError("trim: no code was measured")
    for code, (band, flat) in results.items():
        if not (math.isfinite(band) and math.isfinite(flat)):
            raise MeasureError(f"trim: code {code} has no finite bandwidth and flatness")
    return min(results, key=lambda code: (round(results[code][1], 6), -results[code][0]))


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (or downwards), linearly interpolated."""
    t, v = _curve(t, v, "crossings")
    above = v > level
    starts = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + share * (t[starts + 1] - t[starts])


def sample(t, v, instants):
    """Values of v at the given instants, which must lie inside the record."""
    t, v = _curve(t, v, "sample")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasureError(f"sample: an instant lies outside the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(instants, t, v)


def decisions(t, clock, out, vdd, after=0.0):
    """Slicer decisions: the rising clock edges after a time, and the output read at the falling edge after each.

    The slicer decides on the rising edge and holds its output until the next one, so the falling edge reads
    a settled bit."""
    rising = crossings(t, clock, vdd / 2, rising=True)
    falling = crossings(t, clock, vdd / 2, rising=False)
    instants, bits = [], []
    for edge in rising[rising >= after]:
        later = falling[falling > edge]
        if not later.size:
            break
        instants.append(edge)
        bits.append(int(sample(t, out, [later[0]])[0] > vdd / 2))
    return np.array(instants), bits


def late_bits(t, clock, out, vdd, instants, margin=1e-9):
    """The output read margin before the rising edge that follows each decision, to show that it held."""
    rising = crossings(t, clock, vdd / 2, rising=True)
    bits = []
    for instant in instants:
        later = rising[rising > instant]
        if not later.size:
            raise MeasureError("late bits: a decision has no rising edge after it")
        bits.append(int(sample(t, out, [later[0] - margin])[0] > vdd / 2))
    return bits


def align(received, sent, first, most_lag):
    """The lag (0 to most_lag bits) at which received[k] best matches sent[k - lag], and its error count.

    The received bits from first on are compared at every lag, so each lag compares the same bits."""
    received = [int(bit) for bit in received]
    sent = [int(bit) for bit in sent]
    if any(bit not in (0, 1) for bit in received + sent):
        raise MeasureError("align: a bit is neither 0 nor 1")
    if not 0 <= most_lag <= first < len(received):
        raise MeasureError(f"align: {len(received)} received bits, first {first} and lag {most_lag} leave none to compare")
    if len(sent) < len(received):
        raise MeasureError("align: fewer bits were sent than received")
    best = None
    for lag in range(most_lag + 1):
        errors = sum(received[k] != sent[k - lag] for k in range(first, len(received)))
        if best is None or errors < best[1]:
            best = (lag, errors)
    return best


def eye_height(values, bits):
    """Least value over the ones less the largest over the zeros; negative when the eye is shut."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape or values.ndim != 1:
        raise MeasureError("eye: values and bits differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("eye: a value is not a finite number")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("eye: the bits need both ones and zeros")
    return float(values[bits == 1].min() - values[bits == 0].max())


def eye_scan(t, v, bits, start, bit_time, first, most_latency, step):
    """The sampling point with the widest eye in a record taken with the slicer idle.

    Bit n of bits is sent from start + n bit_time. Each latency of whole bits and each phase within a bit, in
    steps of step, samples bits first to the end; the result is (eye, latency, phase) of the widest."""
    t, v = _curve(t, v, "eye scan")
    if not 0 <= most_latency <= first < len(bits):
        raise MeasureError("eye scan: the first compared bit must leave room for the latency")
    last = len(bits) - most_latency
    if start + (last + most_latency) * bit_time > t[-1]:
        raise MeasureError("eye scan: the record ends before the last bit")
    best = None
    for latency in range(most_latency + 1):
        for phase in np.arange(0.0, bit_time, step):
            instants = start + (np.arange(first, last) + latency) * bit_time + phase
            eye = eye_height(np.interp(instants, t, v), np.asarray(bits[first:last]))
            if best is None or eye > best[0]:
                best = (eye, latency, float(phase))
    return best


def mean_power(t, current, vdd, start, stop):
    """Average power in W of a supply current (drawn from the supply, so positive) over start to stop."""
    t, current = _curve(t, current, "power")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"power: the window {start:g} to {stop:g} s is not inside the record")
    if vdd <= 0:
        raise MeasureError("power: the supply voltage must be positive")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    level = np.interp(grid, t, current)
    average = float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))
    if average <= 0:
        raise MeasureError("power: the supply delivers no current; check the sign of the current")
    return average * vdd


def majority(bits):
    """1 when most of an odd number of slicer decisions are 1, else 0."""
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("majority: a decision is neither 0 nor 1")
    if len(bits) % 2 == 0:
        raise MeasureError(f"majority: {len(bits)} decisions, where an odd number is needed")
    return int(2 * sum(bits) > len(bits))


def bisection_trip(levels, decisions, differences, transimpedance, low, high):
    """Input-referred offset current in A from a bisection of a static photocurrent step.

    Trial k steps the photocurrent from the mean by levels[k], which must be the middle of the bracket that the
    trials before it left, starting from low to high. decisions[k] are the slicer's bits at the trial's read
    clocks and differences[k] V(TIA_OUT) - V(REF) at those clocks. Light lowers TIA_OUT and gives a 1, so a
    majority of ones moves the top of the bracket down to the level, and a majority of zeros moves its bottom up.
    The trip is the middle of the mean differences of the last trial of each kind, at the bracket's two ends,
    divided by the transimpedance of the run, with its sign turned so that a positive offset needs more light.

    Returns (offset, the bracket's bottom level, its top level)."""
    if not len(levels) == len(decisions) == len(differences) or not len(levels):
        raise MeasureError("bisection: levels, decisions and differences differ in length, or are empty")
    if not transimpedance > 0:
        raise MeasureError("bisection: the transimpedance must be positive")
    if not low < high:
        raise MeasureError("bisection: the bracket's bottom must lie below its top")
    kinds, means = [], []
    for k, (bits, values) in enumerate(zip(decisions, differences)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(bits) != values.size:
            raise MeasureError(f"bisection: trial {k} has {len(bits)} decisions and {values.size} differences")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"bisection: a difference of trial {k} is not a finite number")
        kinds.append(majority(bits))
        means.append(float(values.mean()))
    bottom, top = low, high
    for k, (level, kind) in enumerate(zip(levels, kinds)):
        middle = (bottom + top) / 2
        if not (math.isfinite(level) and abs(level - middle) <= 1e-6 * (high - low)):
            raise MeasureError(f"bisection: trial {k} stepped {level:g}, where the bracket {bottom:g} to {top:g} puts "
                               f"it at {middle:g}")
        if kind:
            top = level
        else:
            bottom = level
    if top == high:
        raise MeasureError(f"bisection: the slicer gave no majority of ones up to a step of {high:g}")
    if bottom == low:
        raise MeasureError(f"bisection: the slicer gave no majority of zeros down to a step of {low:g}")
    zero = max(k for k, kind in enumerate(kinds) if kind == 0)
    one = max(k for k, kind in enumerate(kinds) if kind == 1)
    if not means[one] < means[zero]:
        raise MeasureError("bisection: the difference does not fall as the light rises, so a sign or a column is "
                           "swapped")
    return float(-(means[zero] + means[one]) / 2 / transimpedance), float(bottom), float(top)


def noise_powers(values, total):
    """Each device's noise power in an ngspice .noise total, {instance: power}.

    values maps the noise2 plot's names to their integrated rms values, as `print all` gives them
    (onoise_total.m.X.msky130_... for a transistor, onoise_total_r.X.rhead and .rbody for a kit resistor).
    The parts of one instance add in power. The shares must add up to total within 10%, or the
    names were not read as meant."""
    if not total > 0:
        raise MeasureError("noise: the total must be positive")
    powers = {}
    for name, value in values.items():
        parts = name.split(".")
        if parts[0] not in ("onoise_total", "onoise_total_r") or len(parts) < 3:
            continue
        leaf = parts[-1]
        if parts[0] == "onoise_total" and parts[1] == "m" and leaf.startswith("msky130"):
            instance = ".".join(parts[2:-1])
        elif parts[0] == "onoise_total_r" and leaf in ("rhead", "rbody"):
            instance = ".".join(parts[1:-1])
        else:
            continue
        if not (np.isfinite(value) and value >= 0):
            raise MeasureError(f"noise: {name} is not a noise value ({value})")
        powers[instance] = powers.get(instance, 0.0) + value ** 2
    if not powers:
        raise MeasureError("noise: no device contributions in the records")
    if abs(sum(powers.values()) / total ** 2 - 1) > 0.1:
        raise MeasureError(f"noise: the device contributions give {np.sqrt(sum(powers.values())):.4g} against a total "
                           f"of {total:.4g}")
    return powers


def noise_contributors(values, total, most=5):
    """The devices that add most to an ngspice .noise total, largest first, as (instance, rms) pairs."""
    ranked = sorted(noise_powers(values, total).items(), key=lambda item: item[1], reverse=True)[:most]
    return [(instance, float(np.sqrt(power))) for instance, power in ranked]


def noise_share(values, total, block):
    """Percentage of the noise power that the devices inside one block instance (such as xdut.xdcr) add."""
    powers = noise_powers(values, total)
    inside = [power for instance, power in powers.items() if instance.startswith(block + ".")]
    if not inside:
        raise MeasureError(f"noise: no device of {block} in the records")
    return float(100 * sum(inside) / sum(powers.values()))


def _average(t, v, start, stop):
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    level = np.interp(grid, t, v)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def _final_drift(t, v, start, stop, final_part, what):
    """Start of the final part before stop, and v's change across it: twice the difference of its halves' means."""
    if not t[0] <= start < stop - final_part < stop <= t[-1]:
        raise MeasureError(f"{what}: the window {start:g} to {stop:g} s with a final part of {final_part:g} s "
                           f"is not inside the record {t[0]:g} to {t[-1]:g} s")
    settled_from = stop - final_part
    middle = settled_from + final_part / 2
    return settled_from, 2 * (_average(t, v, middle, stop) - _average(t, v, settled_from, middle))


def settle_time(t, v, start, stop, tolerance, final_part):
    """Time from start until v stays within tolerance of its final value, and that final value.

    The final value is the mean of v over the last final_part seconds before stop. v must stay inside the band
    through that part and change across it by less than a quarter of the tolerance, or it has not settled in
    the window. A v that never leaves the band after start has no step to time, which fails too."""
    t, v = _curve(t, v, "settle")
    if not tolerance > 0:
        raise MeasureError("settle: the tolerance must be positive")
    settled_from, drift = _final_drift(t, v, start, stop, final_part, "settle")
    final = _average(t, v, settled_from, stop)
    if abs(drift) > tolerance / 4:
        raise MeasureError(f"settle: v still changes by {drift:.3g} across its final part, against a tolerance of "
                           f"{tolerance:g}, so it has not settled")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    error = np.interp(times, t, v) - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if not outside.size:
        raise MeasureError("settle: v never leaves the band after start, so there is no step to time")
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("settle: v is outside the band at the end of the window")
    edge = math.copysign(tolerance, error[last])
    share = (edge - error[last]) / (error[last + 1] - error[last])
    leaves = times[last] + share * (times[last + 1] - times[last])
    if leaves >= settled_from:
        raise MeasureError(f"settle: v leaves the band {(leaves - settled_from) * 1e3:.3g} ms into its final part, "
                           "so it has not settled")
    return float(leaves - start), final


def ramp_hold(t, ref, difference, start, stop, final_part):
    """REF and the threshold error while the clock is held through a ramp of DC light that starts at start.

    difference is the slicer input with the light at its mean, so it is the threshold error as the slicer sees
    it. Returns REF's change across the last final_part before stop (read as settle_time reads its drift), the
    mean threshold error over that part, and the threshold error of largest size from start to stop, each error
    taken from its value at start."""
    t, ref = _curve(t, ref, "ramp hold")
    _, difference = _curve(t, difference, "ramp hold")
    if not final_part > 0:
        raise MeasureError("ramp hold: the final part must be positive")
    settled_from, drift = _final_drift(t, ref, start, stop, final_part, "ramp hold")
    before = float(np.interp(start, t, difference))
    threshold = _average(t, difference, settled_from, stop) - before

    inside = (t > start) & (t < stop)
    errors = np.concatenate(([start], t[inside], [stop]))
    errors = np.interp(errors, t, difference) - before
    peak = float(errors[np.argmax(np.abs(errors))])
    return {"drift": float(drift), "threshold": threshold, "peak": peak}


def error_burst(received, sent, lag, begin):
    """Errors of received[k] against sent[k - lag] from bit begin on: (count, first, last), with the first and
    last wrong bit's index, both None when every bit is right."""
    received = [int(bit) for bit in received]
    sent = [int(bit) for bit in sent]
    if any(bit not in (0, 1) for bit in received + sent):
        raise MeasureError("burst: a bit is neither 0 nor 1")
    if len(sent) < len(received):
        raise MeasureError("burst: fewer bits were sent than received")
    if not 0 <= lag <= begin < len(received):
        raise MeasureError(f"burst: {len(received)} received bits leave none to check from bit {begin} at lag {lag}")
    wrong = [k for k in range(begin, len(received)) if received[k] != sent[k - lag]]
    if not wrong:
        return 0, None, None
    return len(wrong), wrong[0], wrong[-1]


def rate_search(trial, first, low, high, runs):
    """Try trial(rate), which is True when the rate passes, first at first and then at the geometric middle of
    what is left of low to high, runs times in all. Returns [(rate, passed)] in the order tried."""
    if not 0 < low < first < high:
        raise MeasureError(f"rate search: the first rate {first:g} must lie between {low:g} and {high:g}, above 0")
    if runs < 1:
        raise MeasureError("rate search: at least one run")
    tried = []
    rate = first
    for _ in range(runs):
        passed = bool(trial(rate))
        tried.append((rate, passed))
        if passed:
            low = rate
        else:
            high = rate
        rate = math.sqrt(low * high)
    return tried


def fastest_passing(tried):
    """The fastest rate that passed below every rate that failed, or 0 when none did."""
    if not tried:
        raise MeasureError("rate search: no rate was tried")
    for rate, passed in tried:
        if not (math.isfinite(rate) and rate > 0) or passed not in (True, False):
            raise MeasureError(f"rate search: ({rate}, {passed}) is not a positive rate with a verdict")
    failed = min((rate for rate, passed in tried if not passed), default=math.inf)
    return max((rate for rate, passed in tried if passed and rate < failed), default=0.0)
