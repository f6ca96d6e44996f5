"""Whole-receiver bench circuit and the trim search"""

import math
import re
from pathlib import Path

import numpy as np

from . import measure, ngspice

LED_POLE = 500e3
RGB_LED_POLE = 5e6
PHOTODIODE_CAP = 1.6e-12
RESPONSIVITY = 0.4
PEAK_POWER = 50e-6
PEAK_CURRENT = RESPONSIVITY * PEAK_POWER
BIT_TIME = 50e-9
CODES = range(8)

# chain AC sweep, as ngspice's "dec 40 10k 300meg" steps it
AC_START = 10e3
AC_STOP = 300e6
AC_PER_DECADE = 40


def bits_of(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} is not 0 to 7")
    return [(code >> k) & 1 for k in range(3)]


def led_pole(rgb):
    """The LED model's pole: the white LED's phosphor, or the phosphor-free RGB LED."""
    return RGB_LED_POLE if rgb else LED_POLE


def circuit(drive, clock, code=0, test_en=0, tester=0.0, ambient="dc 0", rgb=False):
    """The receiver with its bench around it: supplies, LED and photodiode models, and kit cells on every pin.

    drive is the LED drive source's value (0 dark, 1 full light, so 0.5 is the mean), clock the clock source's.
    code is a trim code, or None for the parameters trim_b0 to trim_b2 that an AC search alters. ambient is the
    source value of the DC light's photocurrent in A, such as "dc 200u" or a pwl. rgb selects the RGB LED model and
    sets RANGE."""
    trim = [f"trim_b{k}" for k in range(3)] if code is None else bits_of(code)
    led_cap = 1 / (2 * math.pi * 1e3 * led_pole(rgb))
    lines = [
        "* supplies, the IP's apart from the bench's",
        "vip vdd_ip 0 {vdd}",
        "vbench vdd_b 0 {vdd}",
        "vcathode vdd_pd 0 {vdd}",
        "",
        "* LED and photodiode",
        f"vled led_in 0 {drive}",
        "rled led_in led 1k",
        f"cled led 0 {led_cap:.6e}",
        f"gpd vdd_pd pd led 0 {PEAK_CURRENT:.6e}",
        f"cpd vdd_pd pd {PHOTODIODE_CAP:.6e}",
        f"iambient vdd_pd pd {ambient}",
        "",
        "* photodiode junction, which takes the photocurrent once the TIA input passes the cathode",
        "dpd pd vdd_pd dphotodiode",
        ".model dphotodiode d(is=1e-15 n=1 cjo=0)",
        "",
        "* static pins through kit cells",
    ]
    lines += kit_pins((("trim0", trim[0]), ("trim1", trim[1]), ("trim2", trim[2]), ("test_en", test_en), ("range", int(rgb)),
                       ("inj_data", 0)),
                      clock)
    lines += [
        "",
        "* tester current out of IINJ",
        f"itester iinj 0 {tester:.6e}",
        "",
        "xdut vdd_ip 0 pd clk dout trim0 trim1 trim2 test_en range iinj inj_data sorlux_rx",
        "",
        latch_nodeset("xdut.xslicer"),
        "",
        "* DOUT into a kit cell",
        "xload dout 0 0 vdd_b vdd_b dout_buf sky130_fd_sc_hd__buf_2",
        "cload dout_buf 0 5f",
    ]
    return "\n".join(lines)


def latch_nodeset(slicer):
    """A .nodeset that starts the output latch of the rx_slicer instance slicer with DOUT high.

    The latch holds through reset, so with CLK low the operating point also has the latch's metastable point, which
    moved the CTLE's outputs by 80 uV in one offset sample at 85 C."""
    return f".nodeset v({slicer}.q)={{vdd}} v({slicer}.qb)=0"


def kit_pins(levels, clock):
    """Static pins, each a level times vdd through a kit buffer on the bench supply, and the clock through a kit
    clock buffer."""
    lines = []
    for name, level in levels:
        lines += [f"v{name} {name}_in 0 {{{level}*vdd}}", f"xbuf_{name} {name}_in 0 0 vdd_b vdd_b {name} sky130_fd_sc_hd__buf_2"]
    return lines + ["", "* clock", f"vclk clk_in 0 {clock}", "xbuf_clk clk_in 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4"]


def ac_sweep():
    """The chain AC run's frequencies, and its ngspice sweep."""
    count = math.floor(AC_PER_DECADE * math.log10(AC_STOP / AC_START) + 1e-9) + 1
    freq = AC_START * 10 ** (np.arange(count) / AC_PER_DECADE)
    return freq, f"dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}"


