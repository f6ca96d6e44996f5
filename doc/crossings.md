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
tia_loop ff_hot_low: dcr_nominal_ua=0.046766, crossover_hz=7.4375e+07, loop_phase_deg=79.013, pm_deg=79.013, dark_out_v=0.50926, ctle_mean_ua=171.73, ctle_dark_pct=-0.23551
row tia_phase_margin, met on the schematic: 79.0126 deg (at least 50) at ff_hot_low
row tia_dark_headroom, met on the schematic: 0.509264 V (at most 0.65) at ff_hot_low
row ctle_dark_current, met on the schematic: -0.235513 % (at least -4, at most 4) at ff_hot_low
row dcr_nominal_current, met on the schematic: 0.0467661 uA (at most 0.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_high`

```
tia_loop ff_hot_high: dcr_nominal_ua=0.058504, crossover_hz=5.4261e+07, loop_phase_deg=97.277, pm_deg=97.277, dark_out_v=0.49486, ctle_mean_ua=126.9, ctle_dark_pct=-0.27456
row tia_phase_margin, met on the schematic: 97.2772 deg (at least 50) at ff_hot_high
row tia_dark_headroom, met on the schematic: 0.494857 V (at most 0.65) at ff_hot_high
row ctle_dark_current, met on the schematic: -0.274563 % (at least -4, at most 4) at ff_hot_high
row dcr_nominal_current, met on the schematic: 0.0585039 uA (at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_low`

```
tia_loop tt_low: dcr_nominal_ua=0.040301, crossover_hz=8.6469e+07, loop_phase_deg=67.681, pm_deg=67.681, dark_out_v=0.56227, ctle_mean_ua=158.79, ctle_dark_pct=-0.24863
row tia_phase_margin, met on the schematic: 67.6811 deg (at least 50) at tt_low
row tia_dark_headroom, met on the schematic: 0.562268 V (at most 0.65) at tt_low
row ctle_dark_current, met on the schematic: -0.248632 % (at least -4, at most 4) at tt_low
row dcr_nominal_current, met on the schematic: 0.0403014 uA (at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_high`

```
tia_loop tt_high: dcr_nominal_ua=0.049115, crossover_hz=7.1903e+07, loop_phase_deg=80.272, pm_deg=80.272, dark_out_v=0.54958, ctle_mean_ua=117.72, ctle_dark_pct=-0.29208
row tia_phase_margin, met on the schematic: 80.2716 deg (at least 50) at tt_high
row tia_dark_headroom, met on the schematic: 0.54958 V (at most 0.65) at tt_high
row ctle_dark_current, met on the schematic: -0.292083 % (at least -4, at most 4) at tt_high
row dcr_nominal_current, met on the schematic: 0.0491153 uA (at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`

```
tia_loop ss_cold_low: dcr_nominal_ua=0.033191, crossover_hz=8.1519e+07, loop_phase_deg=54.148, pm_deg=54.148, dark_out_v=0.61236, ctle_mean_ua=130.59, ctle_dark_pct=-5.1255
row tia_phase_margin, met on the schematic: 54.1479 deg (at least 50) at ss_cold_low
row tia_dark_headroom, met on the schematic: 0.612358 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -5.12548 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low
failed with exit code 1: he schematic: -5.12548 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low
Not a sign-off. Schematic of rx_bias, sky130_fd_sc_hd__buf_2, rx_inj, rx_ref, rx_dcr and 1 more; runs in build/signoff/crossings.sim.tia_loop/spec
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_high`

```
tia_loop ff_cold_high: dcr_nominal_ua=0.048181, crossover_hz=8.2914e+07, loop_phase_deg=83.016, pm_deg=83.016, dark_out_v=0.58467, ctle_mean_ua=104.66, ctle_dark_pct=-0.24904
row tia_phase_margin, met on the schematic: 83.0156 deg (at least 50) at ff_cold_high
row tia_dark_headroom, met on the schematic: 0.584668 V (at most 0.65) at ff_cold_high
row ctle_dark_current, met on the schematic: -0.249044 % (at least -4, at most 4) at ff_cold_high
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
trim ff_hot_low: code=5, bw_mhz=18.961, flat_db=0.332
row eq_bandwidth, met on the schematic: 18.9613 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.332 dB (at most 2) at ff_hot_low
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_high`

```
trim ff_hot_high: code=0, bw_mhz=12.24, flat_db=0.3074
row eq_bandwidth, met on the schematic: 12.2403 MHz (at least 10) at ff_hot_high
row eq_flatness, met on the schematic: 0.3074 dB (at most 2) at ff_hot_high
```

`signoff sim crossings/crossings.toml trim --corner tt_low`

```
trim tt_low: code=6, bw_mhz=24.022, flat_db=0.1391
row eq_bandwidth, met on the schematic: 24.0218 MHz (at least 10) at tt_low
row eq_flatness, met on the schematic: 0.1391 dB (at most 2) at tt_low
```

`signoff sim crossings/crossings.toml trim --corner tt_high`

```
trim tt_high: code=1, bw_mhz=16.104, flat_db=0.6093
row eq_bandwidth, met on the schematic: 16.1038 MHz (at least 10) at tt_high
row eq_flatness, met on the schematic: 0.6093 dB (at most 2) at tt_high
```

`signoff sim crossings/crossings.toml trim --corner ss_cold_low`

```
trim ss_cold_low: code=7, bw_mhz=22.416, flat_db=0.5598
row eq_bandwidth, met on the schematic: 22.4165 MHz (at least 10) at ss_cold_low
row eq_flatness, met on the schematic: 0.5598 dB (at most 2) at ss_cold_low
```

`signoff sim crossings/crossings.toml trim --corner ff_cold_high`

```
trim ff_cold_high: code=1, bw_mhz=15.751, flat_db=0.4819
row eq_bandwidth, met on the schematic: 15.7513 MHz (at least 10) at ff_cold_high
row eq_flatness, met on the schematic: 0.4819 dB (at most 2) at ff_cold_high
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_low --schematic`

```
trim ff_hot_low: code=6, bw_mhz=21.162, flat_db=0.2797
row eq_bandwidth, met on the schematic: 21.1622 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.2797 dB (at most 2) at ff_hot_low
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
model ff_hot_low: code=5, bw_mhz=19.372, chain_bw_mhz=18.961, bw_err_pct=2.1673, bw_error_signed_pct=2.1673, tia_rt_kohm=18.87, tia_f0_mhz=95.392, tia_q=0.673, ref_pole_khz=12.816, ref_coupling_pct=0.3129, ctle_gain=0.2569, zero_khz=510.25, zero_err_pct=2.0498, pair_mhz=39.976, pair_q=0.4322, third_pole_mhz=243.05, peaking_db=33.075, noise_na=88.906, slicer_noise_mv=0.3978, input_noise_na=752.73, offset_ctle_ua_per_mv=0.05299, offset_slicer_ua_per_mv=0.20626, sens_uapp=7.5809, sens_ambient_uapp=22.192, input_noise_ambient_na=1259.2, shot_noise_na=1965.7, servo_noise_model_na=9.7608, servo_noise_sim_na=19.985
row model_agreement, met on the schematic: 2.1673 % (at most 10) at ff_hot_low
row model_sensitivity, missed on the schematic: 7.5809 uA (at most 3) at ff_hot_low
row model_zero, met on the schematic: 2.0498 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml model --corner ff_hot_high`

```
model ff_hot_high: code=0, bw_mhz=12.431, chain_bw_mhz=12.24, bw_err_pct=1.5612, bw_error_signed_pct=1.5612, tia_rt_kohm=24.823, tia_f0_mhz=74.274, tia_q=0.422, ref_pole_khz=7.4778, ref_coupling_pct=0.2872, ctle_gain=0.3937, zero_khz=479.21, zero_err_pct=4.1583, pair_mhz=26.495, pair_q=0.4046, third_pole_mhz=181.3, peaking_db=28.998, noise_na=56.041, slicer_noise_mv=0.3978, input_noise_na=282.08, offset_ctle_ua_per_mv=0.04028, offset_slicer_ua_per_mv=0.10232, sens_uapp=2.7772, sens_ambient_uapp=10.083, input_noise_ambient_na=520.57, shot_noise_na=924.12, servo_noise_model_na=9.1023, servo_noise_sim_na=17.042
row model_agreement, met on the schematic: 1.5612 % (at most 10) at ff_hot_high
row model_sensitivity, met on the schematic: 2.7772 uA (at most 3) at ff_hot_high
row model_zero, met on the schematic: 4.1583 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml model --corner tt_low`

```
model tt_low: code=6, bw_mhz=24.628, chain_bw_mhz=24.022, bw_err_pct=2.5215, bw_error_signed_pct=2.5215, tia_rt_kohm=18.216, tia_f0_mhz=93.646, tia_q=0.8241, ref_pole_khz=12.828, ref_coupling_pct=0.2991, ctle_gain=0.2501, zero_khz=495.98, zero_err_pct=0.8045, pair_mhz=45.082, pair_q=0.4443, third_pole_mhz=225.66, peaking_db=34.867, noise_na=84.871, slicer_noise_mv=0.3642, input_noise_na=928.74, offset_ctle_ua_per_mv=0.0549, offset_slicer_ua_per_mv=0.21952, sens_uapp=9.5617, sens_ambient_uapp=28.627, input_noise_ambient_na=1542.9, shot_noise_na=2586.2, servo_noise_model_na=9.3, servo_noise_sim_na=20.044
row model_agreement, met on the schematic: 2.5215 % (at most 10) at tt_low
row model_sensitivity, missed on the schematic: 9.5617 uA (at most 3) at tt_low
row model_zero, met on the schematic: 0.8045 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml model --corner tt_high`

```
model tt_high: code=1, bw_mhz=16.334, chain_bw_mhz=16.104, bw_err_pct=1.4328, bw_error_signed_pct=1.4328, tia_rt_kohm=24.247, tia_f0_mhz=83.724, tia_q=0.6339, ref_pole_khz=7.4843, ref_coupling_pct=0.281, ctle_gain=0.381, zero_khz=461.47, zero_err_pct=7.7068, pair_mhz=30.168, pair_q=0.4197, third_pole_mhz=170.17, peaking_db=31.018, noise_na=53.914, slicer_noise_mv=0.3642, input_noise_na=367.48, offset_ctle_ua_per_mv=0.04124, offset_slicer_ua_per_mv=0.10823, sens_uapp=3.6759, sens_ambient_uapp=13.723, input_noise_ambient_na=672.73, shot_noise_na=1277.3, servo_noise_model_na=8.66, servo_noise_sim_na=17.062
row model_agreement, met on the schematic: 1.4328 % (at most 10) at tt_high
row model_sensitivity, missed on the schematic: 3.6759 uA (at most 3) at tt_high
row model_zero, met on the schematic: 7.7068 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml model --corner ss_cold_low`

```
model ss_cold_low: code=7, bw_mhz=23.188, chain_bw_mhz=22.416, bw_err_pct=3.4432, bw_error_signed_pct=3.4432, tia_rt_kohm=17.681, tia_f0_mhz=82.294, tia_q=1.0614, ref_pole_khz=12.833, ref_coupling_pct=0.3001, ctle_gain=0.267, zero_khz=529.63, zero_err_pct=5.9252, pair_mhz=45.816, pair_q=0.4396, third_pole_mhz=200.65, peaking_db=34.24, noise_na=76.385, slicer_noise_mv=0.3344, input_noise_na=995.21, offset_ctle_ua_per_mv=0.05656, offset_slicer_ua_per_mv=0.21179, sens_uapp=10.345, sens_ambient_uapp=31.081, input_noise_ambient_na=1615.5, shot_noise_na=2842.7, servo_noise_model_na=8.8485, servo_noise_sim_na=19.84
row model_agreement, met on the schematic: 3.4432 % (at most 10) at ss_cold_low
row model_sensitivity, missed on the schematic: 10.3452 uA (at most 3) at ss_cold_low
row model_zero, met on the schematic: 5.9252 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml model --corner ff_cold_high`

```
model ff_cold_high: code=1, bw_mhz=15.956, chain_bw_mhz=15.751, bw_err_pct=1.2969, bw_error_signed_pct=1.2969, tia_rt_kohm=24.226, tia_f0_mhz=98.141, tia_q=0.6099, ref_pole_khz=7.4808, ref_coupling_pct=0.2858, ctle_gain=0.3734, zero_khz=469.55, zero_err_pct=6.0891, pair_mhz=29.977, pair_q=0.4229, third_pole_mhz=203.11, peaking_db=30.933, noise_na=50.715, slicer_noise_mv=0.3344, input_noise_na=334.29, offset_ctle_ua_per_mv=0.04128, offset_slicer_ua_per_mv=0.11056, sens_uapp=3.3661, sens_ambient_uapp=13.698, input_noise_ambient_na=632.76, shot_noise_na=1294.6, servo_noise_model_na=8.2499, servo_noise_sim_na=16.682
row model_agreement, met on the schematic: 1.2969 % (at most 10) at ff_cold_high
row model_sensitivity, missed on the schematic: 3.3661 uA (at most 3) at ff_cold_high
row model_zero, met on the schematic: 6.0891 % (at most 10) at ff_cold_high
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
noise ff_hot_low: passband_kohm=4.9532, out_rms_uv=422.18, in_rms_na=85.235, dcr_share_pct=0.4794, largest_contributor_na=22.712
row noise, missed on the schematic: 85.23454 nA (at most 60) at ff_hot_low
row dcr_noise_share, met on the schematic: 0.4794 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml noise --corner ff_hot_high`

```
noise ff_hot_high: passband_kohm=9.7606, out_rms_uv=563.98, in_rms_na=57.781, dcr_share_pct=1.2505, largest_contributor_na=19.343
row noise, met on the schematic: 57.7811 nA (at most 60) at ff_hot_high
row dcr_noise_share, met on the schematic: 1.2505 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml noise --corner tt_low`

```
noise tt_low: passband_kohm=4.846, out_rms_uv=387.74, in_rms_na=80.012, dcr_share_pct=0.462, largest_contributor_na=21.419
row noise, missed on the schematic: 80.01223 nA (at most 60) at tt_low
row dcr_noise_share, met on the schematic: 0.462 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml noise --corner tt_high`

```
noise tt_high: passband_kohm=9.616, out_rms_uv=529.32, in_rms_na=55.046, dcr_share_pct=1.2344, largest_contributor_na=18.98
row noise, met on the schematic: 55.04598 nA (at most 60) at tt_high
row dcr_noise_share, met on the schematic: 1.2344 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml noise --corner ss_cold_low`

```
noise ss_cold_low: passband_kohm=4.8529, out_rms_uv=343.37, in_rms_na=70.756, dcr_share_pct=0.4427, largest_contributor_na=19.525
row noise, missed on the schematic: 70.75623 nA (at most 60) at ss_cold_low
row dcr_noise_share, met on the schematic: 0.4427 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml noise --corner ff_cold_high`

```
noise ff_cold_high: passband_kohm=9.2652, out_rms_uv=480.58, in_rms_na=51.869, dcr_share_pct=1.3028, largest_contributor_na=17.424
row noise, met on the schematic: 51.86943 nA (at most 60) at ff_cold_high
row dcr_noise_share, met on the schematic: 1.3028 % (at most 10) at ff_cold_high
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
