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
tia_loop ff_hot_low: crossover_hz=7.464e+07, loop_phase_deg=79.096, pm_deg=79.097, dark_out_v=0.50918, ctle_mean_ua=171.73, ctle_dark_pct=-0.2363
row tia_phase_margin, met on the schematic: 79.0965 deg (at least 50) at ff_hot_low
row tia_dark_headroom, met on the schematic: 0.509182 V (at most 0.65) at ff_hot_low
row ctle_dark_current, met on the schematic: -0.236305 % (at least -4, at most 4) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_high`

```
tia_loop ff_hot_high: crossover_hz=5.421e+07, loop_phase_deg=97.62, pm_deg=97.62, dark_out_v=0.49477, ctle_mean_ua=126.9, ctle_dark_pct=-0.27575
row tia_phase_margin, met on the schematic: 97.6195 deg (at least 50) at ff_hot_high
row tia_dark_headroom, met on the schematic: 0.494771 V (at most 0.65) at ff_hot_high
row ctle_dark_current, met on the schematic: -0.275754 % (at least -4, at most 4) at ff_hot_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_low`

```
tia_loop tt_low: crossover_hz=8.6701e+07, loop_phase_deg=67.661, pm_deg=67.661, dark_out_v=0.56221, ctle_mean_ua=158.8, ctle_dark_pct=-0.24937
row tia_phase_margin, met on the schematic: 67.6611 deg (at least 50) at tt_low
row tia_dark_headroom, met on the schematic: 0.56221 V (at most 0.65) at tt_low
row ctle_dark_current, met on the schematic: -0.249366 % (at least -4, at most 4) at tt_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_high`

```
tia_loop tt_high: crossover_hz=7.224e+07, loop_phase_deg=80.359, pm_deg=80.359, dark_out_v=0.54952, ctle_mean_ua=117.72, ctle_dark_pct=-0.29317
row tia_phase_margin, met on the schematic: 80.3591 deg (at least 50) at tt_high
row tia_dark_headroom, met on the schematic: 0.549518 V (at most 0.65) at tt_high
row ctle_dark_current, met on the schematic: -0.293171 % (at least -4, at most 4) at tt_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`

```
tia_loop ss_cold_low: crossover_hz=8.1863e+07, loop_phase_deg=54.169, pm_deg=54.169, dark_out_v=0.61191, ctle_mean_ua=130.59, ctle_dark_pct=-5.0718
row tia_phase_margin, met on the schematic: 54.169 deg (at least 50) at ss_cold_low
row tia_dark_headroom, met on the schematic: 0.611912 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -5.07184 % (at least -4, at most 4) at ss_cold_low
failed with exit code 1: atic: 0.611912 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -5.07184 % (at least -4, at most 4) at ss_cold_low
Not a sign-off. Schematic of rx_bias, sky130_fd_sc_hd__buf_2, rx_inj, rx_ref, sky130_fd_sc_hd__clkbuf_4; runs in build/signoff/crossings.sim.tia_loop/spec
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_high`

```
tia_loop ff_cold_high: crossover_hz=8.3283e+07, loop_phase_deg=83.061, pm_deg=83.061, dark_out_v=0.5846, ctle_mean_ua=104.66, ctle_dark_pct=-0.25001
row tia_phase_margin, met on the schematic: 83.0613 deg (at least 50) at ff_cold_high
row tia_dark_headroom, met on the schematic: 0.584602 V (at most 0.65) at ff_cold_high
row ctle_dark_current, met on the schematic: -0.250013 % (at least -4, at most 4) at ff_cold_high
```

## bias_start

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_low`

```
bias_start ff_hot_low: ctle_live_ua=171.35, tia_live_ua=288.33, fast_ramp_us=2.1376, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.1376 us (at most 5) at ff_hot_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_high`

```
bias_start ff_hot_high: ctle_live_ua=126.54, tia_live_ua=227.22, fast_ramp_us=2.8117, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.81173 us (at most 5) at ff_hot_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_high
```

`signoff sim crossings/crossings.toml bias_start --corner tt_low`

```
bias_start tt_low: ctle_live_ua=158.55, tia_live_ua=268.78, fast_ramp_us=2.0729, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.07287 us (at most 5) at tt_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_low
```

