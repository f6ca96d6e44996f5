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
tia_loop ff_hot_low: dcr_nominal_ua=0.046766, crossover_hz=7.0715e+07, loop_phase_deg=74.805, pm_deg=74.805, dark_out_v=0.50926, ctle_mean_ua=247.99, ctle_dark_pct=-0.25187
row tia_phase_margin, met on the schematic: 74.8052 deg (at least 50) at ff_hot_low
row tia_dark_headroom, met on the schematic: 0.509264 V (at most 0.65) at ff_hot_low
row ctle_dark_current, met on the schematic: -0.25187 % (at least -4, at most 4) at ff_hot_low
row dcr_nominal_current, met on the schematic: 0.0467661 uA (at most 0.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_high`

```
tia_loop ff_hot_high: dcr_nominal_ua=0.058504, crossover_hz=5.2317e+07, loop_phase_deg=93.533, pm_deg=93.533, dark_out_v=0.49486, ctle_mean_ua=183.26, ctle_dark_pct=-0.29165
row tia_phase_margin, met on the schematic: 93.5331 deg (at least 50) at ff_hot_high
row tia_dark_headroom, met on the schematic: 0.494857 V (at most 0.65) at ff_hot_high
row ctle_dark_current, met on the schematic: -0.291646 % (at least -4, at most 4) at ff_hot_high
row dcr_nominal_current, met on the schematic: 0.0585039 uA (at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_low`

```
tia_loop tt_low: dcr_nominal_ua=0.040301, crossover_hz=8.1393e+07, loop_phase_deg=63.796, pm_deg=63.796, dark_out_v=0.56227, ctle_mean_ua=229.3, ctle_dark_pct=-0.26518
row tia_phase_margin, met on the schematic: 63.7962 deg (at least 50) at tt_low
row tia_dark_headroom, met on the schematic: 0.562268 V (at most 0.65) at tt_low
row ctle_dark_current, met on the schematic: -0.26518 % (at least -4, at most 4) at tt_low
row dcr_nominal_current, met on the schematic: 0.0403014 uA (at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_high`

```
tia_loop tt_high: dcr_nominal_ua=0.049115, crossover_hz=6.7669e+07, loop_phase_deg=76.563, pm_deg=76.563, dark_out_v=0.54958, ctle_mean_ua=170, ctle_dark_pct=-0.30967
row tia_phase_margin, met on the schematic: 76.5628 deg (at least 50) at tt_high
row tia_dark_headroom, met on the schematic: 0.54958 V (at most 0.65) at tt_high
row ctle_dark_current, met on the schematic: -0.309675 % (at least -4, at most 4) at tt_high
row dcr_nominal_current, met on the schematic: 0.0491153 uA (at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`

```
tia_loop ss_cold_low: dcr_nominal_ua=0.033191, crossover_hz=7.6507e+07, loop_phase_deg=50.643, pm_deg=50.643, dark_out_v=0.61236, ctle_mean_ua=188.46, ctle_dark_pct=-6.7246
row tia_phase_margin, met on the schematic: 50.6428 deg (at least 50) at ss_cold_low
row tia_dark_headroom, met on the schematic: 0.612358 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -6.72462 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low
failed with exit code 1: he schematic: -6.72462 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low
Not a sign-off. Schematic of rx_bias, sky130_fd_sc_hd__buf_2, rx_inj, rx_ref, rx_dcr and 2 more; runs in build/signoff/crossings.sim.tia_loop/spec
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_high`

```
tia_loop ff_cold_high: dcr_nominal_ua=0.048181, crossover_hz=7.7083e+07, loop_phase_deg=78.972, pm_deg=78.972, dark_out_v=0.58467, ctle_mean_ua=151.14, ctle_dark_pct=-0.26193
row tia_phase_margin, met on the schematic: 78.9722 deg (at least 50) at ff_cold_high
row tia_dark_headroom, met on the schematic: 0.584668 V (at most 0.65) at ff_cold_high
row ctle_dark_current, met on the schematic: -0.261932 % (at least -4, at most 4) at ff_cold_high
row dcr_nominal_current, met on the schematic: 0.0481806 uA (at most 0.5) at ff_cold_high
```

## bias_start

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_low`

```
bias_start ff_hot_low: ctle_live_ua=171.35, tia_live_ua=288.33, dcr_live_ua=81.117, fast_ramp_us=2.1578, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.15784 us (at most 5) at ff_hot_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_high`

```
bias_start ff_hot_high: ctle_live_ua=126.54, tia_live_ua=227.21, dcr_live_ua=63.321, fast_ramp_us=2.803, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.80301 us (at most 5) at ff_hot_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_high
```

`signoff sim crossings/crossings.toml bias_start --corner tt_low`

```
bias_start tt_low: ctle_live_ua=158.55, tia_live_ua=268.78, dcr_live_ua=76.226, fast_ramp_us=2.0733, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.0733 us (at most 5) at tt_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_low
```

`signoff sim crossings/crossings.toml bias_start --corner tt_high`

```
bias_start tt_high: ctle_live_ua=117.46, tia_live_ua=212.34, dcr_live_ua=59.432, fast_ramp_us=2.7498, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.74984 us (at most 5) at tt_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_high
```

`signoff sim crossings/crossings.toml bias_start --corner ss_cold_low`

```
bias_start ss_cold_low: ctle_live_ua=130.03, tia_live_ua=185.8, dcr_live_ua=57.532, fast_ramp_us=2.2797, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.27968 us (at most 5) at ss_cold_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ss_cold_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_cold_high`

```
bias_start ff_cold_high: ctle_live_ua=104.5, tia_live_ua=238.97, dcr_live_ua=66.713, fast_ramp_us=2.6507, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.65068 us (at most 5) at ff_cold_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_cold_high
```

## ctle_peak

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low`

```
ctle_peak ff_hot_low: input_cm_v=0.31898, supply_ua=247.99, out_cm_v=0.47481, pair_vsd_v=0.25042, cascode_vsd_v=0.19557, dc_gain_code0=0.31002, dc_gain_code1=0.28229, dc_gain_code2=0.25715, dc_gain_code3=0.238, zero_hz=6.2555e+05, mid_zero_khz=625.55, dc_gain_code4=0.21611, dc_gain_code5=0.20261, dc_gain_code6=0.18966, dc_gain_code7=0.1793, peaking_db=26.494, dc_gain_least=0.1793, dc_gain_most=0.31002
row ctle_peaking, met on the schematic: 26.494 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.179302 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.310024 (at most 0.6) at ff_hot_low
row ctle_peaking_margin, missed on the schematic: 26.494 dB (at least 26.5) at ff_hot_low
failed with exit code 1: on the schematic: 0.310024 (at most 0.6) at ff_hot_low
row ctle_peaking_margin, missed on the schematic: 26.494 dB (at least 26.5) at ff_hot_low
Not a sign-off. Schematic of rx_bias, rx_ref, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, rx_lpf; runs in build/signoff/crossings.sim.ctle_peak/spec
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_high`

```
ctle_peak ff_hot_high: input_cm_v=0.24162, supply_ua=183.26, out_cm_v=0.4671, pair_vsd_v=0.17871, cascode_vsd_v=0.18187, dc_gain_code0=0.29804, dc_gain_code1=0.2741, dc_gain_code2=0.2506, dc_gain_code3=0.23362, zero_hz=3.7013e+05, mid_zero_khz=370.13, dc_gain_code4=0.21135, dc_gain_code5=0.19928, dc_gain_code6=0.18683, dc_gain_code7=0.17743, peaking_db=26.682, dc_gain_least=0.17743, dc_gain_most=0.29804
row ctle_peaking, met on the schematic: 26.6822 dB (at least 26) at ff_hot_high
row ctle_dc_gain_least, met on the schematic: 0.177432 (at least 0.15) at ff_hot_high
row ctle_dc_gain_most, met on the schematic: 0.298042 (at most 0.6) at ff_hot_high
row ctle_peaking_margin, met on the schematic: 26.6822 dB (at least 26.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_low`

```
ctle_peak tt_low: input_cm_v=0.37958, supply_ua=229.3, out_cm_v=0.42221, pair_vsd_v=0.32977, cascode_vsd_v=0.39875, dc_gain_code0=0.33207, dc_gain_code1=0.29954, dc_gain_code2=0.27195, dc_gain_code3=0.24999, zero_hz=6.5762e+05, mid_zero_khz=657.62, dc_gain_code4=0.22761, dc_gain_code5=0.21222, dc_gain_code6=0.19833, dc_gain_code7=0.18667, peaking_db=27.011, dc_gain_least=0.18667, dc_gain_most=0.33207
row ctle_peaking, met on the schematic: 27.0111 dB (at least 26) at tt_low
row ctle_dc_gain_least, met on the schematic: 0.186673 (at least 0.15) at tt_low
row ctle_dc_gain_most, met on the schematic: 0.332067 (at most 0.6) at tt_low
row ctle_peaking_margin, met on the schematic: 27.0111 dB (at least 26.5) at tt_low
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_high`

```
ctle_peak tt_high: input_cm_v=0.30595, supply_ua=170, out_cm_v=0.41691, pair_vsd_v=0.25976, cascode_vsd_v=0.38569, dc_gain_code0=0.32598, dc_gain_code1=0.29554, dc_gain_code2=0.26865, dc_gain_code3=0.24784, zero_hz=3.9182e+05, mid_zero_khz=391.82, dc_gain_code4=0.2251, dc_gain_code5=0.21046, dc_gain_code6=0.19675, dc_gain_code7=0.18559, peaking_db=27.228, dc_gain_least=0.18559, dc_gain_most=0.32598
row ctle_peaking, met on the schematic: 27.2279 dB (at least 26) at tt_high
row ctle_dc_gain_least, met on the schematic: 0.185586 (at least 0.15) at tt_high
row ctle_dc_gain_most, met on the schematic: 0.325975 (at most 0.6) at tt_high
row ctle_peaking_margin, met on the schematic: 27.2279 dB (at least 26.5) at tt_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner ss_cold_low`

```
ctle_peak ss_cold_low: input_cm_v=0.4349, supply_ua=188.47, out_cm_v=0.3372, pair_vsd_v=0.39716, cascode_vsd_v=0.60737, dc_gain_code0=0.3676, dc_gain_code1=0.33104, dc_gain_code2=0.30193, dc_gain_code3=0.27774, zero_hz=7.3381e+05, mid_zero_khz=733.81, dc_gain_code4=0.25568, dc_gain_code5=0.2388, dc_gain_code6=0.22441, dc_gain_code7=0.21177, peaking_db=26.085, dc_gain_least=0.21177, dc_gain_most=0.3676
row ctle_peaking, met on the schematic: 26.0854 dB (at least 26) at ss_cold_low
row ctle_dc_gain_least, met on the schematic: 0.211771 (at least 0.15) at ss_cold_low
row ctle_dc_gain_most, met on the schematic: 0.367597 (at most 0.6) at ss_cold_low
row ctle_peaking_margin, missed on the schematic: 26.0854 dB (at least 26.5) at ss_cold_low
failed with exit code 1: the schematic: 0.367597 (at most 0.6) at ss_cold_low
row ctle_peaking_margin, missed on the schematic: 26.0854 dB (at least 26.5) at ss_cold_low
Not a sign-off. Schematic of rx_bias, rx_ref, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, rx_lpf; runs in build/signoff/crossings.sim.ctle_peak/spec
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_cold_high`

```
ctle_peak ff_cold_high: input_cm_v=0.34196, supply_ua=151.14, out_cm_v=0.36666, pair_vsd_v=0.31004, cascode_vsd_v=0.47439, dc_gain_code0=0.32635, dc_gain_code1=0.29223, dc_gain_code2=0.26453, dc_gain_code3=0.24185, zero_hz=3.9613e+05, mid_zero_khz=396.13, dc_gain_code4=0.2205, dc_gain_code5=0.20465, dc_gain_code6=0.19091, dc_gain_code7=0.17902, peaking_db=27.192, dc_gain_least=0.17902, dc_gain_most=0.32635
row ctle_peaking, met on the schematic: 27.1915 dB (at least 26) at ff_cold_high
row ctle_dc_gain_least, met on the schematic: 0.17902 (at least 0.15) at ff_cold_high
row ctle_dc_gain_most, met on the schematic: 0.326349 (at most 0.6) at ff_cold_high
row ctle_peaking_margin, met on the schematic: 27.1915 dB (at least 26.5) at ff_cold_high
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low --schematic`

```
ctle_peak ff_hot_low: input_cm_v=0.31955, supply_ua=247.86, out_cm_v=0.45947, pair_vsd_v=0.25225, cascode_vsd_v=0.20985, dc_gain_code0=0.30523, dc_gain_code1=0.27733, dc_gain_code2=0.25214, dc_gain_code3=0.23302, zero_hz=6.7398e+05, mid_zero_khz=673.98, dc_gain_code4=0.21283, dc_gain_code5=0.19923, dc_gain_code6=0.18621, dc_gain_code7=0.17583, peaking_db=26.605, dc_gain_least=0.17583, dc_gain_most=0.30523
row ctle_peaking, met on the schematic: 26.6052 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.175835 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.30523 (at most 0.6) at ff_hot_low
row ctle_peaking_margin, met on the schematic: 26.6052 dB (at least 26.5) at ff_hot_low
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
trim ff_hot_low: code=6, bw_mhz=11.895, flat_db=0.4003
row eq_bandwidth, met on the schematic: 11.8953 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.4003 dB (at most 2) at ff_hot_low
row eq_bandwidth_most, met on the schematic: 11.8953 MHz (at most 16) at ff_hot_low
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_high`

```
trim ff_hot_high: code=0, bw_mhz=11.359, flat_db=0.433
row eq_bandwidth, met on the schematic: 11.3589 MHz (at least 10) at ff_hot_high
row eq_flatness, met on the schematic: 0.433 dB (at most 2) at ff_hot_high
row eq_bandwidth_most, met on the schematic: 11.3589 MHz (at most 16) at ff_hot_high
```

`signoff sim crossings/crossings.toml trim --corner tt_low`

```
trim tt_low: code=7, bw_mhz=12.511, flat_db=0.3339
row eq_bandwidth, met on the schematic: 12.5111 MHz (at least 10) at tt_low
row eq_flatness, met on the schematic: 0.3339 dB (at most 2) at tt_low
row eq_bandwidth_most, met on the schematic: 12.5111 MHz (at most 16) at tt_low
```

`signoff sim crossings/crossings.toml trim --corner tt_high`

```
trim tt_high: code=1, bw_mhz=12.725, flat_db=0.5527
row eq_bandwidth, met on the schematic: 12.7249 MHz (at least 10) at tt_high
row eq_flatness, met on the schematic: 0.5527 dB (at most 2) at tt_high
row eq_bandwidth_most, met on the schematic: 12.7249 MHz (at most 16) at tt_high
```

`signoff sim crossings/crossings.toml trim --corner ss_cold_low`

```
trim ss_cold_low: code=7, bw_mhz=10.314, flat_db=1.2723
row eq_bandwidth, met on the schematic: 10.3139 MHz (at least 10) at ss_cold_low
row eq_flatness, met on the schematic: 1.2723 dB (at most 2) at ss_cold_low
row eq_bandwidth_most, met on the schematic: 10.3139 MHz (at most 16) at ss_cold_low
```

`signoff sim crossings/crossings.toml trim --corner ff_cold_high`

```
trim ff_cold_high: code=1, bw_mhz=12.527, flat_db=0.3779
row eq_bandwidth, met on the schematic: 12.5268 MHz (at least 10) at ff_cold_high
row eq_flatness, met on the schematic: 0.3779 dB (at most 2) at ff_cold_high
row eq_bandwidth_most, met on the schematic: 12.5268 MHz (at most 16) at ff_cold_high
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_low --schematic`

```
trim ff_hot_low: code=7, bw_mhz=11.342, flat_db=0.5924
row eq_bandwidth, met on the schematic: 11.342 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.5924 dB (at most 2) at ff_hot_low
row eq_bandwidth_most, met on the schematic: 11.342 MHz (at most 16) at ff_hot_low
```

## test_mode

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_low`

```
test_mode ff_hot_low: ref_start_mv=7.2691e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9576e-06, inj_ua=19.76
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row injector_amplitude, met on the schematic: 19.7596 uA (at least 17, at most 23) at ff_hot_low
```

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_high`

```
test_mode ff_hot_high: ref_start_mv=-1.3557e-11, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9515e-06, inj_ua=19.747
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row injector_amplitude, met on the schematic: 19.7475 uA (at least 17, at most 23) at ff_hot_high
```

`signoff sim crossings/crossings.toml test_mode --corner tt_low`

```
test_mode tt_low: ref_start_mv=-3.8312e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_low
row test_bits, met on the schematic: 127 (at least 127) at tt_low
row injector_amplitude, met on the schematic: 19.8632 uA (at least 17, at most 23) at tt_low
```

`signoff sim crossings/crossings.toml test_mode --corner tt_high`

```
test_mode tt_high: ref_start_mv=7.3896e-12, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_high
row test_bits, met on the schematic: 127 (at least 127) at tt_high
row injector_amplitude, met on the schematic: 19.8628 uA (at least 17, at most 23) at tt_high
```

`signoff sim crossings/crossings.toml test_mode --corner ss_cold_low`

```
test_mode ss_cold_low: ref_start_mv=-4.7703e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9505e-06, inj_ua=19.746
row test_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row test_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row injector_amplitude, met on the schematic: 19.7456 uA (at least 17, at most 23) at ss_cold_low
```

`signoff sim crossings/crossings.toml test_mode --corner ff_cold_high`

```
test_mode ff_cold_high: ref_start_mv=6.4517e-11, start_ok=1, done_level=1.98, pass_level=1.98, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row test_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row injector_amplitude, met on the schematic: 19.863 uA (at least 17, at most 23) at ff_cold_high
```

## model

`signoff sim crossings/crossings.toml model --corner ff_hot_low`

```
model ff_hot_low: code=6, low_pass_mhz=20.739, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.9724, bw_mhz=12.219, chain_bw_mhz=11.895, bw_err_pct=2.7213, bw_error_signed_pct=2.7213, tia_rt_kohm=18.864, tia_f0_mhz=87.077, tia_q=0.6888, ref_pole_khz=12.779, ref_coupling_pct=0.4242, ctle_gain=0.1897, zero_khz=490.09, zero_err_pct=1.9826, pair_mhz=71.935, pair_q=0.2196, third_pole_mhz=310.87, peaking_db=30.621, noise_na=67.56, slicer_noise_mv=0.3978, input_noise_na=290.96, offset_ctle_ua_per_mv=0.05301, offset_slicer_ua_per_mv=0.27938, sens_uapp=2.8587, sens_ambient_uapp=10.196, input_noise_ambient_na=566.71, shot_noise_na=910.61 and 2 more
row model_agreement, met on the schematic: 2.7213 % (at most 10) at ff_hot_low
row model_sensitivity, met on the schematic: 2.8587 uA (at most 3) at ff_hot_low
row model_zero, met on the schematic: 1.9826 % (at most 10) at ff_hot_low
row model_sensitivity_every_corner, met on the schematic: 2.8587 uA (at most 4) at ff_hot_low
row model_sensitivity_ambient, met on the schematic: 10.1957 uA (at most 12) at ff_hot_low
row model_codes_left_out, met on the schematic: 0 (at most 0) at ff_hot_low
row low_pass_steps, met on the schematic: 0 (at most 0) at ff_hot_low
```

`signoff sim crossings/crossings.toml model --corner ff_hot_high`

```
model ff_hot_high: code=0, low_pass_mhz=53.704, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.6868, bw_mhz=11.474, chain_bw_mhz=11.359, bw_err_pct=1.0148, bw_error_signed_pct=1.0148, tia_rt_kohm=24.819, tia_f0_mhz=72.412, tia_q=0.4474, ref_pole_khz=7.4587, ref_coupling_pct=0.3858, ctle_gain=0.2984, zero_khz=469.3, zero_err_pct=6.1397, pair_mhz=31.466, pair_q=0.3267, third_pole_mhz=1783.6, peaking_db=27.936, noise_na=46.142, slicer_noise_mv=0.3978, input_noise_na=224.1, offset_ctle_ua_per_mv=0.04029, offset_slicer_ua_per_mv=0.13502, sens_uapp=2.2024, sens_ambient_uapp=8.7019, input_noise_ambient_na=442.77, shot_noise_na=801.21 and 2 more
row model_agreement, met on the schematic: 1.0148 % (at most 10) at ff_hot_high
row model_sensitivity, met on the schematic: 2.2024 uA (at most 3) at ff_hot_high
row model_zero, met on the schematic: 6.1397 % (at most 10) at ff_hot_high
row model_sensitivity_every_corner, met on the schematic: 2.2024 uA (at most 4) at ff_hot_high
row model_sensitivity_ambient, met on the schematic: 8.7019 uA (at most 12) at ff_hot_high
row model_codes_left_out, met on the schematic: 0 (at most 0) at ff_hot_high
row low_pass_steps, met on the schematic: 0 (at most 0) at ff_hot_high
```

`signoff sim crossings/crossings.toml model --corner tt_low`

```
model tt_low: code=7, low_pass_mhz=19.291, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.9846, bw_mhz=13.007, chain_bw_mhz=12.511, bw_err_pct=3.9635, bw_error_signed_pct=3.9635, tia_rt_kohm=18.208, tia_f0_mhz=87.32, tia_q=0.8396, ref_pole_khz=12.794, ref_coupling_pct=0.4118, ctle_gain=0.1868, zero_khz=483.82, zero_err_pct=3.2367, pair_mhz=82.575, pair_q=0.2149, third_pole_mhz=365.6, peaking_db=31.72, noise_na=63.91, slicer_noise_mv=0.3642, input_noise_na=302.63, offset_ctle_ua_per_mv=0.05492, offset_slicer_ua_per_mv=0.29396, sens_uapp=2.9925, sens_ambient_uapp=11.193, input_noise_ambient_na=594.52, shot_noise_na=1016.4 and 2 more
row model_agreement, met on the schematic: 3.9635 % (at most 10) at tt_low
row model_sensitivity, met on the schematic: 2.9925 uA (at most 3) at tt_low
row model_zero, met on the schematic: 3.2367 % (at most 10) at tt_low
row model_sensitivity_every_corner, met on the schematic: 2.9925 uA (at most 4) at tt_low
row model_sensitivity_ambient, met on the schematic: 11.1934 uA (at most 12) at tt_low
row model_codes_left_out, met on the schematic: 0 (at most 0) at tt_low
row low_pass_steps, met on the schematic: 0 (at most 0) at tt_low
```

`signoff sim crossings/crossings.toml model --corner tt_high`

```
model tt_high: code=1, low_pass_mhz=35.203, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.6278, bw_mhz=12.755, chain_bw_mhz=12.725, bw_err_pct=0.2404, bw_error_signed_pct=0.2404, tia_rt_kohm=24.241, tia_f0_mhz=75.377, tia_q=0.626, ref_pole_khz=7.4675, ref_coupling_pct=0.3834, ctle_gain=0.2956, zero_khz=461.57, zero_err_pct=7.6852, pair_mhz=34.831, pair_q=0.3274, third_pole_mhz=17338, peaking_db=28.986, noise_na=43.596, slicer_noise_mv=0.3642, input_noise_na=219.77, offset_ctle_ua_per_mv=0.04125, offset_slicer_ua_per_mv=0.13956, sens_uapp=2.1774, sens_ambient_uapp=9.4676, input_noise_ambient_na=455.61, shot_noise_na=885.65 and 2 more
row model_agreement, met on the schematic: 0.2404 % (at most 10) at tt_high
row model_sensitivity, met on the schematic: 2.1774 uA (at most 3) at tt_high
row model_zero, met on the schematic: 7.6852 % (at most 10) at tt_high
row model_sensitivity_every_corner, met on the schematic: 2.1774 uA (at most 4) at tt_high
row model_sensitivity_ambient, met on the schematic: 9.4676 uA (at most 12) at tt_high
row model_codes_left_out, met on the schematic: 0 (at most 0) at tt_high
row low_pass_steps, met on the schematic: 0 (at most 0) at tt_high
```

`signoff sim crossings/crossings.toml model --corner ss_cold_low`

```
model ss_cold_low: code=7, low_pass_mhz=20.099, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.0567, bw_mhz=10.729, chain_bw_mhz=10.314, bw_err_pct=4.0203, bw_error_signed_pct=4.0203, tia_rt_kohm=17.67, tia_f0_mhz=77.154, tia_q=1.0963, ref_pole_khz=12.8, ref_coupling_pct=0.4158, ctle_gain=0.2121, zero_khz=549.89, zero_err_pct=9.9788, pair_mhz=80.659, pair_q=0.2186, third_pole_mhz=350.48, peaking_db=30.567, noise_na=57.731, slicer_noise_mv=0.3344, input_noise_na=320.84, offset_ctle_ua_per_mv=0.05659, offset_slicer_ua_per_mv=0.26684, sens_uapp=3.184, sens_ambient_uapp=11.912, input_noise_ambient_na=610.87, shot_noise_na=1094.1 and 2 more
row model_agreement, met on the schematic: 4.0203 % (at most 10) at ss_cold_low
row model_sensitivity, missed on the schematic: 3.184 uA (at most 3) at ss_cold_low
row model_zero, met on the schematic: 9.9788 % (at most 10) at ss_cold_low
row model_sensitivity_every_corner, met on the schematic: 3.184 uA (at most 4) at ss_cold_low
row model_sensitivity_ambient, met on the schematic: 11.9121 uA (at most 12) at ss_cold_low
row model_codes_left_out, met on the schematic: 0 (at most 0) at ss_cold_low
row low_pass_steps, met on the schematic: 0 (at most 0) at ss_cold_low
```

`signoff sim crossings/crossings.toml model --corner ff_cold_high`

```
model ff_cold_high: code=1, low_pass_mhz=34.374, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.4331, bw_mhz=12.538, chain_bw_mhz=12.527, bw_err_pct=0.0888, bw_error_signed_pct=0.0888, tia_rt_kohm=24.22, tia_f0_mhz=88.172, tia_q=0.5985, ref_pole_khz=7.4633, ref_coupling_pct=0.3905, ctle_gain=0.2922, zero_khz=473.14, zero_err_pct=5.3715, pair_mhz=36.198, pair_q=0.3263, third_pole_mhz=7.6516e+15, peaking_db=29.069, noise_na=40.912, slicer_noise_mv=0.3344, input_noise_na=200.32, offset_ctle_ua_per_mv=0.04129, offset_slicer_ua_per_mv=0.1413, sens_uapp=1.9961, sens_ambient_uapp=9.5102, input_noise_ambient_na=432.44, shot_noise_na=902.16 and 2 more
row model_agreement, met on the schematic: 0.0888 % (at most 10) at ff_cold_high
row model_sensitivity, met on the schematic: 1.9961 uA (at most 3) at ff_cold_high
row model_zero, met on the schematic: 5.3715 % (at most 10) at ff_cold_high
row model_sensitivity_every_corner, met on the schematic: 1.9961 uA (at most 4) at ff_cold_high
row model_sensitivity_ambient, met on the schematic: 9.5102 uA (at most 12) at ff_cold_high
row model_codes_left_out, met on the schematic: 0 (at most 0) at ff_cold_high
row low_pass_steps, met on the schematic: 0 (at most 0) at ff_cold_high
```

## dcr_loop

`signoff sim crossings/crossings.toml dcr_loop --corner ff_hot_low`

```
dcr_loop ff_hot_low: crossover_hz=2557.7..3521.8, crossover_phase=-104.99..-101.57, loop_120hz=26.757..29.726, crossover_khz=2.5577..3.5218, pm_deg=75.013..78.433, gain_120hz_db=26.757..29.726
row dcr_crossover, met on the schematic: 3.52179 kHz (at most 5) at ff_hot_low; 2 values from 2.5577 to 3.5218
row dcr_phase_margin, met on the schematic: 75.0132 deg (at least 60) at ff_hot_low; 2 values from 75.013 to 78.433
row dcr_gain_120hz, met on the schematic: 26.757 dB (at least 20) at ff_hot_low; 2 values from 26.757 to 29.726
```

`signoff sim crossings/crossings.toml dcr_loop --corner ff_hot_high`

```
dcr_loop ff_hot_high: crossover_hz=2390.5..2995.9, crossover_phase=-110.66..-107.99, loop_120hz=26.424..28.708, crossover_khz=2.3905..2.9959, pm_deg=69.335..72.007, gain_120hz_db=26.424..28.708
row dcr_crossover, met on the schematic: 2.99589 kHz (at most 5) at ff_hot_high; 2 values from 2.3905 to 2.9959
row dcr_phase_margin, met on the schematic: 69.3353 deg (at least 60) at ff_hot_high; 2 values from 69.335 to 72.007
row dcr_gain_120hz, met on the schematic: 26.4243 dB (at least 20) at ff_hot_high; 2 values from 26.424 to 28.708
```

`signoff sim crossings/crossings.toml dcr_loop --corner tt_low`

```
dcr_loop tt_low: crossover_hz=2469.3..3470.8, crossover_phase=-105.47..-101.32, loop_120hz=26.433..29.554, crossover_khz=2.4693..3.4708, pm_deg=74.532..78.682, gain_120hz_db=26.433..29.554
row dcr_crossover, met on the schematic: 3.47081 kHz (at most 5) at tt_low; 2 values from 2.4693 to 3.4708
row dcr_phase_margin, met on the schematic: 74.5319 deg (at least 60) at tt_low; 2 values from 74.532 to 78.682
row dcr_gain_120hz, met on the schematic: 26.433 dB (at least 20) at tt_low; 2 values from 26.433 to 29.554
```

`signoff sim crossings/crossings.toml dcr_loop --corner tt_high`

```
dcr_loop tt_high: crossover_hz=2366.6..3048.7, crossover_phase=-112.34..-108.03, loop_120hz=26.316..28.803, crossover_khz=2.3666..3.0487, pm_deg=67.655..71.969, gain_120hz_db=26.316..28.803
row dcr_crossover, met on the schematic: 3.04869 kHz (at most 5) at tt_high; 2 values from 2.3666 to 3.0487
row dcr_phase_margin, met on the schematic: 67.6552 deg (at least 60) at tt_high; 2 values from 67.655 to 71.969
row dcr_gain_120hz, met on the schematic: 26.3159 dB (at least 20) at tt_high; 2 values from 26.316 to 28.803
```

`signoff sim crossings/crossings.toml dcr_loop --corner ss_cold_low`

```
dcr_loop ss_cold_low: crossover_hz=1923.7..2726.5, crossover_phase=-102.45..-98.941, loop_120hz=24.197..27.33, crossover_khz=1.9237..2.7265, pm_deg=77.549..81.059, gain_120hz_db=24.197..27.33
row dcr_crossover, met on the schematic: 2.72654 kHz (at most 5) at ss_cold_low; 2 values from 1.9237 to 2.7265
row dcr_phase_margin, met on the schematic: 77.5495 deg (at least 60) at ss_cold_low; 2 values from 77.549 to 81.059
row dcr_gain_120hz, met on the schematic: 24.1969 dB (at least 20) at ss_cold_low; 2 values from 24.197 to 27.33
```

`signoff sim crossings/crossings.toml dcr_loop --corner ff_cold_high`

```
dcr_loop ff_cold_high: crossover_hz=2819.4..3639.6, crossover_phase=-116.22..-111.08, loop_120hz=28.01..30.59, crossover_khz=2.8194..3.6396, pm_deg=63.78..68.919, gain_120hz_db=28.01..30.59
row dcr_crossover, met on the schematic: 3.63961 kHz (at most 5) at ff_cold_high; 2 values from 2.8194 to 3.6396
row dcr_phase_margin, met on the schematic: 63.7796 deg (at least 60) at ff_cold_high; 2 values from 63.78 to 68.919
row dcr_gain_120hz, met on the schematic: 28.0096 dB (at least 20) at ff_cold_high; 2 values from 28.01 to 30.59
```

## noise

`signoff sim crossings/crossings.toml noise --corner ff_hot_low`

```
noise ff_hot_low: passband_kohm=3.8276, out_rms_uv=253.22, in_rms_na=66.156, dcr_share_pct=0.7163, largest_contributor_na=21.549
row noise, missed on the schematic: 66.15557 nA (at most 60) at ff_hot_low
row dcr_noise_share, met on the schematic: 0.7163 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml noise --corner ff_hot_high`

```
noise ff_hot_high: passband_kohm=7.5247, out_rms_uv=334.02, in_rms_na=44.389, dcr_share_pct=1.6733, largest_contributor_na=17.188
row noise, met on the schematic: 44.38923 nA (at most 60) at ff_hot_high
row dcr_noise_share, met on the schematic: 1.6733 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml noise --corner tt_low`

```
noise tt_low: passband_kohm=3.7484, out_rms_uv=232.58, in_rms_na=62.048, dcr_share_pct=0.6927, largest_contributor_na=20.338
row noise, missed on the schematic: 62.04825 nA (at most 60) at tt_low
row dcr_noise_share, met on the schematic: 0.6927 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml noise --corner tt_high`

```
noise tt_high: passband_kohm=7.4257, out_rms_uv=316.3, in_rms_na=42.596, dcr_share_pct=1.6409, largest_contributor_na=16.933
row noise, met on the schematic: 42.59598 nA (at most 60) at tt_high
row dcr_noise_share, met on the schematic: 1.6409 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml noise --corner ss_cold_low`

```
noise ss_cold_low: passband_kohm=3.7566, out_rms_uv=208.83, in_rms_na=55.59, dcr_share_pct=0.648, largest_contributor_na=18.558
row noise, met on the schematic: 55.59003 nA (at most 60) at ss_cold_low
row dcr_noise_share, met on the schematic: 0.648 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml noise --corner ff_cold_high`

```
noise ff_cold_high: passband_kohm=7.1726, out_rms_uv=287.46, in_rms_na=40.077, dcr_share_pct=1.7523, largest_contributor_na=15.613
row noise, met on the schematic: 40.07744 nA (at most 60) at ff_cold_high
row dcr_noise_share, met on the schematic: 1.7523 % (at most 10) at ff_cold_high
```

## link

`signoff sim crossings/crossings.toml link --corner ff_hot_low`

```
link ff_hot_low: code=5, eye_mv=89.911, errors=0, bits=127, power_mw=0.9978, latency_bits=1, idle_eye_mv=89.878, ambient_eye_mv=59.118, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 89.911 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.9978 mW (at most 2.5) at ff_hot_low
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, met on the schematic: 59.118 mV (at least 50) at ff_hot_low
```

`signoff sim crossings/crossings.toml link --corner ff_hot_high`

```
link ff_hot_high: code=0, eye_mv=110.16, errors=0, bits=127, power_mw=0.7732, latency_bits=1, idle_eye_mv=111.95, ambient_eye_mv=60.035, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_high
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row eye_height, met on the schematic: 110.164 mV (at least 50) at ff_hot_high
row power, met on the schematic: 0.7732 mW (at most 2.5) at ff_hot_high
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row ambient_eye, met on the schematic: 60.035 mV (at least 50) at ff_hot_high
```

`signoff sim crossings/crossings.toml link --corner tt_low`

```
link tt_low: code=6, eye_mv=87.99, errors=0, bits=127, power_mw=1.0343, latency_bits=1, idle_eye_mv=87.876, ambient_eye_mv=83.914, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at tt_low
row link_errors, met on the schematic: 0 (at most 0) at tt_low
row link_bits, met on the schematic: 127 (at least 127) at tt_low
row eye_height, met on the schematic: 87.99 mV (at least 50) at tt_low
row power, met on the schematic: 1.0343 mW (at most 2.5) at tt_low
row ambient_errors, met on the schematic: 0 (at most 0) at tt_low
row ambient_bits, met on the schematic: 127 (at least 127) at tt_low
row ambient_eye, met on the schematic: 83.914 mV (at least 50) at tt_low
```

`signoff sim crossings/crossings.toml link --corner tt_high`

```
link tt_high: code=1, eye_mv=180.14, errors=0, bits=127, power_mw=0.8041, latency_bits=1, idle_eye_mv=179.89, ambient_eye_mv=159.28, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at tt_high
row link_errors, met on the schematic: 0 (at most 0) at tt_high
row link_bits, met on the schematic: 127 (at least 127) at tt_high
row eye_height, met on the schematic: 180.136 mV (at least 50) at tt_high
row power, met on the schematic: 0.8041 mW (at most 2.5) at tt_high
row ambient_errors, met on the schematic: 0 (at most 0) at tt_high
row ambient_bits, met on the schematic: 127 (at least 127) at tt_high
row ambient_eye, met on the schematic: 159.279 mV (at least 50) at tt_high
```

`signoff sim crossings/crossings.toml link --corner ss_cold_low`

```
link ss_cold_low: code=7, eye_mv=85.9, errors=0, bits=127, power_mw=0.6942, latency_bits=1, idle_eye_mv=85.97, ambient_eye_mv=83.913, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ss_cold_low
row link_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row link_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row eye_height, met on the schematic: 85.9 mV (at least 50) at ss_cold_low
row power, met on the schematic: 0.6942 mW (at most 2.5) at ss_cold_low
row ambient_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row ambient_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row ambient_eye, met on the schematic: 83.913 mV (at least 50) at ss_cold_low
```

`signoff sim crossings/crossings.toml link --corner ff_cold_high`

```
link ff_cold_high: code=1, eye_mv=178.05, errors=0, bits=127, power_mw=0.9327, latency_bits=1, idle_eye_mv=178.27, ambient_eye_mv=168.19, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_cold_high
row link_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row link_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row eye_height, met on the schematic: 178.05 mV (at least 50) at ff_cold_high
row power, met on the schematic: 0.9327 mW (at most 2.5) at ff_cold_high
row ambient_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row ambient_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row ambient_eye, met on the schematic: 168.189 mV (at least 50) at ff_cold_high
```

`signoff sim crossings/crossings.toml link --corner ff_hot_low --schematic`

```
link ff_hot_low: code=6, eye_mv=83.59, errors=0, bits=127, power_mw=0.9952, latency_bits=1, idle_eye_mv=83.656, ambient_eye_mv=55.906, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 83.59 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.9952 mW (at most 2.5) at ff_hot_low
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, met on the schematic: 55.906 mV (at least 50) at ff_hot_low
```

## offset

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 20 --at temp=27`

```
offset tt_low temp=27.0 mismatch: code=6, bw_mhz=23.216..24.645(sigma 0.377), rt_kohm=17.568..18.229(sigma 0.169), offset_ua=-1.4825..2.2072(sigma 1.02)
offset tt_low temp=27.0: code=6, bw_mhz=24.022, rt_kohm=18.128, offset_ua=0.0587
row offset_sigma, met on the schematic: 1.017219 uA (at most 1.5) at tt_low temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.0587 uA (at least -0.5, at most 0.5) at tt_low temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 20 --at temp=27`

```
offset tt_high temp=27.0 mismatch: code=0..1(sigma 0.224), bw_mhz=13.649..16.614(sigma 0.632), rt_kohm=11.057..23.979(sigma 2.83), offset_ua=-0.9894..2.4807(sigma 0.743)
offset tt_high temp=27.0: code=1, bw_mhz=16.104, rt_kohm=23.6, offset_ua=-0.0353
row offset_sigma, met on the schematic: 0.7434064 uA (at most 1.5) at tt_high temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: -0.0353 uA (at least -0.5, at most 0.5) at tt_high temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_low --samples 0`

```
offset ff_hot_low: code=5, bw_mhz=18.961, rt_kohm=18.758, offset_ua=0.139
row offset_systematic, met on the schematic: 0.139 uA (at least -0.5, at most 0.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_high --samples 0`

```
offset ff_hot_high: code=0, bw_mhz=12.24, rt_kohm=24.006, offset_ua=0.0476
row offset_systematic, met on the schematic: 0.0476 uA (at least -0.5, at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 0`

```
offset tt_low: code=6, bw_mhz=24.022, rt_kohm=18.128, offset_ua=0.0587
row offset_systematic, met on the schematic: 0.0587 uA (at least -0.5, at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 0`

```
offset tt_high: code=1, bw_mhz=16.104, rt_kohm=23.6, offset_ua=-0.0353
row offset_systematic, met on the schematic: -0.0353 uA (at least -0.5, at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml offset --corner ss_cold_low --samples 0`

```
offset ss_cold_low: code=7, bw_mhz=22.416, rt_kohm=17.59, offset_ua=0.0101
row offset_systematic, met on the schematic: 0.0101 uA (at least -0.5, at most 0.5) at ss_cold_low
```

`signoff sim crossings/crossings.toml offset --corner ff_cold_high --samples 0`

```
offset ff_cold_high: code=1, bw_mhz=15.751, rt_kohm=23.817, offset_ua=-0.0007
row offset_systematic, met on the schematic: -0.0007 uA (at least -0.5, at most 0.5) at ff_cold_high
```
