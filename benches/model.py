#!/usr/bin/env python3
"""Model bench: block runs, the model, and the chain at the model's code"""

import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import channel, fit, noise  # noqa: E402
from model import offset as offsets  # noqa: E402
from sorlux import chain, measure, ngspice  # noqa: E402

TIA_CODE = 3
NOISE_BAND = (10e3, 10e6)
SLICER_BAND = (10e3, 1e9)
PASSBAND = 1e6
SWEEP = "dec 40 1k 1g"

AMBIENT = 200e-6


def tia_run(setting, ambient="dc 0", name="tia"):
    """The TIA at the mean light, with its photodiode, the injector and its real loads, from a small-signal
    photocurrent: transimpedance at TIA_OUT and at the CTLE pair's gate behind its gate resistor, averager, input
    noise, and the operating point of the DC-light sink."""
    sink = "@m.xdut.xdcr.xms.msky130_fd_pr__nfet_01v8"

    # Run in the bench's range, because RANGE switches Cs and so the CTLE's input capacitance on TIA_OUT
    body = [chain.circuit("dc 0.5", "dc 0", code=TIA_CODE, ambient=ambient, rgb=setting.rgb),
            "",
            "* small-signal photocurrent",
            "iac vdd_pd pd dc 0 ac 1",
            ".control", "set wr_vecnames", "set wr_singlescale",
            "op",
            "let tia_level = v(xdut.tia_out)", "let ref_level = v(xdut.ref)",
            'echo "tia_level_v = $&tia_level"', 'echo "ref_level_v = $&ref_level"',
            f"let sink_gm = {sink}[gm]", f"let sink_gmbs = {sink}[gmbs]", f"let sink_id = {sink}[id]",
            "let sink_source = v(xdut.xdcr.ssrc)",
            'echo "sink_gm_s = $&sink_gm"', 'echo "sink_gmbs_s = $&sink_gmbs"', 'echo "sink_id_a = $&sink_id"',
            'echo "sink_source_v = $&sink_source"',
            f"ac {SWEEP}",
            "let tia_re = real(v(xdut.tia_out))", "let tia_im = imag(v(xdut.tia_out))",
            "let ref_re = real(v(xdut.ref))", "let ref_im = imag(v(xdut.ref))",
            "let gate_re = real(v(xdut.xctle.gaten))", "let gate_im = imag(v(xdut.xctle.gaten))",
            f"wrdata {name}_ac.txt tia_re tia_im ref_re ref_im gate_re gate_im",
            f"noise v(xdut.tia_out) iac {SWEEP}",
            "setplot noise1", "let tia_input = inoise_spectrum", f"wrdata {name}_noise.txt tia_input",
            ".endc"]
    title = "TIA block at the mean light" + ("" if ambient == "dc 0" else " and DC light")
    log = ngspice.run(setting, f"{name}_block", setting.deck(title, "\n".join(body)))
    levels = ngspice.echoed(log, ["tia_level_v", "ref_level_v", "sink_gm_s", "sink_gmbs_s", "sink_id_a", "sink_source_v"])
    response = ngspice.read_table(setting.folder / f"{name}_ac.txt")
    density = ngspice.read_table(setting.folder / f"{name}_noise.txt")
    for table, column in ((response, "frequency"), (density, "frequency"), (density, "tia_input")):
        if column not in table:
            raise ngspice.SimulationError(f"model: a TIA table has no column {column}")
    freq = np.array(response["frequency"])
    tia_out = ngspice.complex_column(response, "tia")
    ref = ngspice.complex_column(response, "ref")
    gate = ngspice.complex_column(response, "gate")
    return levels, freq, tia_out, ref, gate, np.array(density["frequency"]), np.array(density["tia_input"])