def response(setting, codes=CODES):
    """Transimpedance from the LED drive, scaled to peak photocurrent, to the slicer input.

    Returns {code: (freq, mag)} and {code: slicer input at the mean light in V}."""
    body = [circuit("dc 0.5 ac 1", "dc 0", code=None, rgb=setting.rgb), ".param trim_b0=0 trim_b1=0 trim_b2=0", ".control",
            "set wr_vecnames", "set wr_singlescale", "save v(xdut.slp) v(xdut.sln)"]
    for code in codes:
        body += [f"alterparam trim_b{k}={bit}" for k, bit in enumerate(bits_of(code))]
        body += ["reset", "op", "let equalized_dc = v(xdut.slp) - v(xdut.sln)",
                 f'echo "equalized_dc_code{code} = $&equalized_dc"', f"ac {ac_sweep()[1]}",
                 f"let h = (v(xdut.slp) - v(xdut.sln)) / {PEAK_CURRENT:.6e}",
                 "let magnitude = mag(h)", f"wrdata ac{code}.txt magnitude", "destroy all"]
    body += [".endc"]
    log = ngspice.run(setting, "trim_ac", setting.deck("chain AC over the trim codes", "\n".join(body)))
    levels = {int(code): float(value) for code, value in re.findall(r"^equalized_dc_code(\d) = (\S+)", log, re.MULTILINE)}
    if sorted(levels) != sorted(codes):
        raise ngspice.SimulationError("trim_ac: the run did not print the slicer input at the mean for every code")
    found = {}
    for code in codes:
        table = ngspice.read_table(setting.folder / f"ac{code}.txt")
        for column in ("frequency", "magnitude"):
            if column not in table:
                raise ngspice.SimulationError(f"ac{code}.txt has no column {column}")
        found[code] = (np.array(table["frequency"]), np.array(table["magnitude"]))
    return found, levels


def search(setting):
    """Pick the flattest code by the bench's own AC run.

    Returns (code, {code: (bandwidth, flatness)}, {code: slicer input at the mean light in V})."""
    curves, levels = response(setting)
    figures = {}
    for code, (freq, mag) in curves.items():
        try:
            figures[code] = (measure.bandwidth(freq, mag), measure.flatness(freq, mag))
        except measure.MeasureError as error:
            print(f"code {code}: {error}", flush=True)
            figures[code] = (math.nan, math.inf)
        print(f"code {code}: bandwidth {figures[code][0] / 1e6:.2f} MHz, flatness {figures[code][1]:.2f} dB", flush=True)
    measured = {code: pair for code, pair in figures.items() if math.isfinite(pair[0])}
    return measure.pick_code(measured), figures, levels


def prbs_drive(bits, start, edge=2e-9, light=1.0):
    """A PWL LED drive: the mean until start, then one level a bit, with real edges.

    light scales the whole drive, so 0.3 sends 30% of the nominal photocurrent, fully modulated."""
    if not 0 < light <= 1:
        raise ValueError(f"light {light} is not above 0 and at most 1")
    points = [(0.0, 0.5 * light), (start, 0.5 * light)]
    level = 0.5 * light
    for n, bit in enumerate(bits):
        when = start + n * BIT_TIME
        if bit * light != level:
            points += [(when, level), (when + edge, bit * light)]
            level = bit * light
    points.append((start + len(bits) * BIT_TIME, level))
    return "pwl(" + " ".join(f"{t:.9e} {v:g}" for t, v in points) + ")"


# saved vectors and the signals made of them, for a transient of the whole receiver
SIGNALS = {"clk": (["v(clk)"], "v(clk)"), "dout": (["v(dout)"], "v(dout)"),
           "difference": (["v(xdut.slp)", "v(xdut.sln)"], "v(xdut.slp) - v(xdut.sln)"),
           "ref": (["v(xdut.ref)"], "v(xdut.ref)"), "tia_out": (["v(xdut.tia_out)"], "v(xdut.tia_out)")}
REF_START_LIMIT = 5e-3


