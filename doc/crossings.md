# Crossings

This file is written by `scripts/crossings.py` (`make crossings`), and is not edited by hand. Each bench ran once at each crossing of the specification's ranges that the corners of the limits file leave out, on the extracted netlists of the drawn blocks, unless the command has --schematic. The crossings are defined in `crossings/crossings.toml`. Every line that a run printed is kept, with the command that made it, failures too.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_hot_high | ff | 1.62 V | 85 C | high |
| tt_low | tt | 1.8 V | 27 C | low |
| tt_high | tt | 1.8 V | 27 C | high |
| ss_cold_low | ss | 1.62 V | -20 C | low |
| ff_cold_high | ff | 1.98 V | -20 C | high |

## tia_loop

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_low`

```
tia_loop ff_hot_low: crossover_hz=7.9272e+07, loop_phase_deg=77.199, pm_deg=77.199, dark_out_v=0.54349, ctle_mean_ua=171.66, ctle_dark_pct=-0.25172
row tia_phase_margin, met on the schematic: 77.1989 deg (at least 50) at ff_hot_low
row tia_dark_headroom, met on the schematic: 0.543494 V (at most 0.65) at ff_hot_low
row ctle_dark_current, met on the schematic: -0.251716 % (at least -4, at most 4) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_high`

```
tia_loop ff_hot_high: crossover_hz=6.4203e+07, loop_phase_deg=92.108, pm_deg=92.108, dark_out_v=0.52831, ctle_mean_ua=126.86, ctle_dark_pct=-0.289
row tia_phase_margin, met on the schematic: 92.1084 deg (at least 50) at ff_hot_high
row tia_dark_headroom, met on the schematic: 0.528315 V (at most 0.65) at ff_hot_high
row ctle_dark_current, met on the schematic: -0.288996 % (at least -4, at most 4) at ff_hot_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_low`

```
tia_loop tt_low: crossover_hz=8.9133e+07, loop_phase_deg=68.34, pm_deg=68.34, dark_out_v=0.59272, ctle_mean_ua=158.74, ctle_dark_pct=-0.2652
row tia_phase_margin, met on the schematic: 68.3403 deg (at least 50) at tt_low
row tia_dark_headroom, met on the schematic: 0.592723 V (at most 0.65) at tt_low
row ctle_dark_current, met on the schematic: -0.265197 % (at least -4, at most 4) at tt_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_high`

```
tia_loop tt_high: crossover_hz=7.651e+07, loop_phase_deg=80.02, pm_deg=80.02, dark_out_v=0.57939, ctle_mean_ua=117.68, ctle_dark_pct=-0.30643
row tia_phase_margin, met on the schematic: 80.0199 deg (at least 50) at tt_high
row tia_dark_headroom, met on the schematic: 0.579392 V (at most 0.65) at tt_high
row ctle_dark_current, met on the schematic: -0.306433 % (at least -4, at most 4) at tt_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`

```
tia_loop ss_cold_low: crossover_hz=8.3167e+07, loop_phase_deg=56.032, pm_deg=56.032, dark_out_v=0.63616, ctle_mean_ua=130.41, ctle_dark_pct=-9.0173
row tia_phase_margin, met on the schematic: 56.0323 deg (at least 50) at ss_cold_low
row tia_dark_headroom, met on the schematic: 0.636157 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -9.01728 % (at least -4, at most 4) at ss_cold_low
failed with exit code 1: atic: 0.636157 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -9.01728 % (at least -4, at most 4) at ss_cold_low
Not a sign-off. Schematic of rx_bias, sky130_fd_sc_hd__buf_2, rx_inj, rx_ref, sky130_fd_sc_hd__clkbuf_4; runs in build/signoff/crossings.sim.tia_loop/spec
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_high`

```
tia_loop ff_cold_high: crossover_hz=8.7798e+07, loop_phase_deg=83.554, pm_deg=83.553, dark_out_v=0.61046, ctle_mean_ua=104.63, ctle_dark_pct=-0.25527
row tia_phase_margin, met on the schematic: 83.5535 deg (at least 50) at ff_cold_high
row tia_dark_headroom, met on the schematic: 0.610462 V (at most 0.65) at ff_cold_high
row ctle_dark_current, met on the schematic: -0.255271 % (at least -4, at most 4) at ff_cold_high
```

## bias_start

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_low`