def ctle_circuit(levels, rgb):
    """The CTLE from ideal sources at the TIA's and averager's levels, loaded by the low pass, the slicer and the
    wires."""
    wires = chain.wire_loads()
    lines = ["* supplies", "vip vdd_ip 0 {vdd}", "vbench vdd_b 0 {vdd}", "",
             "* bias", "xbias vdd_ip 0 vbp vbt rx_bias", "",
             "* inputs at the mean light, INN as TIA_OUT and INP as REF",
             f"vinp inp 0 dc {levels['ref_level_v']:.6f}",
             f"vinn inn 0 dc {levels['tia_level_v']:.6f} ac 1", "",
             "* static pins through kit cells"]
    lines += chain.kit_pins((("trim0", "trim_b0"), ("trim1", "trim_b1"), ("trim2", "trim_b2"), ("test_en", 0),
                             ("range", int(rgb))), "dc 0")
    lines += ["", "xctle vdd_ip 0 inp inn eqp eqn vbp trim0 trim1 trim2 test_en range rx_ctle",
              "xlpf 0 eqp eqn slp sln trim0 trim1 trim2 rx_lpf",
              "xslicer vdd_ip 0 slp sln clk dout doutb rx_slicer",
              chain.latch_nodeset("xslicer"),
              "xload dout 0 0 vdd_b vdd_b dout_buf sky130_fd_sc_hd__buf_2", "",
              "* top-level wire estimates"]
    lines += [f"cw{net.lower()} {net.lower()} 0 {wires[net]:.4e}" for net in ("EQP", "EQN", "VBP", "VBT")]
    return "\n".join(lines)


def ctle_run(setting, levels):
    """The CTLE's responses from its pair's gate and the low pass's responses, and the noise at the slicer input and at
    the CTLE's outputs, at each trim code. The gate resistor's pole into the pair is the TIA's, because the TIA's
    output impedance sets it with the resistor."""
    body = [ctle_circuit(levels, setting.rgb), ".param trim_b0=0 trim_b1=0 trim_b2=0",
            ".control", "set wr_vecnames", "set wr_singlescale"]
    for code in chain.CODES:
        body += [f"alterparam trim_b{k}={bit}" for k, bit in enumerate(chain.bits_of(code))]
        body += ["reset", f"ac {SWEEP}",
                 "let ctle = (v(eqp) - v(eqn)) / v(xctle.gaten)",
                 "let ctle_re = real(ctle)", "let ctle_im = imag(ctle)",
                 "let lowpass = (v(slp) - v(sln)) / (v(eqp) - v(eqn))",
                 "let pass_re = real(lowpass)", "let pass_im = imag(lowpass)",
                 f"wrdata ctle_ac{code}.txt ctle_re ctle_im pass_re pass_im",
                 f"noise v(slp, sln) vinn {SWEEP}",
                 "setplot noise1", "let ctle_output = onoise_spectrum", f"wrdata ctle_noise{code}.txt ctle_output",
                 f"noise v(eqp, eqn) vinn {SWEEP}",
                 "setplot noise3", "let ctle_output = onoise_spectrum", f"wrdata ctle_noise_out{code}.txt ctle_output",
                 "destroy all"]
    body += [".endc"]
    ngspice.run(setting, "ctle_block", setting.deck("CTLE and low pass over the trim codes", "\n".join(body)))
    responses, passes, densities, outputs = {}, {}, {}, {}
    for code in chain.CODES:
        response = ngspice.read_table(setting.folder / f"ctle_ac{code}.txt")
        density = ngspice.read_table(setting.folder / f"ctle_noise{code}.txt")
        output = ngspice.read_table(setting.folder / f"ctle_noise_out{code}.txt")
        if "frequency" not in response or any(column not in table for table in (density, output)
                                              for column in ("frequency", "ctle_output")):
            raise ngspice.SimulationError(f"model: a CTLE table of code {code} lacks a column")
        freq = np.array(response["frequency"])
        responses[code] = (freq, ngspice.complex_column(response, "ctle"))
        passes[code] = (freq, ngspice.complex_column(response, "pass"))
        densities[code] = (np.array(density["frequency"]), np.array(density["ctle_output"]))
        outputs[code] = np.array(output["ctle_output"])
    return responses, passes, densities, outputs