`signoff sim crossings/crossings.toml bias_start --corner tt_high`

```
bias_start tt_high: ctle_live_ua=117.46, tia_live_ua=212.34, fast_ramp_us=2.7313, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.73132 us (at most 5) at tt_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_high
```

`signoff sim crossings/crossings.toml bias_start --corner ss_cold_low`

```
bias_start ss_cold_low: ctle_live_ua=130.03, tia_live_ua=185.81, fast_ramp_us=2.2775, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.27753 us (at most 5) at ss_cold_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ss_cold_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_cold_high`

```
bias_start ff_cold_high: ctle_live_ua=104.5, tia_live_ua=238.98, fast_ramp_us=2.6506, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.65062 us (at most 5) at ff_cold_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_cold_high
```

## ctle_peak

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low`

```
ctle_peak ff_hot_low: input_cm_v=0.31898, supply_ua=171.73, out_cm_v=0.47096, pair_vsd_v=0.26492, cascode_vsd_v=0.17138, dc_gain_code0=0.40578, dc_gain_code1=0.36475, dc_gain_code2=0.32992, dc_gain_code3=0.30268, zero_hz=6.1667e+05, mid_zero_khz=616.67, dc_gain_code4=0.27588, dc_gain_code5=0.25688, dc_gain_code6=0.23964, dc_gain_code7=0.22538, peaking_db=26.306, dc_gain_least=0.22538, dc_gain_most=0.40578
row ctle_peaking, met on the schematic: 26.3059 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.225383 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.405778 (at most 0.6) at ff_hot_low
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_high`

```
ctle_peak ff_hot_high: input_cm_v=0.24162, supply_ua=126.9, out_cm_v=0.4638, pair_vsd_v=0.19278, cascode_vsd_v=0.15744, dc_gain_code0=0.39325, dc_gain_code1=0.35662, dc_gain_code2=0.32333, dc_gain_code3=0.29846, zero_hz=3.6707e+05, mid_zero_khz=367.07, dc_gain_code4=0.27096, dc_gain_code5=0.25351, dc_gain_code6=0.23667, dc_gain_code7=0.22342, peaking_db=26.768, dc_gain_least=0.22342, dc_gain_most=0.39325
row ctle_peaking, met on the schematic: 26.7685 dB (at least 26) at ff_hot_high
row ctle_dc_gain_least, met on the schematic: 0.223418 (at least 0.15) at ff_hot_high
row ctle_dc_gain_most, met on the schematic: 0.393249 (at most 0.6) at ff_hot_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_low`

```
ctle_peak tt_low: input_cm_v=0.37958, supply_ua=158.8, out_cm_v=0.41889, pair_vsd_v=0.34324, cascode_vsd_v=0.37745, dc_gain_code0=0.43143, dc_gain_code1=0.38483, dc_gain_code2=0.34724, dc_gain_code3=0.31683, zero_hz=6.4601e+05, mid_zero_khz=646.01, dc_gain_code4=0.28946, dc_gain_code5=0.26833, dc_gain_code6=0.25004, dc_gain_code7=0.23434, peaking_db=27.005, dc_gain_least=0.23434, dc_gain_most=0.43143
row ctle_peaking, met on the schematic: 27.0053 dB (at least 26) at tt_low
row ctle_dc_gain_least, met on the schematic: 0.234338 (at least 0.15) at tt_low
row ctle_dc_gain_most, met on the schematic: 0.431434 (at most 0.6) at tt_low
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_high`

```
ctle_peak tt_high: input_cm_v=0.30595, supply_ua=117.72, out_cm_v=0.41424, pair_vsd_v=0.27294, cascode_vsd_v=0.36396, dc_gain_code0=0.42526, dc_gain_code1=0.38089, dc_gain_code2=0.34391, dc_gain_code3=0.31466, zero_hz=3.8665e+05, mid_zero_khz=386.65, dc_gain_code4=0.2868, dc_gain_code5=0.26643, dc_gain_code6=0.24826, dc_gain_code7=0.23304, peaking_db=27.521, dc_gain_least=0.23304, dc_gain_most=0.42526
row ctle_peaking, met on the schematic: 27.5215 dB (at least 26) at tt_high
row ctle_dc_gain_least, met on the schematic: 0.233042 (at least 0.15) at tt_high
row ctle_dc_gain_most, met on the schematic: 0.425258 (at most 0.6) at tt_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner ss_cold_low`

```
ctle_peak ss_cold_low: input_cm_v=0.4349, supply_ua=130.59, out_cm_v=0.33456, pair_vsd_v=0.40919, cascode_vsd_v=0.58869, dc_gain_code0=0.47397, dc_gain_code1=0.42338, dc_gain_code2=0.38437, dc_gain_code3=0.35182, zero_hz=7.2046e+05, mid_zero_khz=720.47, dc_gain_code4=0.32476, dc_gain_code5=0.30219, dc_gain_code6=0.28345, dc_gain_code7=0.26682, peaking_db=26.165, dc_gain_least=0.26682, dc_gain_most=0.47397
row ctle_peaking, met on the schematic: 26.1649 dB (at least 26) at ss_cold_low
row ctle_dc_gain_least, met on the schematic: 0.266815 (at least 0.15) at ss_cold_low
row ctle_dc_gain_most, met on the schematic: 0.473974 (at most 0.6) at ss_cold_low
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_cold_high`

```
ctle_peak ff_cold_high: input_cm_v=0.34196, supply_ua=104.66, out_cm_v=0.36511, pair_vsd_v=0.32053, cascode_vsd_v=0.45572, dc_gain_code0=0.42079, dc_gain_code1=0.37326, dc_gain_code2=0.33607, dc_gain_code3=0.30536, zero_hz=3.8946e+05, mid_zero_khz=389.46, dc_gain_code4=0.27918, dc_gain_code5=0.25788, dc_gain_code6=0.23995, dc_gain_code7=0.22421, peaking_db=27.334, dc_gain_least=0.22421, dc_gain_most=0.42079
row ctle_peaking, met on the schematic: 27.3344 dB (at least 26) at ff_cold_high
row ctle_dc_gain_least, met on the schematic: 0.224212 (at least 0.15) at ff_cold_high
row ctle_dc_gain_most, met on the schematic: 0.420795 (at most 0.6) at ff_cold_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low --schematic`

```
ctle_peak ff_hot_low: input_cm_v=0.31955, supply_ua=171.64, out_cm_v=0.46507, pair_vsd_v=0.26599, cascode_vsd_v=0.17703, dc_gain_code0=0.40448, dc_gain_code1=0.36307, dc_gain_code2=0.32801, dc_gain_code3=0.30065, zero_hz=6.6081e+05, mid_zero_khz=660.81, dc_gain_code4=0.27493, dc_gain_code5=0.25575, dc_gain_code6=0.23837, dc_gain_code7=0.22403, peaking_db=26.908, dc_gain_least=0.22403, dc_gain_most=0.40448
row ctle_peaking, met on the schematic: 26.9083 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.224032 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.404479 (at most 0.6) at ff_hot_low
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
trim ff_hot_low: code=5, bw_mhz=18.961, flat_db=0.3311
row eq_bandwidth, met on the schematic: 18.9613 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.3311 dB (at most 2) at ff_hot_low
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_high`

```
trim ff_hot_high: code=0, bw_mhz=12.238, flat_db=0.3132
row eq_bandwidth, met on the schematic: 12.2379 MHz (at least 10) at ff_hot_high
row eq_flatness, met on the schematic: 0.3132 dB (at most 2) at ff_hot_high
```

`signoff sim crossings/crossings.toml trim --corner tt_low`

```
trim tt_low: code=6, bw_mhz=24.024, flat_db=0.1397
row eq_bandwidth, met on the schematic: 24.024 MHz (at least 10) at tt_low
row eq_flatness, met on the schematic: 0.1397 dB (at most 2) at tt_low
```

`signoff sim crossings/crossings.toml trim --corner tt_high`

```
trim tt_high: code=1, bw_mhz=16.105, flat_db=0.6118
row eq_bandwidth, met on the schematic: 16.1054 MHz (at least 10) at tt_high
row eq_flatness, met on the schematic: 0.6118 dB (at most 2) at tt_high
```

`signoff sim crossings/crossings.toml trim --corner ss_cold_low`

```
trim ss_cold_low: code=7, bw_mhz=22.449, flat_db=0.5534
row eq_bandwidth, met on the schematic: 22.4491 MHz (at least 10) at ss_cold_low
row eq_flatness, met on the schematic: 0.5534 dB (at most 2) at ss_cold_low
```

`signoff sim crossings/crossings.toml trim --corner ff_cold_high`

```
trim ff_cold_high: code=1, bw_mhz=15.754, flat_db=0.4832
row eq_bandwidth, met on the schematic: 15.7541 MHz (at least 10) at ff_cold_high
row eq_flatness, met on the schematic: 0.4832 dB (at most 2) at ff_cold_high
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_low --schematic`

```
trim ff_hot_low: code=6, bw_mhz=21.162, flat_db=0.2789
row eq_bandwidth, met on the schematic: 21.1617 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.2789 dB (at most 2) at ff_hot_low
```

## test_mode

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_low`