```
bias_start ff_hot_low: ctle_live_ua=171.35, tia_live_ua=287.48, fast_ramp_us=2.1558, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.15577 us (at most 5) at ff_hot_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_high`

```
bias_start ff_hot_high: ctle_live_ua=126.54, tia_live_ua=226.39, fast_ramp_us=2.8091, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.8091 us (at most 5) at ff_hot_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_high
```

`signoff sim crossings/crossings.toml bias_start --corner tt_low`

```
bias_start tt_low: ctle_live_ua=158.55, tia_live_ua=268.13, fast_ramp_us=2.0868, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.08683 us (at most 5) at tt_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_low
```

`signoff sim crossings/crossings.toml bias_start --corner tt_high`

```
bias_start tt_high: ctle_live_ua=117.46, tia_live_ua=211.7, fast_ramp_us=2.7482, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.74818 us (at most 5) at tt_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_high
```

`signoff sim crossings/crossings.toml bias_start --corner ss_cold_low`

```
bias_start ss_cold_low: ctle_live_ua=130.03, tia_live_ua=185.7, fast_ramp_us=2.287, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.28696 us (at most 5) at ss_cold_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ss_cold_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_cold_high`

```
bias_start ff_cold_high: ctle_live_ua=104.5, tia_live_ua=238.03, fast_ramp_us=2.6321, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.63208 us (at most 5) at ff_cold_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_cold_high
```