def transient(setting, name, title, drive, clock, code, stop, ambient="dc 0", extra=None, longest=None, minutes=20):
    """One transient of the receiver, as a table of time, the SIGNALS and any extra ones given the same way.

    longest caps ngspice's time step, and minutes the run's time. REF must start within REF_START_LIMIT of TIA_OUT,
    as it does at the mean light."""
    signals = {**SIGNALS, **(extra or {})}
    saved = dict.fromkeys(vector for vectors, _ in signals.values() for vector in vectors)
    tran = f"tran 0.5n {stop:.4e}" + (f" 0 {longest:.1e}" if longest else "")
    body = [circuit(drive, clock, code, ambient=ambient, rgb=setting.rgb), ".control", "set wr_vecnames", "set wr_singlescale",
            "save " + " ".join(saved), tran]
    body += [f"let {key} = {expression}" for key, (_, expression) in signals.items()]
    body += [f"wrdata {name}.txt {' '.join(signals)}", ".endc"]
    ngspice.run(setting, name, setting.deck(title, "\n".join(body)), minutes)
    table = ngspice.read_table(setting.folder / f"{name}.txt")
    if missing := [column for column in ["time", *signals] if column not in table]:
        raise ngspice.SimulationError(f"{name}.txt lacks {', '.join(missing)}")
    table = {key: np.array(value) for key, value in table.items()}
    start_gap = abs(table["ref"][0] - table["tia_out"][0])
    print(f"{name}: REF - TIA_OUT at t = 0 is {start_gap * 1e3:.2f} mV", flush=True)
    if start_gap > REF_START_LIMIT:
        raise ngspice.SimulationError(f"{name}: REF did not start at the mean ({start_gap * 1e3:.1f} mV from TIA_OUT)")
    return table


def score(table, vdd, start, sent, first, most_lag):
    """A clocked PRBS record against the pattern sent from start: errors, decisions not held through reset,
    latency in bits and eye height at the slicer input.

    table holds time, clk, dout and difference (SLP - SLN, the slicer input). Every bit slot must hold exactly one decision."""
    instants, received = measure.decisions(table["time"], table["clk"], table["dout"], vdd, start)
    slots = np.floor((instants - start) / BIT_TIME).astype(int)
    count = len(sent)
    if len(received) < count or list(slots[:count]) != list(range(count)):
        raise measure.MeasureError(f"prbs: {len(received)} decisions do not fill the {count} bit slots one each")
    received = received[:count]
    late = measure.late_bits(table["time"], table["clk"], table["dout"], vdd, instants[:count])
    hold_errors = sum(early != held for early, held in zip(received, late))
    lag, errors = measure.align(received, sent, first, most_lag)
    values = measure.sample(table["time"], table["difference"], instants[first:count])
    expected = [sent[k - lag] for k in range(first, count)]
    return {"errors": errors, "hold_errors": hold_errors, "lag": lag, "eye": measure.eye_height(values, expected)}


def burst(table, vdd, start, sent, step_bit, first, most_lag, clear):
    """A clocked PRBS record with a disturbance at bit step_bit: errors before it, decisions not held through
    reset, latency in bits, the errors from step_bit on with the decision times of the first and last wrong bits
    (None when there are none), and whether the burst is over, which needs the last clear bits all right.

    The latency is aligned on the bits before step_bit."""
    instants, received = measure.decisions(table["time"], table["clk"], table["dout"], vdd, start)
    slots = np.floor((instants - start) / BIT_TIME).astype(int)
    count = len(sent)
    if len(received) < count or list(slots[:count]) != list(range(count)):
        raise measure.MeasureError(f"burst: {len(received)} decisions do not fill the {count} bit slots one each")
    instants, received = instants[:count], received[:count]
    lag, before = measure.align(received[:step_bit], sent, first, most_lag)
    late = measure.late_bits(table["time"], table["clk"], table["dout"], vdd, instants)
    hold_errors = sum(early != held for early, held in zip(received, late))
    if not 0 < clear <= count - step_bit:
        raise measure.MeasureError(f"burst: {count - step_bit} bits after the step leave no room for {clear} clear ones")
    errors, first_wrong, last_wrong = measure.error_burst(received, sent, lag, step_bit)
    times = (instants[first_wrong], instants[last_wrong]) if errors else (None, None)
    return {"before": before, "hold_errors": hold_errors, "lag": lag, "errors": errors, "first": times[0],
            "last": times[1], "over": not errors or last_wrong < count - clear}


def clock_source(phase, vdd):
    """20 MHz bench clock, rising at phase plus whole bit times."""
    return f"pulse(0 {vdd:g} {phase:.9e} 0.5n 0.5n {BIT_TIME / 2 - 0.5e-9:.4e} {BIT_TIME:.4e})"



def wire_loads(path=None):
    """The top level's estimated wire loads, {net: farads}, from its cw lines to VSS."""
    path = Path(path) if path else Path(__file__).resolve().parent.parent / "cells" / "sorlux_rx.sp"
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: no top-level netlist")
    loads = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) < 4 or words[2].upper() != "VSS":
            raise ngspice.SimulationError(f"{path.name}: wire load '{line.strip()}' is not a capacitor to VSS")
        found = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([fpn]?)", words[3].lower())
        if not found:
            raise ngspice.SimulationError(f"{path.name}: wire load value '{words[3]}' is not read")
        loads[words[1].upper()] = float(found[1]) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}[found[2]]
    if not loads:
        raise ngspice.SimulationError(f"{path.name}: no wire loads found")
    return loads