def main():
    setting = ngspice.Setting()
    if "SIGNOFF_TEMP" not in os.environ:
        raise ngspice.SimulationError("model: SIGNOFF_TEMP is unset")
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # simulate the blocks
    print(f"model: TIA block at {setting.corner}", flush=True)
    levels, freq, tia_out, ref, gate, tia_noise_freq, tia_noise = tia_run(setting)
    print(f"model: TIA block with {AMBIENT * 1e6:.0f} uA of DC light", flush=True)
    ambient_levels, _, _, _, _, ambient_freq, ambient_noise = tia_run(setting, f"dc {AMBIENT:g}", "tia_ambient")
    print(f"model: CTLE block at TIA_OUT {levels['tia_level_v']:.3f} V, REF {levels['ref_level_v']:.3f} V, eight codes",
          flush=True)
    ctle_responses, pass_responses, ctle_noise, ctle_output_noise = ctle_run(setting, levels)

    # fit the model's parameters
    blocks, misses = fit.fit_blocks(chain.led_pole(setting.rgb), freq, tia_out, ref, ctle_responses, pass_responses,
                                    leave_out_misfits=True, gate=gate)
    left_out = sorted(key[1] for key in misses if isinstance(key, tuple) and key[0] == "left_out")
    for code in left_out:
        print(f"model: code {code} left out, {misses[('left_out', code)]}", flush=True)
    tia = blocks.tia
    print(f"model: TIA {tia.transimpedance / 1e3:.2f} kOhm, f0 {tia.natural / 1e6:.1f} MHz, Q {tia.quality:.3f}, "
          f"poles {tia.pole / 1e6:.0f} and {tia.gate_pole / 1e6:.0f} MHz, zero {tia.zero / 1e6:.0f} MHz at the CTLE's gate "
          f"(fit within {misses['tia']:.2f} dB)", flush=True)
    print(f"model: averager pole {blocks.ref_pole / 1e3:.2f} kHz, {blocks.ref_coupling * 100:.2f}% of TIA_OUT coupled "
          f"to REF (fit within {misses['threshold']:.2f} dB)", flush=True)
    for code, stage in blocks.ctle.items():
        print(f"model: code {code} A0 {stage.gain:.3f}, zero {stage.zero / 1e3:.0f} kHz, pair {stage.natural / 1e6:.2f} MHz "
              f"with Q {stage.quality:.3f}, p3 {stage.third_pole / 1e6:.0f} MHz, P {20 * math.log10(stage.peaking):.1f} dB "
              f"with the low pass's load share {stage.load_share:.3f} "
              f"(fit within {misses[code]:.2f} dB), low pass {blocks.low_pass[code] / 1e6:.2f} MHz "
              f"(fit within {misses[('low_pass', code)]:.2f} dB)", flush=True)
    rising = fit.rising_steps(blocks.low_pass, chain.CODES)
    if rising:
        print(f"model: the low pass's pole rises from code to code at {rising} step(s)", flush=True)

    # pick the code by the model
    grid, _ = chain.ac_sweep()
    results = {}
    for code in blocks.ctle:
        magnitude = np.abs(channel.equalized(grid, blocks, code))
        try:
            results[code] = (measure.bandwidth(grid, magnitude), measure.flatness(grid, magnitude))
        except measure.MeasureError as error:
            print(f"model: code {code}: {error}", flush=True)
            continue
        print(f"model: code {code} predicts {results[code][0] / 1e6:.2f} MHz, {results[code][1]:.2f} dB", flush=True)
    code = measure.pick_code(results)
    predicted = results[code][0]

    # run the chain at that code
    print(f"model: chain AC at code {code}", flush=True)
    curves, _ = chain.response(setting, codes=[code])
    chain_freq, chain_magnitude = curves[code]
    simulated = measure.bandwidth(chain_freq, chain_magnitude)
    error = 100 * (predicted / simulated - 1)
    print(f"model: {predicted / 1e6:.2f} MHz predicted against {simulated / 1e6:.2f} MHz simulated, {error:+.2f}%", flush=True)

    # noise at the slicer input
    noise_freq, ctle_density = ctle_noise[code]
    if not np.allclose(noise_freq, tia_noise_freq, rtol=1e-9):
        raise ngspice.SimulationError("model: the TIA and CTLE noise runs have different sweeps")
    density = noise.slicer_input(tia_noise, channel.front_end(noise_freq, blocks, code), ctle_density)
    passband = abs(channel.equalized(PASSBAND, blocks, code))
    band_noise = noise.integrate(noise_freq, density, *NOISE_BAND) / passband
    slicer = noise.slicer_estimate(temperature)
    wide = noise.integrate(noise_freq, density, *SLICER_BAND)
    input_noise = math.hypot(wide, slicer) / passband

    # write the density with the low pass and at the CTLE's outputs before it
    unfiltered = dataclasses.replace(blocks, low_pass=None)
    before = noise.slicer_input(tia_noise, channel.front_end(noise_freq, unfiltered, code), ctle_output_noise[code])
    np.savetxt(setting.folder / "slicer_noise.txt", np.column_stack([noise_freq, density, before]),
               header="frequency with_low_pass without_low_pass", comments="")

    # the photocurrent's shot noise, as the power that 1 A of mean current adds at the input
    front = channel.front_end(noise_freq, blocks, code)
    unit = noise.slicer_input(np.full(noise_freq.shape, noise.shot_noise(1.0)), front, np.zeros(noise_freq.shape))
    shot_gain = (noise.integrate(noise_freq, unit, *SLICER_BAND) / passband) ** 2
    sensitivity = noise.sensitivity_with_shot(input_noise, shot_gain)
    print(f"model: noise {band_noise * 1e9:.1f} nA over 10 kHz to 10 MHz; at the slicer {wide * 1e3:.3f} mV rms "
          f"to 1 GHz and {slicer * 1e3:.3f} mV rms estimated for the slicer itself, so {input_noise * 1e9:.1f} nA "
          f"at the input through {passband / 1e3:.2f} kOhm, and the signal's own shot noise "
          f"{math.sqrt(shot_gain * sensitivity / 2) * 1e9:.1f} nA at the sensitivity", flush=True)

    # DC-light sink against its model
    if not np.allclose(ambient_freq, noise_freq, rtol=1e-9):
        raise ngspice.SimulationError("model: the TIA runs with and without DC light have different sweeps")
    sink_current = ambient_levels["sink_id_a"]

    # The set-point leaves about 13 uA in the TIA, so the sink must carry all but a few uA of the DC light.
    if not sink_current > 0.9 * AMBIENT:
        raise ngspice.SimulationError(f"model: the DC-light sink carries {sink_current * 1e6:.1f} uA, not most of "
                                      f"the {AMBIENT * 1e6:.0f} uA of DC light")
    sink_rs = ambient_levels["sink_source_v"] / sink_current
    sink_gm, sink_gmbs = ambient_levels["sink_gm_s"], ambient_levels["sink_gmbs_s"]
    sink_density = noise.sink_noise(sink_gm, sink_rs, temperature, gmbs=sink_gmbs)
    servo_model = sink_density * math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    servo_sim = noise.excess(noise.integrate(noise_freq, ambient_noise, *NOISE_BAND),
                             noise.integrate(noise_freq, tia_noise, *NOISE_BAND))
    print(f"model: sink at {sink_current * 1e6:.1f} uA, gm {sink_gm * 1e3:.3f} mS, gmbs {sink_gmbs * 1e3:.3f} mS, "
          f"Rs {sink_rs:.0f} Ohm, so {sink_density * 1e12:.2f} pA/rtHz and {servo_model * 1e9:.1f} nA over "
          f"10 kHz to 10 MHz against {servo_sim * 1e9:.1f} nA simulated", flush=True)

    # sensitivity under DC light
    ambient_density = noise.slicer_input(ambient_noise, front, ctle_density)
    input_noise_ambient = math.hypot(noise.integrate(noise_freq, ambient_density, *SLICER_BAND), slicer) / passband
    sensitivity_ambient = noise.sensitivity_with_shot(input_noise_ambient, shot_gain, AMBIENT)
    shot_input = math.sqrt(shot_gain * (sensitivity_ambient / 2 + AMBIENT))
    print(f"model: with {AMBIENT * 1e6:.0f} uA of DC light, {input_noise_ambient * 1e9:.1f} nA of circuit noise and "
          f"{shot_input * 1e9:.1f} nA of shot noise at the input, so {sensitivity_ambient * 1e6:.2f} uA "
          "peak-to-peak", flush=True)

    # offset referral
    stage = blocks.ctle[code]
    per_mv_ctle = offsets.input_offset(1e-3, 0.0, stage.gain, tia.transimpedance)
    per_mv_slicer = offsets.input_offset(0.0, 1e-3, stage.gain, tia.transimpedance)

    print(f"code = {code}")
    print(f"low_pass_mhz = {blocks.low_pass[code] / 1e6:.4f}")
    print(f"low_pass_rises = {rising}")
    print(f"codes_left_out = {len(left_out)}")
    print(f"slicer_rms_mv = {wide * 1e3:.4f}")
    print(f"bw_mhz = {predicted / 1e6:.4f}")
    print(f"chain_bw_mhz = {simulated / 1e6:.4f}")
    print(f"bw_err_pct = {abs(error):.4f}")
    print(f"bw_error_signed_pct = {error:.4f}")
    print(f"tia_rt_kohm = {tia.transimpedance / 1e3:.4f}")
    print(f"tia_f0_mhz = {tia.natural / 1e6:.4f}")
    print(f"tia_q = {tia.quality:.4f}")
    print(f"ref_pole_khz = {blocks.ref_pole / 1e3:.4f}")
    print(f"ref_coupling_pct = {blocks.ref_coupling * 100:.4f}")
    print(f"ctle_gain = {stage.gain:.4f}")
    print(f"zero_khz = {stage.zero / 1e3:.4f}")
    print(f"zero_err_pct = {abs(100 * (stage.zero / blocks.led_pole - 1)):.4f}")
    print(f"pair_mhz = {stage.natural / 1e6:.4f}")
    print(f"pair_q = {stage.quality:.4f}")
    print(f"third_pole_mhz = {stage.third_pole / 1e6:.4f}")
    print(f"peaking_db = {20 * math.log10(stage.peaking):.4f}")
    print(f"load_share = {stage.load_share:.4f}")
    print(f"noise_na = {band_noise * 1e9:.4f}")
    print(f"slicer_noise_mv = {slicer * 1e3:.4f}")
    print(f"input_noise_na = {input_noise * 1e9:.4f}")
    print(f"offset_ctle_ua_per_mv = {per_mv_ctle * 1e6:.5f}")
    print(f"offset_slicer_ua_per_mv = {per_mv_slicer * 1e6:.5f}")
    print(f"sens_uapp = {sensitivity * 1e6:.4f}")
    print(f"sens_ambient_uapp = {sensitivity_ambient * 1e6:.4f}")
    print(f"input_noise_ambient_na = {input_noise_ambient * 1e9:.4f}")
    print(f"shot_noise_na = {shot_input * 1e9:.4f}")
    print(f"servo_noise_model_na = {servo_model * 1e9:.4f}")
    print(f"servo_noise_sim_na = {servo_sim * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, fit.FitError, noise.NoiseError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