## ctle_peak

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low`

```
ctle_peak ff_hot_low: input_cm_v=0.35551, supply_ua=171.66, out_cm_v=0.47045, pair_vsd_v=0.29851, cascode_vsd_v=0.17182, dc_gain_code0=0.41167, dc_gain_code1=0.36864, dc_gain_code2=0.33313, dc_gain_code3=0.30484, zero_hz=6.1965e+05, mid_zero_khz=619.65, dc_gain_code4=0.27835, dc_gain_code5=0.25865, dc_gain_code6=0.24123, dc_gain_code7=0.22653, peaking_db=26.261, dc_gain_least=0.22653, dc_gain_most=0.41167
row ctle_peaking, met on the schematic: 26.2609 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.226525 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.411666 (at most 0.6) at ff_hot_low
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_high`

```
ctle_peak ff_hot_high: input_cm_v=0.27784, supply_ua=126.86, out_cm_v=0.46336, pair_vsd_v=0.22589, cascode_vsd_v=0.15781, dc_gain_code0=0.40311, dc_gain_code1=0.36308, dc_gain_code2=0.32849, dc_gain_code3=0.30177, zero_hz=3.6956e+05, mid_zero_khz=369.56, dc_gain_code4=0.27469, dc_gain_code5=0.25602, dc_gain_code6=0.23881, dc_gain_code7=0.22476, peaking_db=26.728, dc_gain_least=0.22476, dc_gain_most=0.40311
row ctle_peaking, met on the schematic: 26.7277 dB (at least 26) at ff_hot_high
row ctle_dc_gain_least, met on the schematic: 0.224757 (at least 0.15) at ff_hot_high
row ctle_dc_gain_most, met on the schematic: 0.403114 (at most 0.6) at ff_hot_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_low`

```
ctle_peak tt_low: input_cm_v=0.4124, supply_ua=158.74, out_cm_v=0.41844, pair_vsd_v=0.37431, cascode_vsd_v=0.37785, dc_gain_code0=0.43533, dc_gain_code1=0.3874, dc_gain_code2=0.34942, dc_gain_code3=0.31833, zero_hz=6.4825e+05, mid_zero_khz=648.25, dc_gain_code4=0.29119, dc_gain_code5=0.26961, dc_gain_code6=0.25122, dc_gain_code7=0.23524, peaking_db=26.964, dc_gain_least=0.23524, dc_gain_most=0.43533
row ctle_peaking, met on the schematic: 26.9637 dB (at least 26) at tt_low
row ctle_dc_gain_least, met on the schematic: 0.235241 (at least 0.15) at tt_low
row ctle_dc_gain_most, met on the schematic: 0.435329 (at most 0.6) at tt_low
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_high`

```
ctle_peak tt_high: input_cm_v=0.33885, supply_ua=117.68, out_cm_v=0.41385, pair_vsd_v=0.30399, cascode_vsd_v=0.3643, dc_gain_code0=0.43118, dc_gain_code1=0.38458, dc_gain_code2=0.34689, dc_gain_code3=0.31647, zero_hz=3.8826e+05, mid_zero_khz=388.26, dc_gain_code4=0.289, dc_gain_code5=0.26785, dc_gain_code6=0.24951, dc_gain_code7=0.23379, peaking_db=27.476, dc_gain_least=0.23379, dc_gain_most=0.43118
row ctle_peaking, met on the schematic: 27.4755 dB (at least 26) at tt_high
row ctle_dc_gain_least, met on the schematic: 0.233794 (at least 0.15) at tt_high
row ctle_dc_gain_most, met on the schematic: 0.43118 (at most 0.6) at tt_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner ss_cold_low`

```
ctle_peak ss_cold_low: input_cm_v=0.46149, supply_ua=130.41, out_cm_v=0.33327, pair_vsd_v=0.43478, cascode_vsd_v=0.58986, dc_gain_code0=0.48744, dc_gain_code1=0.43635, dc_gain_code2=0.39726, dc_gain_code3=0.36446, zero_hz=7.4366e+05, mid_zero_khz=743.66, dc_gain_code4=0.33758, dc_gain_code5=0.31486, dc_gain_code6=0.29612, dc_gain_code7=0.27939, peaking_db=25.928, dc_gain_least=0.27939, dc_gain_most=0.48744
row ctle_peaking, missed on the schematic: 25.9281 dB (at least 26) at ss_cold_low
row ctle_dc_gain_least, met on the schematic: 0.279393 (at least 0.15) at ss_cold_low
row ctle_dc_gain_most, met on the schematic: 0.48744 (at most 0.6) at ss_cold_low
failed with exit code 1: n_least, met on the schematic: 0.279393 (at least 0.15) at ss_cold_low
row ctle_dc_gain_most, met on the schematic: 0.48744 (at most 0.6) at ss_cold_low
Not a sign-off. Schematic of rx_bias, rx_ref, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4; runs in build/signoff/crossings.sim.ctle_peak/spec
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_cold_high`

```
ctle_peak ff_cold_high: input_cm_v=0.37091, supply_ua=104.63, out_cm_v=0.36484, pair_vsd_v=0.34726, cascode_vsd_v=0.45595, dc_gain_code0=0.42378, dc_gain_code1=0.37509, dc_gain_code2=0.33756, dc_gain_code3=0.30627, zero_hz=3.9023e+05, mid_zero_khz=390.23, dc_gain_code4=0.2803, dc_gain_code5=0.25861, dc_gain_code6=0.2406, dc_gain_code7=0.22462, peaking_db=27.31, dc_gain_least=0.22462, dc_gain_most=0.42378
row ctle_peaking, met on the schematic: 27.3098 dB (at least 26) at ff_cold_high
row ctle_dc_gain_least, met on the schematic: 0.224615 (at least 0.15) at ff_cold_high
row ctle_dc_gain_most, met on the schematic: 0.423775 (at most 0.6) at ff_cold_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low --schematic`

```
ctle_peak ff_hot_low: input_cm_v=0.35602, supply_ua=171.57, out_cm_v=0.46456, pair_vsd_v=0.29954, cascode_vsd_v=0.17746, dc_gain_code0=0.41038, dc_gain_code1=0.36696, dc_gain_code2=0.33121, dc_gain_code3=0.30279, zero_hz=6.6393e+05, mid_zero_khz=663.93, dc_gain_code4=0.27739, dc_gain_code5=0.2575, dc_gain_code6=0.23995, dc_gain_code7=0.22515, peaking_db=26.867, dc_gain_least=0.22515, dc_gain_most=0.41038
row ctle_peaking, met on the schematic: 26.8667 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.225155 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.410385 (at most 0.6) at ff_hot_low
```

## slicer

`signoff sim crossings/crossings.toml slicer --corner ff_hot_low`

```
slicer ff_hot_low: d3=2.3344e-09, d4=2.3745e-09, d5=2.3344e-09, d6=2.3745e-09, d7=2.3344e-09, d8=2.3745e-09, decision_ns=2.3745, f3=1.62, l3=1.62, f4=4.3251e-05, l4=4.3243e-05, f5=1.62, l5=1.62, f6=4.3251e-05, l6=4.3243e-05, f7=1.62, l7=1.62, wrong=0, dropped=0, errors=0, supply_ua=9.8798
row slicer_decision, met on the schematic: 2.37446 ns (at most 10) at ff_hot_low
row slicer_errors, met on the schematic: 0 (at most 0) at ff_hot_low
```

`signoff sim crossings/crossings.toml slicer --corner ff_hot_high`

```
slicer ff_hot_high: d3=2.3344e-09, d4=2.3745e-09, d5=2.3344e-09, d6=2.3745e-09, d7=2.3344e-09, d8=2.3745e-09, decision_ns=2.3745, f3=1.62, l3=1.62, f4=4.3251e-05, l4=4.3243e-05, f5=1.62, l5=1.62, f6=4.3251e-05, l6=4.3243e-05, f7=1.62, l7=1.62, wrong=0, dropped=0, errors=0, supply_ua=9.8798
row slicer_decision, met on the schematic: 2.37446 ns (at most 10) at ff_hot_high
row slicer_errors, met on the schematic: 0 (at most 0) at ff_hot_high
```

`signoff sim crossings/crossings.toml slicer --corner tt_low`

```
slicer tt_low: d3=2.1268e-09, d4=2.1159e-09, d5=2.1268e-09, d6=2.1159e-09, d7=2.1268e-09, d8=2.1159e-09, decision_ns=2.1268, f3=1.8, l3=1.8, f4=1.0872e-06, l4=3.4593e-07, f5=1.8, l5=1.8, f6=1.0872e-06, l6=3.4593e-07, f7=1.8, l7=1.8, wrong=0, dropped=0, errors=0, supply_ua=10.614
row slicer_decision, met on the schematic: 2.12681 ns (at most 10) at tt_low
row slicer_errors, met on the schematic: 0 (at most 0) at tt_low
```

`signoff sim crossings/crossings.toml slicer --corner tt_high`

```
slicer tt_high: d3=2.1268e-09, d4=2.1159e-09, d5=2.1268e-09, d6=2.1159e-09, d7=2.1268e-09, d8=2.1159e-09, decision_ns=2.1268, f3=1.8, l3=1.8, f4=1.0872e-06, l4=3.4593e-07, f5=1.8, l5=1.8, f6=1.0872e-06, l6=3.4593e-07, f7=1.8, l7=1.8, wrong=0, dropped=0, errors=0, supply_ua=10.614
row slicer_decision, met on the schematic: 2.12681 ns (at most 10) at tt_high
row slicer_errors, met on the schematic: 0 (at most 0) at tt_high
```

`signoff sim crossings/crossings.toml slicer --corner ss_cold_low`

```
slicer ss_cold_low: d3=4.6916e-09, d4=4.5045e-09, d5=4.6916e-09, d6=4.5045e-09, d7=4.6916e-09, d8=4.5045e-09, decision_ns=4.6916, f3=1.62, l3=1.62, f4=-2.6817e-07, l4=1.815e-09, f5=1.62, l5=1.62, f6=-2.6817e-07, l6=1.815e-09, f7=1.62, l7=1.62, wrong=0, dropped=0, errors=0, supply_ua=5.7551
row slicer_decision, met on the schematic: 4.69163 ns (at most 10) at ss_cold_low
row slicer_errors, met on the schematic: 0 (at most 0) at ss_cold_low
```

`signoff sim crossings/crossings.toml slicer --corner ff_cold_high`

```
slicer ff_cold_high: d3=1.3503e-09, d4=1.3497e-09, d5=1.3503e-09, d6=1.3497e-09, d7=1.3503e-09, d8=1.3497e-09, decision_ns=1.3503, f3=1.98, l3=1.98, f4=3.2074e-07, l4=2.8446e-07, f5=1.98, l5=1.98, f6=3.2074e-07, l6=2.8446e-07, f7=1.98, l7=1.98, wrong=0, dropped=0, errors=0, supply_ua=14.931
row slicer_decision, met on the schematic: 1.35034 ns (at most 10) at ff_cold_high
row slicer_errors, met on the schematic: 0 (at most 0) at ff_cold_high
```

## trim

`signoff sim crossings/crossings.toml trim --corner ff_hot_low`

```
trim ff_hot_low: code=5, bw_mhz=18.965, flat_db=0.382
row eq_bandwidth, met on the schematic: 18.9647 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.382 dB (at most 2) at ff_hot_low
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_high`

```
trim ff_hot_high: code=0, bw_mhz=12.223, flat_db=0.4403
row eq_bandwidth, met on the schematic: 12.2227 MHz (at least 10) at ff_hot_high
row eq_flatness, met on the schematic: 0.4403 dB (at most 2) at ff_hot_high
```

`signoff sim crossings/crossings.toml trim --corner tt_low`

```
trim tt_low: code=6, bw_mhz=23.79, flat_db=0.1113
row eq_bandwidth, met on the schematic: 23.7903 MHz (at least 10) at tt_low
row eq_flatness, met on the schematic: 0.1113 dB (at most 2) at tt_low
```

`signoff sim crossings/crossings.toml trim --corner tt_high`

```
trim tt_high: code=1, bw_mhz=15.943, flat_db=0.5449
row eq_bandwidth, met on the schematic: 15.9428 MHz (at least 10) at tt_high
row eq_flatness, met on the schematic: 0.5449 dB (at most 2) at tt_high
```

`signoff sim crossings/crossings.toml trim --corner ss_cold_low`

```
trim ss_cold_low: code=7, bw_mhz=20.163, flat_db=0.9136
row eq_bandwidth, met on the schematic: 20.1634 MHz (at least 10) at ss_cold_low
row eq_flatness, met on the schematic: 0.9136 dB (at most 2) at ss_cold_low
```

`signoff sim crossings/crossings.toml trim --corner ff_cold_high`

```
trim ff_cold_high: code=1, bw_mhz=15.562, flat_db=0.447
row eq_bandwidth, met on the schematic: 15.5622 MHz (at least 10) at ff_cold_high
row eq_flatness, met on the schematic: 0.447 dB (at most 2) at ff_cold_high
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_low --schematic`

```
trim ff_hot_low: code=6, bw_mhz=21.285, flat_db=0.3076
row eq_bandwidth, met on the schematic: 21.2852 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.3076 dB (at most 2) at ff_hot_low
```

## test_mode

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_low`