```
test_mode ff_hot_low: ref_start_mv=-3.3822e-11, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9577e-06, inj_ua=19.76
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row injector_amplitude, met on the schematic: 19.7597 uA (at least 17, at most 23) at ff_hot_low
```

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_high`

```
test_mode ff_hot_high: ref_start_mv=1.7602e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9513e-06, inj_ua=19.747
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row injector_amplitude, met on the schematic: 19.7472 uA (at least 17, at most 23) at ff_hot_high
```

`signoff sim crossings/crossings.toml test_mode --corner tt_low`

```
test_mode tt_low: ref_start_mv=-8.032e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_low
row test_bits, met on the schematic: 127 (at least 127) at tt_low
row injector_amplitude, met on the schematic: 19.8631 uA (at least 17, at most 23) at tt_low
```

`signoff sim crossings/crossings.toml test_mode --corner tt_high`

```
test_mode tt_high: ref_start_mv=-6.1686e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_high
row test_bits, met on the schematic: 127 (at least 127) at tt_high
row injector_amplitude, met on the schematic: 19.8626 uA (at least 17, at most 23) at tt_high
```

`signoff sim crossings/crossings.toml test_mode --corner ss_cold_low`

```
test_mode ss_cold_low: ref_start_mv=-1.1926e-09, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9505e-06, inj_ua=19.746
row test_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row test_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row injector_amplitude, met on the schematic: 19.7456 uA (at least 17, at most 23) at ss_cold_low
```

`signoff sim crossings/crossings.toml test_mode --corner ff_cold_high`

```
test_mode ff_cold_high: ref_start_mv=-3.9978e-10, start_ok=1, done_level=1.98, pass_level=1.98, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row test_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row injector_amplitude, met on the schematic: 19.8633 uA (at least 17, at most 23) at ff_cold_high
```

## model

`signoff sim crossings/crossings.toml model --corner ff_hot_low`

```
model ff_hot_low: code=5, bw_mhz=19.371, chain_bw_mhz=18.961, bw_err_pct=2.1598, bw_error_signed_pct=2.1598, tia_rt_kohm=18.867, tia_f0_mhz=95.713, tia_q=0.6722, ref_pole_khz=12.83, ref_coupling_pct=0.313, ctle_gain=0.2569, zero_khz=510.2, zero_err_pct=2.0396, pair_mhz=39.972, pair_q=0.4321, third_pole_mhz=242.97, peaking_db=33.073, noise_na=88.692, slicer_noise_mv=0.3978, input_noise_na=749, offset_ctle_ua_per_mv=0.053, offset_slicer_ua_per_mv=0.20633, sens_uapp=7.1199
row model_agreement, met on the schematic: 2.1598 % (at most 10) at ff_hot_low
row model_sensitivity, missed on the schematic: 7.1199 uA (at most 3) at ff_hot_low
row model_zero, met on the schematic: 2.0396 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml model --corner ff_hot_high`

```
model ff_hot_high: code=0, bw_mhz=12.428, chain_bw_mhz=12.238, bw_err_pct=1.5516, bw_error_signed_pct=1.5516, tia_rt_kohm=24.806, tia_f0_mhz=74.395, tia_q=0.4196, ref_pole_khz=7.4834, ref_coupling_pct=0.2872, ctle_gain=0.3933, zero_khz=478.75, zero_err_pct=4.2494, pair_mhz=26.486, pair_q=0.4044, third_pole_mhz=181.12, peaking_db=28.997, noise_na=55.696, slicer_noise_mv=0.3978, input_noise_na=279.54, offset_ctle_ua_per_mv=0.04031, offset_slicer_ua_per_mv=0.10251, sens_uapp=2.6573
row model_agreement, met on the schematic: 1.5516 % (at most 10) at ff_hot_high
row model_sensitivity, met on the schematic: 2.6573 uA (at most 3) at ff_hot_high
row model_zero, met on the schematic: 4.2494 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml model --corner tt_low`

```
model tt_low: code=6, bw_mhz=24.628, chain_bw_mhz=24.024, bw_err_pct=2.5148, bw_error_signed_pct=2.5148, tia_rt_kohm=18.215, tia_f0_mhz=93.91, tia_q=0.8236, ref_pole_khz=12.842, ref_coupling_pct=0.2992, ctle_gain=0.25, zero_khz=495.94, zero_err_pct=0.8111, pair_mhz=45.08, pair_q=0.4443, third_pole_mhz=225.62, peaking_db=34.867, noise_na=84.665, slicer_noise_mv=0.3642, input_noise_na=924.43, offset_ctle_ua_per_mv=0.0549, offset_slicer_ua_per_mv=0.21956, sens_uapp=8.7877
row model_agreement, met on the schematic: 2.5148 % (at most 10) at tt_low
row model_sensitivity, missed on the schematic: 8.7877 uA (at most 3) at tt_low
row model_zero, met on the schematic: 0.8111 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml model --corner tt_high`

```
model tt_high: code=1, bw_mhz=16.335, chain_bw_mhz=16.105, bw_err_pct=1.4261, bw_error_signed_pct=1.4261, tia_rt_kohm=24.243, tia_f0_mhz=84.087, tia_q=0.6333, ref_pole_khz=7.4901, ref_coupling_pct=0.2811, ctle_gain=0.3809, zero_khz=461.32, zero_err_pct=7.7369, pair_mhz=30.164, pair_q=0.4196, third_pole_mhz=170.1, peaking_db=31.017, noise_na=53.564, slicer_noise_mv=0.3642, input_noise_na=364.97, offset_ctle_ua_per_mv=0.04125, offset_slicer_ua_per_mv=0.10829, sens_uapp=3.4694
row model_agreement, met on the schematic: 1.4261 % (at most 10) at tt_high
row model_sensitivity, missed on the schematic: 3.4694 uA (at most 3) at tt_high
row model_zero, met on the schematic: 7.7369 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml model --corner ss_cold_low`

```
model ss_cold_low: code=7, bw_mhz=23.218, chain_bw_mhz=22.449, bw_err_pct=3.4244, bw_error_signed_pct=3.4244, tia_rt_kohm=17.681, tia_f0_mhz=82.537, tia_q=1.0608, ref_pole_khz=12.847, ref_coupling_pct=0.3004, ctle_gain=0.2668, zero_khz=529.23, zero_err_pct=5.8459, pair_mhz=45.818, pair_q=0.4396, third_pole_mhz=200.63, peaking_db=34.247, noise_na=76.214, slicer_noise_mv=0.3344, input_noise_na=990.98, offset_ctle_ua_per_mv=0.05656, offset_slicer_ua_per_mv=0.21197, sens_uapp=9.4203
row model_agreement, met on the schematic: 3.4244 % (at most 10) at ss_cold_low
row model_sensitivity, missed on the schematic: 9.4203 uA (at most 3) at ss_cold_low
row model_zero, met on the schematic: 5.8459 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml model --corner ff_cold_high`

```
model ff_cold_high: code=1, bw_mhz=15.958, chain_bw_mhz=15.754, bw_err_pct=1.2916, bw_error_signed_pct=1.2916, tia_rt_kohm=24.223, tia_f0_mhz=98.508, tia_q=0.6096, ref_pole_khz=7.4872, ref_coupling_pct=0.286, ctle_gain=0.3733, zero_khz=469.48, zero_err_pct=6.1049, pair_mhz=29.974, pair_q=0.4229, third_pole_mhz=203.05, peaking_db=30.933, noise_na=50.37, slicer_noise_mv=0.3344, input_noise_na=332.07, offset_ctle_ua_per_mv=0.04128, offset_slicer_ua_per_mv=0.1106, sens_uapp=3.1566
row model_agreement, met on the schematic: 1.2916 % (at most 10) at ff_cold_high
row model_sensitivity, missed on the schematic: 3.1566 uA (at most 3) at ff_cold_high
row model_zero, met on the schematic: 6.1049 % (at most 10) at ff_cold_high
```

## link

`signoff sim crossings/crossings.toml link --corner ff_hot_low`

```
link ff_hot_low: code=5, eye_mv=89.847, errors=0, bits=127, power_mw=0.8666, latency_bits=1, idle_eye_mv=89.815
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 89.847 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.8666 mW (at most 2.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml link --corner ff_hot_high`

```
link ff_hot_high: code=0, eye_mv=108.59, errors=0, bits=127, power_mw=0.6707, latency_bits=1, idle_eye_mv=109.94
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_high
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row eye_height, met on the schematic: 108.586 mV (at least 50) at ff_hot_high
row power, met on the schematic: 0.6707 mW (at most 2.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml link --corner ff_hot_low --schematic`

```
link ff_hot_low: code=6, eye_mv=83.532, errors=0, bits=127, power_mw=0.864, latency_bits=1, idle_eye_mv=83.598
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 83.532 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.864 mW (at most 2.5) at ff_hot_low
```

## offset

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 20 --at temp=27`

```
offset tt_low temp=27.0 mismatch: code=6, bw_mhz=23.248..24.78(sigma 0.426), rt_kohm=18.034..18.287(sigma 0.0837), offset_ua=-1.1449..2.6395(sigma 1.1)
offset tt_low temp=27.0: code=6, bw_mhz=24.024, rt_kohm=18.192, offset_ua=0.1647
row offset_sigma, met on the schematic: 1.104354 uA (at most 1.5) at tt_low temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.1647 uA (at least -0.5, at most 0.5) at tt_low temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 20 --at temp=27`

```
offset tt_high temp=27.0 mismatch: code=1, bw_mhz=15.57..16.678(sigma 0.299), rt_kohm=23.995..24.297(sigma 0.105), offset_ua=-0.548..1.5361(sigma 0.622)
offset tt_high temp=27.0: code=1, bw_mhz=16.105, rt_kohm=24.187, offset_ua=0.102
row offset_sigma, met on the schematic: 0.6220818 uA (at most 1.5) at tt_high temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.102 uA (at least -0.5, at most 0.5) at tt_high temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_low --samples 0`

```
offset ff_hot_low: code=5, bw_mhz=18.961, rt_kohm=18.839, offset_ua=0.6811
row offset_systematic, missed on the schematic: 0.6811 uA (at least -0.5, at most 0.5) at ff_hot_low
failed with exit code 1: w_mhz=18.961, rt_kohm=18.839, offset_ua=0.6811
row offset_systematic, missed on the schematic: 0.6811 uA (at least -0.5, at most 0.5) at ff_hot_low
Not a sign-off. Schematic of rx_bias, rx_ref, rx_inj, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4; runs in build/signoff/crossings.sim.offset/spec
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_high --samples 0`

```
offset ff_hot_high: code=0, bw_mhz=12.238, rt_kohm=24.753, offset_ua=0.224
row offset_systematic, met on the schematic: 0.224 uA (at least -0.5, at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 0`

```
offset tt_low: code=6, bw_mhz=24.024, rt_kohm=18.192, offset_ua=0.1647
row offset_systematic, met on the schematic: 0.1647 uA (at least -0.5, at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 0`

```
offset tt_high: code=1, bw_mhz=16.105, rt_kohm=24.187, offset_ua=0.102
row offset_systematic, met on the schematic: 0.102 uA (at least -0.5, at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml offset --corner ss_cold_low --samples 0`

```
offset ss_cold_low: code=7, bw_mhz=22.449, rt_kohm=17.671, offset_ua=0.1464
row offset_systematic, met on the schematic: 0.1464 uA (at least -0.5, at most 0.5) at ss_cold_low
```

`signoff sim crossings/crossings.toml offset --corner ff_cold_high --samples 0`

```
offset ff_cold_high: code=1, bw_mhz=15.754, rt_kohm=24.158, offset_ua=0.2992
row offset_systematic, met on the schematic: 0.2992 uA (at least -0.5, at most 0.5) at ff_cold_high
```
