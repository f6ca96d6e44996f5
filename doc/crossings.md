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
tia_loop ff_hot_low: dcr_nominal_ua=0.030842, crossover_hz=7.4345e+07, loop_phase_deg=79.052, pm_deg=79.052, dark_out_v=0.50926, ctle_mean_ua=171.73, ctle_dark_pct=-0.23582
row tia_phase_margin, met on the schematic: 79.0522 deg (at least 50) at ff_hot_low
row tia_dark_headroom, met on the schematic: 0.509258 V (at most 0.65) at ff_hot_low
row ctle_dark_current, met on the schematic: -0.235816 % (at least -4, at most 4) at ff_hot_low
row dcr_nominal_current, met on the schematic: 0.0308422 uA (at most 0.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_high`

```
tia_loop ff_hot_high: dcr_nominal_ua=0.037686, crossover_hz=5.4123e+07, loop_phase_deg=97.403, pm_deg=97.403, dark_out_v=0.49485, ctle_mean_ua=126.9, ctle_dark_pct=-0.27502
row tia_phase_margin, met on the schematic: 97.4035 deg (at least 50) at ff_hot_high
row tia_dark_headroom, met on the schematic: 0.494853 V (at most 0.65) at ff_hot_high
row ctle_dark_current, met on the schematic: -0.27502 % (at least -4, at most 4) at ff_hot_high
row dcr_nominal_current, met on the schematic: 0.0376858 uA (at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_low`

```
tia_loop tt_low: dcr_nominal_ua=0.037219, crossover_hz=8.6467e+07, loop_phase_deg=67.684, pm_deg=67.684, dark_out_v=0.56227, ctle_mean_ua=158.79, ctle_dark_pct=-0.24869
row tia_phase_margin, met on the schematic: 67.6843 deg (at least 50) at tt_low
row tia_dark_headroom, met on the schematic: 0.562265 V (at most 0.65) at tt_low
row ctle_dark_current, met on the schematic: -0.248692 % (at least -4, at most 4) at tt_low
row dcr_nominal_current, met on the schematic: 0.0372194 uA (at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_high`

```
tia_loop tt_high: dcr_nominal_ua=0.038619, crossover_hz=7.1894e+07, loop_phase_deg=80.296, pm_deg=80.296, dark_out_v=0.54958, ctle_mean_ua=117.72, ctle_dark_pct=-0.29233
row tia_phase_margin, met on the schematic: 80.2962 deg (at least 50) at tt_high
row tia_dark_headroom, met on the schematic: 0.549578 V (at most 0.65) at tt_high
row ctle_dark_current, met on the schematic: -0.292333 % (at least -4, at most 4) at tt_high
row dcr_nominal_current, met on the schematic: 0.0386185 uA (at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`

```
tia_loop ss_cold_low: dcr_nominal_ua=0.038024, crossover_hz=8.1519e+07, loop_phase_deg=54.146, pm_deg=54.146, dark_out_v=0.61236, ctle_mean_ua=130.59, ctle_dark_pct=-5.1254
row tia_phase_margin, met on the schematic: 54.1456 deg (at least 50) at ss_cold_low
row tia_dark_headroom, met on the schematic: 0.61236 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -5.12536 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0380244 uA (at most 0.5) at ss_cold_low
failed with exit code 1: he schematic: -5.12536 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0380244 uA (at most 0.5) at ss_cold_low
Not a sign-off. Schematic of rx_bias, sky130_fd_sc_hd__buf_2, rx_inj, rx_ref, rx_dcr and 1 more; runs in build/signoff/crossings.sim.tia_loop/spec
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_high`

```
tia_loop ff_cold_high: dcr_nominal_ua=0.060186, crossover_hz=8.2912e+07, loop_phase_deg=82.995, pm_deg=82.995, dark_out_v=0.58467, ctle_mean_ua=104.66, ctle_dark_pct=-0.24878
row tia_phase_margin, met on the schematic: 82.995 deg (at least 50) at ff_cold_high
row tia_dark_headroom, met on the schematic: 0.584669 V (at most 0.65) at ff_cold_high
row ctle_dark_current, met on the schematic: -0.248784 % (at least -4, at most 4) at ff_cold_high
row dcr_nominal_current, met on the schematic: 0.0601858 uA (at most 0.5) at ff_cold_high
```

## bias_start

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_low`

```
bias_start ff_hot_low: ctle_live_ua=171.35, tia_live_ua=288.33, dcr_live_ua=77.139, fast_ramp_us=2.1578, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.15784 us (at most 5) at ff_hot_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_high`

```
bias_start ff_hot_high: ctle_live_ua=126.54, tia_live_ua=227.21, dcr_live_ua=60.269, fast_ramp_us=2.803, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.80301 us (at most 5) at ff_hot_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_high
```

`signoff sim crossings/crossings.toml bias_start --corner tt_low`

```
bias_start tt_low: ctle_live_ua=158.55, tia_live_ua=268.78, dcr_live_ua=71.32, fast_ramp_us=2.071, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.07099 us (at most 5) at tt_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_low
```

`signoff sim crossings/crossings.toml bias_start --corner tt_high`

```
bias_start tt_high: ctle_live_ua=117.46, tia_live_ua=212.34, dcr_live_ua=55.753, fast_ramp_us=2.7479, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.74786 us (at most 5) at tt_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_high
```

`signoff sim crossings/crossings.toml bias_start --corner ss_cold_low`

```
bias_start ss_cold_low: ctle_live_ua=130.03, tia_live_ua=185.8, dcr_live_ua=51.847, fast_ramp_us=2.2944, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.2944 us (at most 5) at ss_cold_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ss_cold_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_cold_high`

```
bias_start ff_cold_high: ctle_live_ua=104.5, tia_live_ua=238.97, dcr_live_ua=62.501, fast_ramp_us=2.6532, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.65316 us (at most 5) at ff_cold_high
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
trim ff_hot_low: code=5, bw_mhz=18.956, flat_db=0.3325
row eq_bandwidth, met on the schematic: 18.9555 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.3325 dB (at most 2) at ff_hot_low
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_high`

```
trim ff_hot_high: code=0, bw_mhz=12.237, flat_db=0.3089
row eq_bandwidth, met on the schematic: 12.2369 MHz (at least 10) at ff_hot_high
row eq_flatness, met on the schematic: 0.3089 dB (at most 2) at ff_hot_high
```

`signoff sim crossings/crossings.toml trim --corner tt_low`

```
trim tt_low: code=6, bw_mhz=24.021, flat_db=0.1391
row eq_bandwidth, met on the schematic: 24.0215 MHz (at least 10) at tt_low
row eq_flatness, met on the schematic: 0.1391 dB (at most 2) at tt_low
```

`signoff sim crossings/crossings.toml trim --corner tt_high`

```
trim tt_high: code=1, bw_mhz=16.103, flat_db=0.6098
row eq_bandwidth, met on the schematic: 16.1031 MHz (at least 10) at tt_high
row eq_flatness, met on the schematic: 0.6098 dB (at most 2) at tt_high
```

`signoff sim crossings/crossings.toml trim --corner ss_cold_low`

```
trim ss_cold_low: code=7, bw_mhz=22.411, flat_db=0.5607
row eq_bandwidth, met on the schematic: 22.4112 MHz (at least 10) at ss_cold_low
row eq_flatness, met on the schematic: 0.5607 dB (at most 2) at ss_cold_low
```

`signoff sim crossings/crossings.toml trim --corner ff_cold_high`

```
trim ff_cold_high: code=1, bw_mhz=15.752, flat_db=0.4816
row eq_bandwidth, met on the schematic: 15.7516 MHz (at least 10) at ff_cold_high
row eq_flatness, met on the schematic: 0.4816 dB (at most 2) at ff_cold_high
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_low --schematic`

```
trim ff_hot_low: code=6, bw_mhz=21.154, flat_db=0.2803
row eq_bandwidth, met on the schematic: 21.1541 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.2803 dB (at most 2) at ff_hot_low
```

## test_mode

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_low`

```
test_mode ff_hot_low: ref_start_mv=-1.9276e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9578e-06, inj_ua=19.76
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row injector_amplitude, met on the schematic: 19.76 uA (at least 17, at most 23) at ff_hot_low
```

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_high`

```
test_mode ff_hot_high: ref_start_mv=-1.9298e-11, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9515e-06, inj_ua=19.747
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row injector_amplitude, met on the schematic: 19.7474 uA (at least 17, at most 23) at ff_hot_high
```

`signoff sim crossings/crossings.toml test_mode --corner tt_low`

```
test_mode tt_low: ref_start_mv=7.0895e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_low
row test_bits, met on the schematic: 127 (at least 127) at tt_low
row injector_amplitude, met on the schematic: 19.8631 uA (at least 17, at most 23) at tt_low
```

`signoff sim crossings/crossings.toml test_mode --corner tt_high`

```
test_mode tt_high: ref_start_mv=-4.3138e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_high
row test_bits, met on the schematic: 127 (at least 127) at tt_high
row injector_amplitude, met on the schematic: 19.8627 uA (at least 17, at most 23) at tt_high
```

`signoff sim crossings/crossings.toml test_mode --corner ss_cold_low`

```
test_mode ss_cold_low: ref_start_mv=5.5456e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9505e-06, inj_ua=19.746
row test_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row test_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row injector_amplitude, met on the schematic: 19.7456 uA (at least 17, at most 23) at ss_cold_low
```

`signoff sim crossings/crossings.toml test_mode --corner ff_cold_high`

```
test_mode ff_cold_high: ref_start_mv=-3.3992e-11, start_ok=1, done_level=1.98, pass_level=1.98, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row test_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row injector_amplitude, met on the schematic: 19.863 uA (at least 17, at most 23) at ff_cold_high
```

## model

`signoff sim crossings/crossings.toml model --corner ff_hot_low`

```
model ff_hot_low: code=5, bw_mhz=19.365, chain_bw_mhz=18.956, bw_err_pct=2.1607, bw_error_signed_pct=2.1607, tia_rt_kohm=18.874, tia_f0_mhz=95.453, tia_q=0.6737, ref_pole_khz=12.816, ref_coupling_pct=0.3129, ctle_gain=0.2569, zero_khz=510.23, zero_err_pct=2.0463, pair_mhz=39.975, pair_q=0.4321, third_pole_mhz=243.02, peaking_db=33.074, noise_na=88.822, slicer_noise_mv=0.3978, input_noise_na=751.82, offset_ctle_ua_per_mv=0.05298, offset_slicer_ua_per_mv=0.20623, sens_uapp=7.5717, sens_ambient_uapp=22.253, input_noise_ambient_na=1272.7, shot_noise_na=1964.7, servo_noise_model_na=9.7476, servo_noise_sim_na=19.956
row model_agreement, met on the schematic: 2.1607 % (at most 10) at ff_hot_low
row model_sensitivity, missed on the schematic: 7.5717 uA (at most 3) at ff_hot_low
row model_zero, met on the schematic: 2.0463 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml model --corner ff_hot_high`

```
model ff_hot_high: code=0, bw_mhz=12.428, chain_bw_mhz=12.237, bw_err_pct=1.559, bw_error_signed_pct=1.559, tia_rt_kohm=24.817, tia_f0_mhz=74.245, tia_q=0.4211, ref_pole_khz=7.477, ref_coupling_pct=0.2872, ctle_gain=0.3936, zero_khz=479.05, zero_err_pct=4.1906, pair_mhz=26.492, pair_q=0.4045, third_pole_mhz=181.23, peaking_db=28.997, noise_na=55.931, slicer_noise_mv=0.3978, input_noise_na=281.37, offset_ctle_ua_per_mv=0.04029, offset_slicer_ua_per_mv=0.10239, sens_uapp=2.7702, sens_ambient_uapp=10.097, input_noise_ambient_na=525.69, shot_noise_na=922.92, servo_noise_model_na=9.0983, servo_noise_sim_na=17.052
row model_agreement, met on the schematic: 1.559 % (at most 10) at ff_hot_high
row model_sensitivity, met on the schematic: 2.7702 uA (at most 3) at ff_hot_high
row model_zero, met on the schematic: 4.1906 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml model --corner tt_low`

```
model tt_low: code=6, bw_mhz=24.627, chain_bw_mhz=24.021, bw_err_pct=2.5221, bw_error_signed_pct=2.5221, tia_rt_kohm=18.216, tia_f0_mhz=93.648, tia_q=0.824, ref_pole_khz=12.828, ref_coupling_pct=0.2991, ctle_gain=0.2501, zero_khz=495.98, zero_err_pct=0.805, pair_mhz=45.081, pair_q=0.4443, third_pole_mhz=225.65, peaking_db=34.867, noise_na=84.858, slicer_noise_mv=0.3642, input_noise_na=928.6, offset_ctle_ua_per_mv=0.0549, offset_slicer_ua_per_mv=0.21953, sens_uapp=9.5604, sens_ambient_uapp=28.622, input_noise_ambient_na=1542.1, shot_noise_na=2586.1, servo_noise_model_na=9.2936, servo_noise_sim_na=20.055
row model_agreement, met on the schematic: 2.5221 % (at most 10) at tt_low
row model_sensitivity, missed on the schematic: 9.5604 uA (at most 3) at tt_low
row model_zero, met on the schematic: 0.805 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml model --corner tt_high`

```
model tt_high: code=1, bw_mhz=16.334, chain_bw_mhz=16.103, bw_err_pct=1.4327, bw_error_signed_pct=1.4327, tia_rt_kohm=24.246, tia_f0_mhz=83.754, tia_q=0.6337, ref_pole_khz=7.4839, ref_coupling_pct=0.281, ctle_gain=0.381, zero_khz=461.43, zero_err_pct=7.7132, pair_mhz=30.168, pair_q=0.4197, third_pole_mhz=170.16, peaking_db=31.018, noise_na=53.849, slicer_noise_mv=0.3642, input_noise_na=367.16, offset_ctle_ua_per_mv=0.04124, offset_slicer_ua_per_mv=0.10825, sens_uapp=3.6728, sens_ambient_uapp=13.719, input_noise_ambient_na=672.36, shot_noise_na=1277, servo_noise_model_na=8.657, servo_noise_sim_na=17.078
row model_agreement, met on the schematic: 1.4327 % (at most 10) at tt_high
row model_sensitivity, missed on the schematic: 3.6728 uA (at most 3) at tt_high
row model_zero, met on the schematic: 7.7132 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml model --corner ss_cold_low`

```
model ss_cold_low: code=7, bw_mhz=23.183, chain_bw_mhz=22.411, bw_err_pct=3.4438, bw_error_signed_pct=3.4438, tia_rt_kohm=17.682, tia_f0_mhz=82.293, tia_q=1.0615, ref_pole_khz=12.833, ref_coupling_pct=0.3001, ctle_gain=0.2671, zero_khz=529.68, zero_err_pct=5.9367, pair_mhz=45.815, pair_q=0.4396, third_pole_mhz=200.65, peaking_db=34.239, noise_na=76.404, slicer_noise_mv=0.3344, input_noise_na=995.37, offset_ctle_ua_per_mv=0.05656, offset_slicer_ua_per_mv=0.21176, sens_uapp=10.347, sens_ambient_uapp=31.086, input_noise_ambient_na=1616.5, shot_noise_na=2842.7, servo_noise_model_na=8.8528, servo_noise_sim_na=19.86
row model_agreement, met on the schematic: 3.4438 % (at most 10) at ss_cold_low
row model_sensitivity, missed on the schematic: 10.3467 uA (at most 3) at ss_cold_low
row model_zero, met on the schematic: 5.9367 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml model --corner ff_cold_high`

```
model ff_cold_high: code=1, bw_mhz=15.956, chain_bw_mhz=15.752, bw_err_pct=1.2966, bw_error_signed_pct=1.2966, tia_rt_kohm=24.227, tia_f0_mhz=98.107, tia_q=0.6101, ref_pole_khz=7.4811, ref_coupling_pct=0.2858, ctle_gain=0.3734, zero_khz=469.57, zero_err_pct=6.0852, pair_mhz=29.977, pair_q=0.4229, third_pole_mhz=203.13, peaking_db=30.933, noise_na=50.788, slicer_noise_mv=0.3344, input_noise_na=334.61, offset_ctle_ua_per_mv=0.04128, offset_slicer_ua_per_mv=0.11055, sens_uapp=3.3692, sens_ambient_uapp=13.701, input_noise_ambient_na=633.09, shot_noise_na=1294.8, servo_noise_model_na=8.2524, servo_noise_sim_na=16.714
row model_agreement, met on the schematic: 1.2966 % (at most 10) at ff_cold_high
row model_sensitivity, missed on the schematic: 3.3692 uA (at most 3) at ff_cold_high
row model_zero, met on the schematic: 6.0852 % (at most 10) at ff_cold_high
```

## dcr_loop

`signoff sim crossings/crossings.toml dcr_loop --corner ff_hot_low`

```
dcr_loop ff_hot_low: crossover_hz=2301.7..3219.1, crossover_phase=-102.69..-100.18, loop_120hz=25.811..28.921, crossover_khz=2.3017..3.2191, pm_deg=77.31..79.819, gain_120hz_db=25.811..28.921
row dcr_crossover, met on the schematic: 3.21911 kHz (at most 5) at ff_hot_low; 2 values from 2.3017 to 3.2191
row dcr_phase_margin, met on the schematic: 77.3103 deg (at least 60) at ff_hot_low; 2 values from 77.31 to 79.819
row dcr_gain_120hz, met on the schematic: 25.8114 dB (at least 20) at ff_hot_low; 2 values from 25.811 to 28.921
```

`signoff sim crossings/crossings.toml dcr_loop --corner ff_hot_high`

```
dcr_loop ff_hot_high: crossover_hz=2134.2..2681.6, crossover_phase=-106.61..-105.77, loop_120hz=25.371..27.702, crossover_khz=2.1342..2.6816, pm_deg=73.388..74.232, gain_120hz_db=25.371..27.702
row dcr_crossover, met on the schematic: 2.68163 kHz (at most 5) at ff_hot_high; 2 values from 2.1342 to 2.6816
row dcr_phase_margin, met on the schematic: 73.388 deg (at least 60) at ff_hot_high; 2 values from 73.388 to 74.232
row dcr_gain_120hz, met on the schematic: 25.3706 dB (at least 20) at ff_hot_high; 2 values from 25.371 to 27.702
```

`signoff sim crossings/crossings.toml dcr_loop --corner tt_low`

```
dcr_loop tt_low: crossover_hz=2437.8..3453.8, crossover_phase=-105.35..-101.16, loop_120hz=26.314..29.508, crossover_khz=2.4378..3.4538, pm_deg=74.645..78.837, gain_120hz_db=26.314..29.508
row dcr_crossover, met on the schematic: 3.45381 kHz (at most 5) at tt_low; 2 values from 2.4378 to 3.4538
row dcr_phase_margin, met on the schematic: 74.6455 deg (at least 60) at tt_low; 2 values from 74.645 to 78.837
row dcr_gain_120hz, met on the schematic: 26.3142 dB (at least 20) at tt_low; 2 values from 26.314 to 29.508
```

`signoff sim crossings/crossings.toml dcr_loop --corner tt_high`

```
dcr_loop tt_high: crossover_hz=2346.3..3035.2, crossover_phase=-112.2..-107.87, loop_120hz=26.236..28.762, crossover_khz=2.3463..3.0352, pm_deg=67.803..72.129, gain_120hz_db=26.236..28.762
row dcr_crossover, met on the schematic: 3.03517 kHz (at most 5) at tt_high; 2 values from 2.3463 to 3.0352
row dcr_phase_margin, met on the schematic: 67.803 deg (at least 60) at tt_high; 2 values from 67.803 to 72.129
row dcr_gain_120hz, met on the schematic: 26.2356 dB (at least 20) at tt_high; 2 values from 26.236 to 28.762
```

`signoff sim crossings/crossings.toml dcr_loop --corner ss_cold_low`

```
dcr_loop ss_cold_low: crossover_hz=1936..2729.1, crossover_phase=-102.47..-99, loop_120hz=24.255..27.339, crossover_khz=1.936..2.7291, pm_deg=77.534..81, gain_120hz_db=24.255..27.339
row dcr_crossover, met on the schematic: 2.72914 kHz (at most 5) at ss_cold_low; 2 values from 1.936 to 2.7291
row dcr_phase_margin, met on the schematic: 77.5337 deg (at least 60) at ss_cold_low; 2 values from 77.534 to 81
row dcr_gain_120hz, met on the schematic: 24.2551 dB (at least 20) at ss_cold_low; 2 values from 24.255 to 27.339
```

`signoff sim crossings/crossings.toml dcr_loop --corner ff_cold_high`

```
dcr_loop ff_cold_high: crossover_hz=2834.9..3646.4, crossover_phase=-116.28..-111.19, loop_120hz=28.061..30.608, crossover_khz=2.8349..3.6464, pm_deg=63.719..68.808, gain_120hz_db=28.061..30.608
row dcr_crossover, met on the schematic: 3.64643 kHz (at most 5) at ff_cold_high; 2 values from 2.8349 to 3.6464
row dcr_phase_margin, met on the schematic: 63.7192 deg (at least 60) at ff_cold_high; 2 values from 63.719 to 68.808
row dcr_gain_120hz, met on the schematic: 28.0605 dB (at least 20) at ff_cold_high; 2 values from 28.061 to 30.608
```

## noise

`signoff sim crossings/crossings.toml noise --corner ff_hot_low`

```
noise ff_hot_low: passband_kohm=4.9528, out_rms_uv=421.85, in_rms_na=85.175, dcr_share_pct=0.3227, largest_contributor_na=22.711
row noise, missed on the schematic: 85.17519 nA (at most 60) at ff_hot_low
row dcr_noise_share, met on the schematic: 0.3227 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml noise --corner ff_hot_high`

```
noise ff_hot_high: passband_kohm=9.7574, out_rms_uv=562.66, in_rms_na=57.665, dcr_share_pct=0.8262, largest_contributor_na=19.339
row noise, met on the schematic: 57.66548 nA (at most 60) at ff_hot_high
row dcr_noise_share, met on the schematic: 0.8262 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml noise --corner tt_low`

```
noise tt_low: passband_kohm=4.846, out_rms_uv=387.69, in_rms_na=80.002, dcr_share_pct=0.4286, largest_contributor_na=21.419
row noise, missed on the schematic: 80.00204 nA (at most 60) at tt_low
row dcr_noise_share, met on the schematic: 0.4286 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml noise --corner tt_high`

```
noise tt_high: passband_kohm=9.6155, out_rms_uv=528.66, in_rms_na=54.98, dcr_share_pct=0.9861, largest_contributor_na=18.98
row noise, met on the schematic: 54.98027 nA (at most 60) at tt_high
row dcr_noise_share, met on the schematic: 0.9861 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml noise --corner ss_cold_low`

```
noise ss_cold_low: passband_kohm=4.8531, out_rms_uv=343.49, in_rms_na=70.777, dcr_share_pct=0.5022, largest_contributor_na=19.525
row noise, missed on the schematic: 70.77723 nA (at most 60) at ss_cold_low
row dcr_noise_share, met on the schematic: 0.5022 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml noise --corner ff_cold_high`

```
noise ff_cold_high: passband_kohm=9.2655, out_rms_uv=481.32, in_rms_na=51.948, dcr_share_pct=1.5954, largest_contributor_na=17.424
row noise, met on the schematic: 51.94764 nA (at most 60) at ff_cold_high
row dcr_noise_share, met on the schematic: 1.5954 % (at most 10) at ff_cold_high
```

## link

`signoff sim crossings/crossings.toml link --corner ff_hot_low`

```
link ff_hot_low: code=5, eye_mv=89.891, errors=0, bits=127, power_mw=0.9914, latency_bits=1, idle_eye_mv=89.858, ambient_eye_mv=32.482, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 89.891 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.9914 mW (at most 2.5) at ff_hot_low
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, missed on the schematic: 32.482 mV (at least 50) at ff_hot_low
failed with exit code 1: _low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, missed on the schematic: 32.482 mV (at least 50) at ff_hot_low
Not a sign-off. Schematic of rx_bias, rx_ref, rx_dcr, rx_inj, sky130_fd_sc_hd__buf_2 and 1 more; runs in build/signoff/crossings.sim.link/spec
```

`signoff sim crossings/crossings.toml link --corner ff_hot_high`

```
link ff_hot_high: code=0, eye_mv=109.55, errors=0, bits=127, power_mw=0.7682, latency_bits=1, idle_eye_mv=111.16, ambient_eye_mv=26.452, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_high
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row eye_height, met on the schematic: 109.55 mV (at least 50) at ff_hot_high
row power, met on the schematic: 0.7682 mW (at most 2.5) at ff_hot_high
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row ambient_eye, missed on the schematic: 26.452 mV (at least 50) at ff_hot_high
failed with exit code 1: gh
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row ambient_eye, missed on the schematic: 26.452 mV (at least 50) at ff_hot_high
Not a sign-off. Schematic of rx_bias, rx_ref, rx_dcr, rx_inj, sky130_fd_sc_hd__buf_2 and 1 more; runs in build/signoff/crossings.sim.link/spec
```

`signoff sim crossings/crossings.toml link --corner tt_low`

```
link tt_low: code=6, eye_mv=87.989, errors=0, bits=127, power_mw=1.0255, latency_bits=1, idle_eye_mv=87.875, ambient_eye_mv=82.082, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at tt_low
row link_errors, met on the schematic: 0 (at most 0) at tt_low
row link_bits, met on the schematic: 127 (at least 127) at tt_low
row eye_height, met on the schematic: 87.989 mV (at least 50) at tt_low
row power, met on the schematic: 1.0255 mW (at most 2.5) at tt_low
row ambient_errors, met on the schematic: 0 (at most 0) at tt_low
row ambient_bits, met on the schematic: 127 (at least 127) at tt_low
row ambient_eye, met on the schematic: 82.082 mV (at least 50) at tt_low
```

`signoff sim crossings/crossings.toml link --corner tt_high`

```
link tt_high: code=1, eye_mv=180.09, errors=0, bits=127, power_mw=0.7975, latency_bits=1, idle_eye_mv=179.84, ambient_eye_mv=133.66, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at tt_high
row link_errors, met on the schematic: 0 (at most 0) at tt_high
row link_bits, met on the schematic: 127 (at least 127) at tt_high
row eye_height, met on the schematic: 180.092 mV (at least 50) at tt_high
row power, met on the schematic: 0.7975 mW (at most 2.5) at tt_high
row ambient_errors, met on the schematic: 0 (at most 0) at tt_high
row ambient_bits, met on the schematic: 127 (at least 127) at tt_high
row ambient_eye, met on the schematic: 133.662 mV (at least 50) at tt_high
```

`signoff sim crossings/crossings.toml link --corner ss_cold_low`

```
link ss_cold_low: code=7, eye_mv=85.901, errors=0, bits=127, power_mw=0.685, latency_bits=1, idle_eye_mv=85.971, ambient_eye_mv=84.245, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ss_cold_low
row link_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row link_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row eye_height, met on the schematic: 85.901 mV (at least 50) at ss_cold_low
row power, met on the schematic: 0.685 mW (at most 2.5) at ss_cold_low
row ambient_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row ambient_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row ambient_eye, met on the schematic: 84.245 mV (at least 50) at ss_cold_low
```

`signoff sim crossings/crossings.toml link --corner ff_cold_high`

```
link ff_cold_high: code=1, eye_mv=178.07, errors=0, bits=127, power_mw=0.9244, latency_bits=1, idle_eye_mv=178.29, ambient_eye_mv=171.34, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_cold_high
row link_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row link_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row eye_height, met on the schematic: 178.071 mV (at least 50) at ff_cold_high
row power, met on the schematic: 0.9244 mW (at most 2.5) at ff_cold_high
row ambient_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row ambient_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row ambient_eye, met on the schematic: 171.335 mV (at least 50) at ff_cold_high
```

`signoff sim crossings/crossings.toml link --corner ff_hot_low --schematic`

```
link ff_hot_low: code=6, eye_mv=83.571, errors=0, bits=127, power_mw=0.9888, latency_bits=1, idle_eye_mv=83.637, ambient_eye_mv=30.974, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 83.571 mV (at least 50) at ff_hot_low
row power, met on the schematic: 0.9888 mW (at most 2.5) at ff_hot_low
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, missed on the schematic: 30.974 mV (at least 50) at ff_hot_low
failed with exit code 1: st 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, missed on the schematic: 30.974 mV (at least 50) at ff_hot_low
Not a sign-off. Schematic of rx_bias, rx_tia, rx_ref, rx_dcr, rx_ctle and 4 more; runs in build/signoff/crossings.sim.link/spec
```

## offset

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 20 --at temp=27`

```
offset tt_low temp=27.0 mismatch: code=6, bw_mhz=23.323..24.692(sigma 0.394), rt_kohm=17.745..18.239(sigma 0.135), offset_ua=-2.0002..1.9246(sigma 0.884)
offset tt_low temp=27.0: code=6, bw_mhz=24.021, rt_kohm=18.073, offset_ua=-0.0208
row offset_sigma, met on the schematic: 0.8838746 uA (at most 1.5) at tt_low temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: -0.0208 uA (at least -0.5, at most 0.5) at tt_low temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 20 --at temp=27`

```
offset tt_high temp=27.0 mismatch: code=0..1(sigma 0.224), bw_mhz=13.919..16.594(sigma 0.586), rt_kohm=19.947..24.193(sigma 0.921), offset_ua=-1.3251..1.416(sigma 0.554)
offset tt_high temp=27.0: code=1, bw_mhz=16.103, rt_kohm=23.951, offset_ua=0.1031
row offset_sigma, met on the schematic: 0.5540271 uA (at most 1.5) at tt_high temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.1031 uA (at least -0.5, at most 0.5) at tt_high temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_low --samples 0`

```
offset ff_hot_low: code=5, bw_mhz=18.956, rt_kohm=18.545, offset_ua=0.692
row offset_systematic, missed on the schematic: 0.692 uA (at least -0.5, at most 0.5) at ff_hot_low
failed with exit code 1:  code=5, bw_mhz=18.956, rt_kohm=18.545, offset_ua=0.692
row offset_systematic, missed on the schematic: 0.692 uA (at least -0.5, at most 0.5) at ff_hot_low
Not a sign-off. Schematic of rx_bias, rx_ref, rx_dcr, rx_inj, sky130_fd_sc_hd__buf_2 and 1 more; runs in build/signoff/crossings.sim.offset/spec
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_high --samples 0`

```
offset ff_hot_high: code=0, bw_mhz=12.237, rt_kohm=24.633, offset_ua=0.2253
row offset_systematic, met on the schematic: 0.2253 uA (at least -0.5, at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 0`

```
offset tt_low: code=6, bw_mhz=24.021, rt_kohm=18.073, offset_ua=-0.0208
row offset_systematic, met on the schematic: -0.0208 uA (at least -0.5, at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 0`

```
offset tt_high: code=1, bw_mhz=16.103, rt_kohm=23.951, offset_ua=0.1031
row offset_systematic, met on the schematic: 0.1031 uA (at least -0.5, at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml offset --corner ss_cold_low --samples 0`

```
offset ss_cold_low: code=7, bw_mhz=22.411, rt_kohm=17.532, offset_ua=-0.0468
row offset_systematic, met on the schematic: -0.0468 uA (at least -0.5, at most 0.5) at ss_cold_low
```

`signoff sim crossings/crossings.toml offset --corner ff_cold_high --samples 0`

```
offset ff_cold_high: code=1, bw_mhz=15.752, rt_kohm=23.417, offset_ua=0.2479
row offset_systematic, met on the schematic: 0.2479 uA (at least -0.5, at most 0.5) at ff_cold_high
```