```
test_mode ff_hot_low: ngspice: Error: time reversal (4.75429e-07->4.754211833e-07) in Icarus Shim VPI!, Error: time reversal (4.75429e-07->4.754237656e-07) in Icarus Shim VPI! and 148 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_low/run.log
row test_errors, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: time reversal (4.75429e-07->4.754211833e-07) in Icarus Shim VPI!, Error: time reversal (4.75429e-07->4.754237656e-07) in Icarus Shim VPI! and 148 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_low/run.log
row test_bits, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: time reversal (4.75429e-07->4.754211833e-07) in Icarus Shim VPI!, Error: time reversal (4.75429e-07->4.754237656e-07) in Icarus Shim VPI! and 148 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_low/run.log
row injector_amplitude, not measured: 1 of 1 runs gave no value: at ff_hot_low, ngspice: Error: time reversal (4.75429e-07->4.754211833e-07) in Icarus Shim VPI!, Error: time reversal (4.75429e-07->4.754237656e-07) in Icarus Shim VPI! and 148 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_low/run.log
failed with exit code 1: 6e-07) in Icarus Shim VPI! and 148 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_low/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_1, rx_bias, rx_ref and 1 more; runs in build/signoff/crossings.sim.test_mode/spec
```

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_high`

```
test_mode ff_hot_high: ngspice: Error: time reversal (4.75431e-07->4.754227123e-07) in Icarus Shim VPI!, Error: time reversal (4.75431e-07->4.754251119e-07) in Icarus Shim VPI! and 160 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_high/run.log
row test_errors, not measured: 1 of 1 runs gave no value: at ff_hot_high, ngspice: Error: time reversal (4.75431e-07->4.754227123e-07) in Icarus Shim VPI!, Error: time reversal (4.75431e-07->4.754251119e-07) in Icarus Shim VPI! and 160 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_high/run.log
row test_bits, not measured: 1 of 1 runs gave no value: at ff_hot_high, ngspice: Error: time reversal (4.75431e-07->4.754227123e-07) in Icarus Shim VPI!, Error: time reversal (4.75431e-07->4.754251119e-07) in Icarus Shim VPI! and 160 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_high/run.log
row injector_amplitude, not measured: 1 of 1 runs gave no value: at ff_hot_high, ngspice: Error: time reversal (4.75431e-07->4.754227123e-07) in Icarus Shim VPI!, Error: time reversal (4.75431e-07->4.754251119e-07) in Icarus Shim VPI! and 160 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_high/run.log
failed with exit code 1: e-07) in Icarus Shim VPI! and 160 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ff_hot_high/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_1, rx_bias, rx_ref and 1 more; runs in build/signoff/crossings.sim.test_mode/spec
```

`signoff sim crossings/crossings.toml test_mode --corner tt_low`

```
test_mode tt_low: ngspice: Error: time reversal (7.75445e-07->7.754362586e-07) in Icarus Shim VPI!, Error: time reversal (7.75445e-07->7.754379523e-07) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_low/run.log
row test_errors, not measured: 1 of 1 runs gave no value: at tt_low, ngspice: Error: time reversal (7.75445e-07->7.754362586e-07) in Icarus Shim VPI!, Error: time reversal (7.75445e-07->7.754379523e-07) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_low/run.log
row test_bits, not measured: 1 of 1 runs gave no value: at tt_low, ngspice: Error: time reversal (7.75445e-07->7.754362586e-07) in Icarus Shim VPI!, Error: time reversal (7.75445e-07->7.754379523e-07) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_low/run.log
row injector_amplitude, not measured: 1 of 1 runs gave no value: at tt_low, ngspice: Error: time reversal (7.75445e-07->7.754362586e-07) in Icarus Shim VPI!, Error: time reversal (7.75445e-07->7.754379523e-07) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_low/run.log
failed with exit code 1: 4379523e-07) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_low/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_1, rx_bias, rx_ref and 1 more; runs in build/signoff/crossings.sim.test_mode/spec
```

`signoff sim crossings/crossings.toml test_mode --corner tt_high`

```
test_mode tt_high: ngspice: Error: time reversal (1.125442e-06->1.125433056e-06) in Icarus Shim VPI!, Error: time reversal (1.125442e-06->1.125434612e-06) in Icarus Shim VPI! and 4 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_high/run.log
row test_errors, not measured: 1 of 1 runs gave no value: at tt_high, ngspice: Error: time reversal (1.125442e-06->1.125433056e-06) in Icarus Shim VPI!, Error: time reversal (1.125442e-06->1.125434612e-06) in Icarus Shim VPI! and 4 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_high/run.log
row test_bits, not measured: 1 of 1 runs gave no value: at tt_high, ngspice: Error: time reversal (1.125442e-06->1.125433056e-06) in Icarus Shim VPI!, Error: time reversal (1.125442e-06->1.125434612e-06) in Icarus Shim VPI! and 4 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_high/run.log
row injector_amplitude, not measured: 1 of 1 runs gave no value: at tt_high, ngspice: Error: time reversal (1.125442e-06->1.125433056e-06) in Icarus Shim VPI!, Error: time reversal (1.125442e-06->1.125434612e-06) in Icarus Shim VPI! and 4 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_high/run.log
failed with exit code 1: 434612e-06) in Icarus Shim VPI! and 4 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/tt_high/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_1, rx_bias, rx_ref and 1 more; runs in build/signoff/crossings.sim.test_mode/spec
```

`signoff sim crossings/crossings.toml test_mode --corner ss_cold_low`

```
test_mode ss_cold_low: ngspice: Error: time reversal (2.525528e-06->2.525519043e-06) in Icarus Shim VPI!, Error: time reversal (2.525528e-06->2.525520722e-06) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ss_cold_low/run.log
row test_errors, not measured: 1 of 1 runs gave no value: at ss_cold_low, ngspice: Error: time reversal (2.525528e-06->2.525519043e-06) in Icarus Shim VPI!, Error: time reversal (2.525528e-06->2.525520722e-06) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ss_cold_low/run.log
row test_bits, not measured: 1 of 1 runs gave no value: at ss_cold_low, ngspice: Error: time reversal (2.525528e-06->2.525519043e-06) in Icarus Shim VPI!, Error: time reversal (2.525528e-06->2.525520722e-06) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ss_cold_low/run.log
row injector_amplitude, not measured: 1 of 1 runs gave no value: at ss_cold_low, ngspice: Error: time reversal (2.525528e-06->2.525519043e-06) in Icarus Shim VPI!, Error: time reversal (2.525528e-06->2.525520722e-06) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ss_cold_low/run.log
failed with exit code 1: 22e-06) in Icarus Shim VPI! and 1 more; see build/signoff/crossings.sim.test_mode/spec/test_mode/ss_cold_low/run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__and2_1, rx_bias, rx_ref and 1 more; runs in build/signoff/crossings.sim.test_mode/spec
```

`signoff sim crossings/crossings.toml test_mode --corner ff_cold_high`

```
test_mode ff_cold_high: ref_start_mv=5.7639e-11, start_ok=1, done_level=1.98, pass_level=1.98, count=0, finished=1, errors=0, bits=127, inj_mean=1.0009e-05, inj_ua=19.862
row test_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row test_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row injector_amplitude, met on the schematic: 19.8624 uA (at least 17, at most 23) at ff_cold_high
```

## link

`signoff sim crossings/crossings.toml link --corner ff_hot_low`

```
link ff_hot_low: code=5, eye_mv=90.478, errors=0, bits=127, power_mw=0.8651, latency_bits=1, idle_eye_mv=90.426
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 90.478 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.8651 mW (at most 2.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml link --corner ff_hot_high`

```
link ff_hot_high: code=0, eye_mv=155.48, errors=0, bits=127, power_mw=0.6695, latency_bits=1, idle_eye_mv=157.86
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_high
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row eye_height, met on the schematic: 155.478 mV (at least 50) at ff_hot_high
row power, met on the schematic: 0.6695 mW (at most 2.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml link --corner ff_hot_low --schematic`

```
link ff_hot_low: code=6, eye_mv=84.09, errors=0, bits=127, power_mw=0.8626, latency_bits=1, idle_eye_mv=84.155
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 84.09 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.8626 mW (at most 2.5) at ff_hot_low
```

## offset

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 20 --at temp=27`

```
offset tt_low temp=27.0 mismatch: code=6, bw_mhz=22.974..24.546(sigma 0.433), rt_kohm=17.824..18.101(sigma 0.0754), offset_ua=-1.1426..2.7317(sigma 1.11)
offset tt_low temp=27.0: code=6, bw_mhz=23.79, rt_kohm=17.978, offset_ua=0.2303
row offset_sigma, met on the schematic: 1.109541 uA (at most 1.5) at tt_low temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.2303 uA (at least -0.5, at most 0.5) at tt_low temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 20 --at temp=27`

```
offset tt_high temp=27.0 mismatch: code=1, bw_mhz=15.364..16.5(sigma 0.313), rt_kohm=23.738..24.09(sigma 0.0971), offset_ua=-0.8322..1.7095(sigma 0.676)
offset tt_high temp=27.0: code=1, bw_mhz=15.943, rt_kohm=23.931, offset_ua=0.1029
row offset_sigma, met on the schematic: 0.6759446 uA (at most 1.5) at tt_high temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.1029 uA (at least -0.5, at most 0.5) at tt_high temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_low --samples 0`

```
offset ff_hot_low: code=5, bw_mhz=18.965, rt_kohm=18.675, offset_ua=0.6831
row offset_systematic, missed on the schematic: 0.6831 uA (at least -0.5, at most 0.5) at ff_hot_low
failed with exit code 1: w_mhz=18.965, rt_kohm=18.675, offset_ua=0.6831
row offset_systematic, missed on the schematic: 0.6831 uA (at least -0.5, at most 0.5) at ff_hot_low
Not a sign-off. Schematic of rx_bias, rx_ref, rx_inj, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4; runs in build/signoff/crossings.sim.offset/spec
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_high --samples 0`

```
offset ff_hot_high: code=0, bw_mhz=12.223, rt_kohm=24.713, offset_ua=0.2251
row offset_systematic, met on the schematic: 0.2251 uA (at least -0.5, at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 0`

```
offset tt_low: code=6, bw_mhz=23.79, rt_kohm=17.978, offset_ua=0.2303
row offset_systematic, met on the schematic: 0.2303 uA (at least -0.5, at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 0`

```
offset tt_high: code=1, bw_mhz=15.943, rt_kohm=23.931, offset_ua=0.1029
row offset_systematic, met on the schematic: 0.1029 uA (at least -0.5, at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml offset --corner ss_cold_low --samples 0`

```
offset ss_cold_low: code=7, bw_mhz=20.163, rt_kohm=17.443, offset_ua=0.2192
row offset_systematic, met on the schematic: 0.2192 uA (at least -0.5, at most 0.5) at ss_cold_low
```

`signoff sim crossings/crossings.toml offset --corner ff_cold_high --samples 0`

```
offset ff_cold_high: code=1, bw_mhz=15.562, rt_kohm=23.873, offset_ua=0.3647
row offset_systematic, met on the schematic: 0.3647 uA (at least -0.5, at most 0.5) at ff_cold_high
```
