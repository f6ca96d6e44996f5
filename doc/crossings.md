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
tia_loop ff_hot_low: crossover_hz=6.1896e+07..8.9991e+07, loop_phase_deg=72.614..80.717, dcr_nominal_ua=0.046766, dark_out_v=0.50926, ctle_mean_ua=248.01, ctle_dark_pct=-0.25184, pm_mean_deg=80.717, pm_dark_deg=72.614, pm_test_deg=73.413, pm_deg=72.614
tia_loop ff_hot_low range=1: crossover_hz=7.7297e+07..8.9991e+07, loop_phase_deg=68.027..80.808, dcr_nominal_ua=0.046766, dark_out_v=0.50926, ctle_mean_ua=248.01, ctle_dark_pct=-0.25184, pm_mean_deg=80.808, pm_dark_deg=68.027, pm_test_deg=73.413, pm_deg=68.027
row tia_phase_margin, met on the schematic: 72.6136 deg (at least 50) at ff_hot_low
row tia_dark_headroom, met on the schematic: 0.509264 V (at most 0.65) at ff_hot_low
row ctle_dark_current, met on the schematic: -0.251844 % (at least -4, at most 4) at ff_hot_low
row dcr_nominal_current, met on the schematic: 0.0467661 uA (at most 0.5) at ff_hot_low
row rgb_tia_phase_margin, met on the schematic: 68.0267 deg (at least 50) at ff_hot_low range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0467661 uA (at most 0.5) at ff_hot_low range=1
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_hot_high`

```
tia_loop ff_hot_high: crossover_hz=4.5677e+07..7.6196e+07, loop_phase_deg=80.145..96.78, dcr_nominal_ua=0.058504, dark_out_v=0.49486, ctle_mean_ua=183.29, ctle_dark_pct=-0.29161, pm_mean_deg=96.78, pm_dark_deg=82.841, pm_test_deg=80.145, pm_deg=80.145
tia_loop ff_hot_high range=1: crossover_hz=5.5587e+07..7.6196e+07, loop_phase_deg=75.636..98.462, dcr_nominal_ua=0.058504, dark_out_v=0.49486, ctle_mean_ua=183.29, ctle_dark_pct=-0.2916, pm_mean_deg=98.462, pm_dark_deg=75.636, pm_test_deg=80.145, pm_deg=75.636
row tia_phase_margin, met on the schematic: 80.1452 deg (at least 50) at ff_hot_high
row tia_dark_headroom, met on the schematic: 0.494857 V (at most 0.65) at ff_hot_high
row ctle_dark_current, met on the schematic: -0.291605 % (at least -4, at most 4) at ff_hot_high
row dcr_nominal_current, met on the schematic: 0.0585039 uA (at most 0.5) at ff_hot_high
row rgb_tia_phase_margin, met on the schematic: 75.636 deg (at least 50) at ff_hot_high range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0585039 uA (at most 0.5) at ff_hot_high range=1
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_low`

```
tia_loop tt_low: crossover_hz=7.0793e+07..9.9081e+07, loop_phase_deg=67.157..72.938, dcr_nominal_ua=0.040301, dark_out_v=0.56227, ctle_mean_ua=229.3, ctle_dark_pct=-0.26518, pm_mean_deg=72.938, pm_dark_deg=68.66, pm_test_deg=67.157, pm_deg=67.157
tia_loop tt_low range=1: crossover_hz=9.0054e+07..9.9081e+07, loop_phase_deg=61.792..68.365, dcr_nominal_ua=0.040301, dark_out_v=0.56227, ctle_mean_ua=229.3, ctle_dark_pct=-0.26518, pm_mean_deg=68.365, pm_dark_deg=61.792, pm_test_deg=67.157, pm_deg=61.792
row tia_phase_margin, met on the schematic: 67.157 deg (at least 50) at tt_low
row tia_dark_headroom, met on the schematic: 0.562268 V (at most 0.65) at tt_low
row ctle_dark_current, met on the schematic: -0.26518 % (at least -4, at most 4) at tt_low
row dcr_nominal_current, met on the schematic: 0.0403014 uA (at most 0.5) at tt_low
row rgb_tia_phase_margin, met on the schematic: 61.7919 deg (at least 50) at tt_low range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0403014 uA (at most 0.5) at tt_low range=1
```

`signoff sim crossings/crossings.toml tia_loop --corner tt_high`

```
tia_loop tt_high: crossover_hz=5.8542e+07..8.3493e+07, loop_phase_deg=74.327..86.041, dcr_nominal_ua=0.049115, dark_out_v=0.54958, ctle_mean_ua=170, ctle_dark_pct=-0.30967, pm_mean_deg=86.041, pm_dark_deg=79.627, pm_test_deg=74.327, pm_deg=74.327
tia_loop tt_high range=1: crossover_hz=7.2203e+07..8.3493e+07, loop_phase_deg=70.024..80.224, dcr_nominal_ua=0.049115, dark_out_v=0.54958, ctle_mean_ua=170, ctle_dark_pct=-0.30967, pm_mean_deg=80.224, pm_dark_deg=70.024, pm_test_deg=74.327, pm_deg=70.024
row tia_phase_margin, met on the schematic: 74.3273 deg (at least 50) at tt_high
row tia_dark_headroom, met on the schematic: 0.54958 V (at most 0.65) at tt_high
row ctle_dark_current, met on the schematic: -0.309675 % (at least -4, at most 4) at tt_high
row dcr_nominal_current, met on the schematic: 0.0491153 uA (at most 0.5) at tt_high
row rgb_tia_phase_margin, met on the schematic: 70.0237 deg (at least 50) at tt_high range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0491153 uA (at most 0.5) at tt_high range=1
```

`signoff sim crossings/crossings.toml tia_loop --corner ss_cold_low`

```
tia_loop ss_cold_low: crossover_hz=6.2828e+07..7.096e+07, loop_phase_deg=52.204..61.279, dcr_nominal_ua=0.033191, dark_out_v=0.61236, ctle_mean_ua=188.46, ctle_dark_pct=-6.7246, pm_mean_deg=61.279, pm_dark_deg=59.608, pm_test_deg=52.204, pm_deg=52.204
tia_loop ss_cold_low range=1: crossover_hz=6.9098e+07..8.4888e+07, loop_phase_deg=52.204..53.229, dcr_nominal_ua=0.033191, dark_out_v=0.61236, ctle_mean_ua=188.46, ctle_dark_pct=-6.7246, pm_mean_deg=53.229, pm_dark_deg=52.415, pm_test_deg=52.204, pm_deg=52.204
row tia_phase_margin, met on the schematic: 52.2042 deg (at least 50) at ss_cold_low
row tia_dark_headroom, met on the schematic: 0.612358 V (at most 0.65) at ss_cold_low
row ctle_dark_current, missed on the schematic: -6.72462 % (at least -4, at most 4) at ss_cold_low
row dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low
row rgb_tia_phase_margin, met on the schematic: 52.2042 deg (at least 50) at ss_cold_low range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low range=1
failed with exit code 1: ic: 52.2042 deg (at least 50) at ss_cold_low range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0331914 uA (at most 0.5) at ss_cold_low range=1
Not a sign-off. Schematic of rx_bias, sky130_fd_sc_hd__buf_2, rx_inj, rx_ref, rx_dcr and 1 more; runs in build/signoff/crossings.sim.tia_loop/spec
```

`signoff sim crossings/crossings.toml tia_loop --corner ff_cold_high`

```
tia_loop ff_cold_high: crossover_hz=6.5977e+07..9.2829e+07, loop_phase_deg=81.104..91.091, dcr_nominal_ua=0.048181, dark_out_v=0.58467, ctle_mean_ua=151.14, ctle_dark_pct=-0.26193, pm_mean_deg=91.091, pm_dark_deg=86.793, pm_test_deg=81.104, pm_deg=81.104
tia_loop ff_cold_high range=1: crossover_hz=8.0397e+07..9.2829e+07, loop_phase_deg=77.113..84.024, dcr_nominal_ua=0.048181, dark_out_v=0.58467, ctle_mean_ua=151.14, ctle_dark_pct=-0.26193, pm_mean_deg=84.024, pm_dark_deg=77.113, pm_test_deg=81.104, pm_deg=77.113
row tia_phase_margin, met on the schematic: 81.104 deg (at least 50) at ff_cold_high
row tia_dark_headroom, met on the schematic: 0.584668 V (at most 0.65) at ff_cold_high
row ctle_dark_current, met on the schematic: -0.261932 % (at least -4, at most 4) at ff_cold_high
row dcr_nominal_current, met on the schematic: 0.0481806 uA (at most 0.5) at ff_cold_high
row rgb_tia_phase_margin, met on the schematic: 77.1134 deg (at least 50) at ff_cold_high range=1
row rgb_dcr_nominal_current, met on the schematic: 0.0481806 uA (at most 0.5) at ff_cold_high range=1
```

## bias_start

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_low`

```
bias_start ff_hot_low: ctle_live_ua=247.43, tia_live_ua=288.33, dcr_live_ua=81.117, fast_ramp_us=2.1522, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.15218 us (at most 5) at ff_hot_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_hot_high`

```
bias_start ff_hot_high: ctle_live_ua=182.74, tia_live_ua=227.21, dcr_live_ua=63.321, fast_ramp_us=2.803, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.80301 us (at most 5) at ff_hot_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_hot_high
```

`signoff sim crossings/crossings.toml bias_start --corner tt_low`

```
bias_start tt_low: ctle_live_ua=228.93, tia_live_ua=268.78, dcr_live_ua=76.226, fast_ramp_us=2.0895, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.0895 us (at most 5) at tt_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_low
```

`signoff sim crossings/crossings.toml bias_start --corner tt_high`

```
bias_start tt_high: ctle_live_ua=169.6, tia_live_ua=212.34, dcr_live_ua=59.432, fast_ramp_us=2.7508, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.75081 us (at most 5) at tt_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at tt_high
```

`signoff sim crossings/crossings.toml bias_start --corner ss_cold_low`

```
bias_start ss_cold_low: ctle_live_ua=187.51, tia_live_ua=185.8, dcr_live_ua=57.532, fast_ramp_us=2.2787, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.27874 us (at most 5) at ss_cold_low
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ss_cold_low
```

`signoff sim crossings/crossings.toml bias_start --corner ff_cold_high`

```
bias_start ff_cold_high: ctle_live_ua=150.89, tia_live_ua=238.97, dcr_live_ua=66.713, fast_ramp_us=2.6389, slow_ramp_us=0
row startup_fast_ramp, met on the schematic: 2.63895 us (at most 5) at ff_cold_high
row startup_slow_ramp, met on the schematic: 0 us (at most 5) at ff_cold_high
```

## ctle_peak

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low`

```
ctle_peak ff_hot_low: input_cm_v=0.31898, supply_ua=248.02, out_cm_v=0.47481, pair_vsd_v=0.25042, cascode_vsd_v=0.19557, dc_gain_code0=0.31002, dc_gain_code1=0.28229, dc_gain_code2=0.25715, dc_gain_code3=0.238, zero_hz=6.1087e+05, mid_zero_khz=610.87, dc_gain_code4=0.21611, dc_gain_code5=0.20261, dc_gain_code6=0.18966, dc_gain_code7=0.1793, peaking_db=26.789, dc_gain_least=0.1793, dc_gain_most=0.31002
ctle_peak ff_hot_low range=1: input_cm_v=0.31898, supply_ua=248.02, out_cm_v=0.47481, pair_vsd_v=0.25042, cascode_vsd_v=0.19557, dc_gain_code0=0.31002, dc_gain_code1=0.28229, dc_gain_code2=0.25715, dc_gain_code3=0.238, zero_hz=6.0328e+06, mid_zero_khz=6032.8, dc_gain_code4=0.21611, dc_gain_code5=0.20261, dc_gain_code6=0.18966, dc_gain_code7=0.1793, peaking_db=19.234, dc_gain_least=0.1793, dc_gain_most=0.31002
row ctle_peaking, met on the schematic: 26.7887 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.179302 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.310024 (at most 0.6) at ff_hot_low
row ctle_peaking_margin, met on the schematic: 26.7887 dB (at least 26.5) at ff_hot_low
row rgb_peaking, met on the schematic: 19.2342 dB (at least 12, at most 24) at ff_hot_low range=1
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_high`

```
ctle_peak ff_hot_high: input_cm_v=0.24162, supply_ua=183.29, out_cm_v=0.4671, pair_vsd_v=0.17871, cascode_vsd_v=0.18187, dc_gain_code0=0.29804, dc_gain_code1=0.2741, dc_gain_code2=0.2506, dc_gain_code3=0.23362, zero_hz=3.6115e+05, mid_zero_khz=361.15, dc_gain_code4=0.21135, dc_gain_code5=0.19928, dc_gain_code6=0.18683, dc_gain_code7=0.17743, peaking_db=26.942, dc_gain_least=0.17743, dc_gain_most=0.29804
ctle_peak ff_hot_high range=1: input_cm_v=0.24162, supply_ua=183.29, out_cm_v=0.4671, pair_vsd_v=0.17871, cascode_vsd_v=0.18187, dc_gain_code0=0.29804, dc_gain_code1=0.2741, dc_gain_code2=0.2506, dc_gain_code3=0.23362, zero_hz=3.8174e+06, mid_zero_khz=3817.4, dc_gain_code4=0.21135, dc_gain_code5=0.19928, dc_gain_code6=0.18683, dc_gain_code7=0.17743, peaking_db=19.488, dc_gain_least=0.17743, dc_gain_most=0.29804
row ctle_peaking, met on the schematic: 26.9416 dB (at least 26) at ff_hot_high
row ctle_dc_gain_least, met on the schematic: 0.177433 (at least 0.15) at ff_hot_high
row ctle_dc_gain_most, met on the schematic: 0.298042 (at most 0.6) at ff_hot_high
row ctle_peaking_margin, met on the schematic: 26.9416 dB (at least 26.5) at ff_hot_high
row rgb_peaking, met on the schematic: 19.4879 dB (at least 12, at most 24) at ff_hot_high range=1
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_low`

```
ctle_peak tt_low: input_cm_v=0.37958, supply_ua=229.3, out_cm_v=0.42221, pair_vsd_v=0.32977, cascode_vsd_v=0.39875, dc_gain_code0=0.33207, dc_gain_code1=0.29954, dc_gain_code2=0.27195, dc_gain_code3=0.24999, zero_hz=6.4224e+05, mid_zero_khz=642.24, dc_gain_code4=0.22761, dc_gain_code5=0.21222, dc_gain_code6=0.19833, dc_gain_code7=0.18667, peaking_db=27.364, dc_gain_least=0.18667, dc_gain_most=0.33207
ctle_peak tt_low range=1: input_cm_v=0.37958, supply_ua=229.3, out_cm_v=0.42221, pair_vsd_v=0.32977, cascode_vsd_v=0.39875, dc_gain_code0=0.33207, dc_gain_code1=0.29954, dc_gain_code2=0.27195, dc_gain_code3=0.24999, zero_hz=6.2118e+06, mid_zero_khz=6211.8, dc_gain_code4=0.22761, dc_gain_code5=0.21222, dc_gain_code6=0.19833, dc_gain_code7=0.18667, peaking_db=20.148, dc_gain_least=0.18667, dc_gain_most=0.33207
row ctle_peaking, met on the schematic: 27.3636 dB (at least 26) at tt_low
row ctle_dc_gain_least, met on the schematic: 0.186673 (at least 0.15) at tt_low
row ctle_dc_gain_most, met on the schematic: 0.332067 (at most 0.6) at tt_low
row ctle_peaking_margin, met on the schematic: 27.3636 dB (at least 26.5) at tt_low
row rgb_peaking, met on the schematic: 20.1485 dB (at least 12, at most 24) at tt_low range=1
```

`signoff sim crossings/crossings.toml ctle_peak --corner tt_high`

```
ctle_peak tt_high: input_cm_v=0.30595, supply_ua=170, out_cm_v=0.41691, pair_vsd_v=0.25976, cascode_vsd_v=0.38569, dc_gain_code0=0.32598, dc_gain_code1=0.29554, dc_gain_code2=0.26865, dc_gain_code3=0.24784, zero_hz=3.823e+05, mid_zero_khz=382.3, dc_gain_code4=0.2251, dc_gain_code5=0.21046, dc_gain_code6=0.19675, dc_gain_code7=0.18559, peaking_db=27.546, dc_gain_least=0.18559, dc_gain_most=0.32598
ctle_peak tt_high range=1: input_cm_v=0.30595, supply_ua=170, out_cm_v=0.41691, pair_vsd_v=0.25976, cascode_vsd_v=0.38569, dc_gain_code0=0.32598, dc_gain_code1=0.29554, dc_gain_code2=0.26865, dc_gain_code3=0.24784, zero_hz=3.9662e+06, mid_zero_khz=3966.2, dc_gain_code4=0.2251, dc_gain_code5=0.21046, dc_gain_code6=0.19675, dc_gain_code7=0.18558, peaking_db=20.631, dc_gain_least=0.18558, dc_gain_most=0.32598
row ctle_peaking, met on the schematic: 27.546 dB (at least 26) at tt_high
row ctle_dc_gain_least, met on the schematic: 0.185586 (at least 0.15) at tt_high
row ctle_dc_gain_most, met on the schematic: 0.325975 (at most 0.6) at tt_high
row ctle_peaking_margin, met on the schematic: 27.546 dB (at least 26.5) at tt_high
row rgb_peaking, met on the schematic: 20.6313 dB (at least 12, at most 24) at tt_high range=1
```

`signoff sim crossings/crossings.toml ctle_peak --corner ss_cold_low`

```
ctle_peak ss_cold_low: input_cm_v=0.4349, supply_ua=188.47, out_cm_v=0.3372, pair_vsd_v=0.39716, cascode_vsd_v=0.60737, dc_gain_code0=0.3676, dc_gain_code1=0.33104, dc_gain_code2=0.30193, dc_gain_code3=0.27774, zero_hz=7.1681e+05, mid_zero_khz=716.82, dc_gain_code4=0.25568, dc_gain_code5=0.2388, dc_gain_code6=0.22441, dc_gain_code7=0.21177, peaking_db=26.439, dc_gain_least=0.21177, dc_gain_most=0.3676
ctle_peak ss_cold_low range=1: input_cm_v=0.4349, supply_ua=188.47, out_cm_v=0.3372, pair_vsd_v=0.39716, cascode_vsd_v=0.60737, dc_gain_code0=0.3676, dc_gain_code1=0.33104, dc_gain_code2=0.30193, dc_gain_code3=0.27774, zero_hz=6.2354e+06, mid_zero_khz=6235.4, dc_gain_code4=0.25568, dc_gain_code5=0.23879, dc_gain_code6=0.22441, dc_gain_code7=0.21177, peaking_db=19.96, dc_gain_least=0.21177, dc_gain_most=0.3676
row ctle_peaking, met on the schematic: 26.4392 dB (at least 26) at ss_cold_low
row ctle_dc_gain_least, met on the schematic: 0.211771 (at least 0.15) at ss_cold_low
row ctle_dc_gain_most, met on the schematic: 0.367597 (at most 0.6) at ss_cold_low
row ctle_peaking_margin, missed on the schematic: 26.4392 dB (at least 26.5) at ss_cold_low
row rgb_peaking, met on the schematic: 19.9603 dB (at least 12, at most 24) at ss_cold_low range=1
failed with exit code 1:  schematic: 26.4392 dB (at least 26.5) at ss_cold_low
row rgb_peaking, met on the schematic: 19.9603 dB (at least 12, at most 24) at ss_cold_low range=1
Not a sign-off. Schematic of rx_bias, rx_ref, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4; runs in build/signoff/crossings.sim.ctle_peak/spec
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_cold_high`

```
ctle_peak ff_cold_high: input_cm_v=0.34196, supply_ua=151.14, out_cm_v=0.36666, pair_vsd_v=0.31004, cascode_vsd_v=0.47439, dc_gain_code0=0.32635, dc_gain_code1=0.29223, dc_gain_code2=0.26453, dc_gain_code3=0.24185, zero_hz=3.8644e+05, mid_zero_khz=386.44, dc_gain_code4=0.2205, dc_gain_code5=0.20465, dc_gain_code6=0.19091, dc_gain_code7=0.17902, peaking_db=27.514, dc_gain_least=0.17902, dc_gain_most=0.32635
ctle_peak ff_cold_high range=1: input_cm_v=0.34196, supply_ua=151.14, out_cm_v=0.36666, pair_vsd_v=0.31004, cascode_vsd_v=0.47439, dc_gain_code0=0.32635, dc_gain_code1=0.29223, dc_gain_code2=0.26453, dc_gain_code3=0.24185, zero_hz=4.0927e+06, mid_zero_khz=4092.7, dc_gain_code4=0.2205, dc_gain_code5=0.20465, dc_gain_code6=0.19091, dc_gain_code7=0.17902, peaking_db=20.472, dc_gain_least=0.17902, dc_gain_most=0.32635
row ctle_peaking, met on the schematic: 27.5144 dB (at least 26) at ff_cold_high
row ctle_dc_gain_least, met on the schematic: 0.17902 (at least 0.15) at ff_cold_high
row ctle_dc_gain_most, met on the schematic: 0.326349 (at most 0.6) at ff_cold_high
row ctle_peaking_margin, met on the schematic: 27.5144 dB (at least 26.5) at ff_cold_high
row rgb_peaking, met on the schematic: 20.4723 dB (at least 12, at most 24) at ff_cold_high range=1
```

`signoff sim crossings/crossings.toml ctle_peak --corner ff_hot_low --schematic`

```
ctle_peak ff_hot_low: input_cm_v=0.31955, supply_ua=247.88, out_cm_v=0.45947, pair_vsd_v=0.25225, cascode_vsd_v=0.20985, dc_gain_code0=0.30523, dc_gain_code1=0.27733, dc_gain_code2=0.25214, dc_gain_code3=0.23302, zero_hz=6.5861e+05, mid_zero_khz=658.61, dc_gain_code4=0.21283, dc_gain_code5=0.19923, dc_gain_code6=0.18621, dc_gain_code7=0.17583, peaking_db=27.09, dc_gain_least=0.17583, dc_gain_most=0.30523
ctle_peak ff_hot_low range=1: input_cm_v=0.31955, supply_ua=247.88, out_cm_v=0.45947, pair_vsd_v=0.25225, cascode_vsd_v=0.20985, dc_gain_code0=0.30524, dc_gain_code1=0.27734, dc_gain_code2=0.25215, dc_gain_code3=0.23303, zero_hz=7.3695e+06, mid_zero_khz=7369.5, dc_gain_code4=0.21284, dc_gain_code5=0.19923, dc_gain_code6=0.18622, dc_gain_code7=0.17584, peaking_db=19.587, dc_gain_least=0.17584, dc_gain_most=0.30524
row ctle_peaking, met on the schematic: 27.0903 dB (at least 26) at ff_hot_low
row ctle_dc_gain_least, met on the schematic: 0.175835 (at least 0.15) at ff_hot_low
row ctle_dc_gain_most, met on the schematic: 0.30523 (at most 0.6) at ff_hot_low
row ctle_peaking_margin, met on the schematic: 27.0903 dB (at least 26.5) at ff_hot_low
row rgb_peaking, met on the schematic: 19.5874 dB (at least 12, at most 24) at ff_hot_low range=1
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
trim ff_hot_low: code=6, bw_mhz=12.255, flat_db=0.3875
trim ff_hot_low range=1: code=6, bw_mhz=15.908, flat_db=0.1493
row eq_bandwidth, met on the schematic: 12.2549 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.3875 dB (at most 2) at ff_hot_low
row eq_bandwidth_most, met on the schematic: 12.2549 MHz (at most 16) at ff_hot_low
row rgb_bandwidth, met on the schematic: 15.9079 MHz (at least 10) at ff_hot_low range=1
row rgb_flatness, met on the schematic: 0.1493 dB (at most 2) at ff_hot_low range=1
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_high`

```
trim ff_hot_high: code=0, bw_mhz=12.097, flat_db=0.6227
trim ff_hot_high range=1: code=0, bw_mhz=23.508, flat_db=0.0731
row eq_bandwidth, met on the schematic: 12.0971 MHz (at least 10) at ff_hot_high
row eq_flatness, met on the schematic: 0.6227 dB (at most 2) at ff_hot_high
row eq_bandwidth_most, met on the schematic: 12.0971 MHz (at most 16) at ff_hot_high
row rgb_bandwidth, met on the schematic: 23.5079 MHz (at least 10) at ff_hot_high range=1
row rgb_flatness, met on the schematic: 0.0731 dB (at most 2) at ff_hot_high range=1
```

`signoff sim crossings/crossings.toml trim --corner tt_low`

```
trim tt_low: code=6, bw_mhz=12.585, flat_db=0.476
trim tt_low range=1: code=7, bw_mhz=16.346, flat_db=0.1328
row eq_bandwidth, met on the schematic: 12.5849 MHz (at least 10) at tt_low
row eq_flatness, met on the schematic: 0.476 dB (at most 2) at tt_low
row eq_bandwidth_most, met on the schematic: 12.5849 MHz (at most 16) at tt_low
row rgb_bandwidth, met on the schematic: 16.3463 MHz (at least 10) at tt_low range=1
row rgb_flatness, met on the schematic: 0.1328 dB (at most 2) at tt_low range=1
```

`signoff sim crossings/crossings.toml trim --corner tt_high`

```
trim tt_high: code=0, bw_mhz=12.838, flat_db=0.5224
trim tt_high range=1: code=1, bw_mhz=23.649, flat_db=0.1516
row eq_bandwidth, met on the schematic: 12.8382 MHz (at least 10) at tt_high
row eq_flatness, met on the schematic: 0.5224 dB (at most 2) at tt_high
row eq_bandwidth_most, met on the schematic: 12.8382 MHz (at most 16) at tt_high
row rgb_bandwidth, met on the schematic: 23.6491 MHz (at least 10) at tt_high range=1
row rgb_flatness, met on the schematic: 0.1516 dB (at most 2) at tt_high range=1
```

`signoff sim crossings/crossings.toml trim --corner ss_cold_low`

```
trim ss_cold_low: code=7, bw_mhz=10.749, flat_db=1.0865
trim ss_cold_low range=1: code=7, bw_mhz=16.819, flat_db=0.1081
row eq_bandwidth, met on the schematic: 10.7488 MHz (at least 10) at ss_cold_low
row eq_flatness, met on the schematic: 1.0865 dB (at most 2) at ss_cold_low
row eq_bandwidth_most, met on the schematic: 10.7488 MHz (at most 16) at ss_cold_low
row rgb_bandwidth, met on the schematic: 16.8191 MHz (at least 10) at ss_cold_low range=1
row rgb_flatness, met on the schematic: 0.1081 dB (at most 2) at ss_cold_low range=1
```

`signoff sim crossings/crossings.toml trim --corner ff_cold_high`

```
trim ff_cold_high: code=1, bw_mhz=13.336, flat_db=0.569
trim ff_cold_high range=1: code=1, bw_mhz=21.789, flat_db=0.0663
row eq_bandwidth, met on the schematic: 13.3361 MHz (at least 10) at ff_cold_high
row eq_flatness, met on the schematic: 0.569 dB (at most 2) at ff_cold_high
row eq_bandwidth_most, met on the schematic: 13.3361 MHz (at most 16) at ff_cold_high
row rgb_bandwidth, met on the schematic: 21.7889 MHz (at least 10) at ff_cold_high range=1
row rgb_flatness, met on the schematic: 0.0663 dB (at most 2) at ff_cold_high range=1
```

`signoff sim crossings/crossings.toml trim --corner ff_hot_low --schematic`

```
trim ff_hot_low: code=7, bw_mhz=12.329, flat_db=0.3408
trim ff_hot_low range=1: code=7, bw_mhz=13.337, flat_db=0.6452
row eq_bandwidth, met on the schematic: 12.3294 MHz (at least 10) at ff_hot_low
row eq_flatness, met on the schematic: 0.3408 dB (at most 2) at ff_hot_low
row eq_bandwidth_most, met on the schematic: 12.3294 MHz (at most 16) at ff_hot_low
row rgb_bandwidth, met on the schematic: 13.3371 MHz (at least 10) at ff_hot_low range=1
row rgb_flatness, met on the schematic: 0.6452 dB (at most 2) at ff_hot_low range=1
```

## test_mode

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_low`

```
test_mode ff_hot_low: ref_start_mv=7.2748e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9587e-06, inj_ua=19.762
test_mode ff_hot_low range=1: ref_start_mv=7.2743e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9587e-06, inj_ua=19.762
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row injector_amplitude, met on the schematic: 19.7618 uA (at least 17, at most 23) at ff_hot_low
row rgb_test_errors, met on the schematic: 0 (at most 0) at ff_hot_low range=1
row rgb_test_bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
```

`signoff sim crossings/crossings.toml test_mode --corner ff_hot_high`

```
test_mode ff_hot_high: ref_start_mv=-1.3983e-11, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.952e-06, inj_ua=19.748
test_mode ff_hot_high range=1: ref_start_mv=-1.3756e-11, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.952e-06, inj_ua=19.748
row test_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row test_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row injector_amplitude, met on the schematic: 19.7484 uA (at least 17, at most 23) at ff_hot_high
row rgb_test_errors, met on the schematic: 0 (at most 0) at ff_hot_high range=1
row rgb_test_bits, met on the schematic: 127 (at least 127) at ff_hot_high range=1
```

`signoff sim crossings/crossings.toml test_mode --corner tt_low`

```
test_mode tt_low: ref_start_mv=-3.8352e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.864
test_mode tt_low range=1: ref_start_mv=-3.3384e-10, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.864
row test_errors, met on the schematic: 0 (at most 0) at tt_low
row test_bits, met on the schematic: 127 (at least 127) at tt_low
row injector_amplitude, met on the schematic: 19.8639 uA (at least 17, at most 23) at tt_low
row rgb_test_errors, met on the schematic: 0 (at most 0) at tt_low range=1
row rgb_test_bits, met on the schematic: 127 (at least 127) at tt_low range=1
```

`signoff sim crossings/crossings.toml test_mode --corner tt_high`

```
test_mode tt_high: ref_start_mv=9.2086e-12, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
test_mode tt_high range=1: ref_start_mv=9.6065e-12, start_ok=1, done_level=1.8, pass_level=1.8, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at tt_high
row test_bits, met on the schematic: 127 (at least 127) at tt_high
row injector_amplitude, met on the schematic: 19.8627 uA (at least 17, at most 23) at tt_high
row rgb_test_errors, met on the schematic: 0 (at most 0) at tt_high range=1
row rgb_test_bits, met on the schematic: 127 (at least 127) at tt_high range=1
```

`signoff sim crossings/crossings.toml test_mode --corner ss_cold_low`

```
test_mode ss_cold_low: ref_start_mv=-4.7703e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9501e-06, inj_ua=19.745
test_mode ss_cold_low range=1: ref_start_mv=-4.772e-10, start_ok=1, done_level=1.62, pass_level=1.62, count=0, finished=1, errors=0, bits=127, inj_mean=9.9501e-06, inj_ua=19.745
row test_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row test_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row injector_amplitude, met on the schematic: 19.7447 uA (at least 17, at most 23) at ss_cold_low
row rgb_test_errors, met on the schematic: 0 (at most 0) at ss_cold_low range=1
row rgb_test_bits, met on the schematic: 127 (at least 127) at ss_cold_low range=1
```

`signoff sim crossings/crossings.toml test_mode --corner ff_cold_high`

```
test_mode ff_cold_high: ref_start_mv=6.446e-11, start_ok=1, done_level=1.98, pass_level=1.98, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
test_mode ff_cold_high range=1: ref_start_mv=6.4574e-11, start_ok=1, done_level=1.98, pass_level=1.98, count=0, finished=1, errors=0, bits=127, inj_mean=1.001e-05, inj_ua=19.863
row test_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row test_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row injector_amplitude, met on the schematic: 19.8634 uA (at least 17, at most 23) at ff_cold_high
row rgb_test_errors, met on the schematic: 0 (at most 0) at ff_cold_high range=1
row rgb_test_bits, met on the schematic: 127 (at least 127) at ff_cold_high range=1
```

## model

`signoff sim crossings/crossings.toml model --corner ff_hot_low`

```
model ff_hot_low: code=6, low_pass_mhz=19.32, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.9175, bw_mhz=12.36, chain_bw_mhz=12.255, bw_err_pct=0.8579, bw_error_signed_pct=0.8579, tia_rt_kohm=18.922, tia_f0_mhz=60.186, tia_q=0.7651, ref_pole_khz=12.777, ref_coupling_pct=0.4417, ctle_gain=0.1898, zero_khz=478.74, zero_err_pct=4.252, pair_mhz=71.487, pair_q=0.2173, third_pole_mhz=312.67, peaking_db=30.665, load_share=0, noise_na=67.955, slicer_noise_mv=0.3978, input_noise_na=270.98, offset_ctle_ua_per_mv=0.05285, offset_slicer_ua_per_mv=0.27849, sens_uapp=2.661, sens_ambient_uapp=9.7421, input_noise_ambient_na=539.85 and 3 more
model ff_hot_low range=1: code=7, low_pass_mhz=17.303, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.4001, bw_mhz=15.821, chain_bw_mhz=15.781, bw_err_pct=0.2523, bw_error_signed_pct=0.2523, tia_rt_kohm=18.89, tia_f0_mhz=97.478, tia_q=1.0522, ref_pole_khz=12.82, ref_coupling_pct=0.1069, ctle_gain=0.1793, zero_khz=4489, zero_err_pct=10.221, pair_mhz=221.68, pair_q=0.7076, third_pole_mhz=127.8, peaking_db=33.872, load_share=0.261, noise_na=58.729, slicer_noise_mv=0.3978, input_noise_na=166.44, offset_ctle_ua_per_mv=0.05294, offset_slicer_ua_per_mv=0.2952, sens_uapp=1.5857, sens_ambient_uapp=2.4771, input_noise_ambient_na=191.23 and 3 more
row model_agreement, met on the schematic: 0.8579 % (at most 10) at ff_hot_low
row model_sensitivity, met on the schematic: 2.661 uA (at most 3) at ff_hot_low
row model_zero, met on the schematic: 4.252 % (at most 10) at ff_hot_low
row model_sensitivity_every_corner, met on the schematic: 2.661 uA (at most 4) at ff_hot_low
row model_sensitivity_ambient, met on the schematic: 9.7421 uA (at most 12) at ff_hot_low
row model_codes_left_out, met on the schematic: 0 (at most 0) at ff_hot_low
row low_pass_steps, met on the schematic: 0 (at most 0) at ff_hot_low
row rgb_model_agreement, met on the schematic: 0.2523 % (at most 10) at ff_hot_low range=1
row rgb_model_sensitivity, missed on the schematic: 1.5857 uA (at most 1.5) at ff_hot_low range=1
```

`signoff sim crossings/crossings.toml model --corner ff_hot_high`

```
model ff_hot_high: code=0, low_pass_mhz=49.436, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.5996, bw_mhz=11.837, chain_bw_mhz=12.097, bw_err_pct=2.1498, bw_error_signed_pct=-2.1498, tia_rt_kohm=24.924, tia_f0_mhz=45.975, tia_q=0.5963, ref_pole_khz=7.4596, ref_coupling_pct=0.3732, ctle_gain=0.2984, zero_khz=457.48, zero_err_pct=8.5038, pair_mhz=30.925, pair_q=0.3249, third_pole_mhz=2273.4, peaking_db=27.942, load_share=0, noise_na=47.322, slicer_noise_mv=0.3978, input_noise_na=207.82, offset_ctle_ua_per_mv=0.04012, offset_slicer_ua_per_mv=0.13445, sens_uapp=2.0415, sens_ambient_uapp=8.3104, input_noise_ambient_na=421.3 and 3 more
model ff_hot_high range=1: code=0, low_pass_mhz=49.468, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.8259, bw_mhz=23.448, chain_bw_mhz=23.508, bw_err_pct=0.2543, bw_error_signed_pct=-0.2543, tia_rt_kohm=24.862, tia_f0_mhz=78.062, tia_q=0.8847, ref_pole_khz=7.4798, ref_coupling_pct=0.1066, ctle_gain=0.2985, zero_khz=4845.1, zero_err_pct=3.0974, pair_mhz=168.76, pair_q=0.7618, third_pole_mhz=70.318, peaking_db=30.839, load_share=0.3029, noise_na=34.334, slicer_noise_mv=0.3978, input_noise_na=123.62, offset_ctle_ua_per_mv=0.04022, offset_slicer_ua_per_mv=0.13475, sens_uapp=1.1803, sens_ambient_uapp=2.5489, input_noise_ambient_na=159.98 and 3 more
row model_agreement, met on the schematic: 2.1498 % (at most 10) at ff_hot_high
row model_sensitivity, met on the schematic: 2.0415 uA (at most 3) at ff_hot_high
row model_zero, met on the schematic: 8.5038 % (at most 10) at ff_hot_high
row model_sensitivity_every_corner, met on the schematic: 2.0415 uA (at most 4) at ff_hot_high
row model_sensitivity_ambient, met on the schematic: 8.3104 uA (at most 12) at ff_hot_high
row model_codes_left_out, met on the schematic: 0 (at most 0) at ff_hot_high
row low_pass_steps, met on the schematic: 0 (at most 0) at ff_hot_high
row rgb_model_agreement, met on the schematic: 0.2543 % (at most 10) at ff_hot_high range=1
row rgb_model_sensitivity, met on the schematic: 1.1803 uA (at most 1.5) at ff_hot_high range=1
```

`signoff sim crossings/crossings.toml model --corner tt_low`

```
model tt_low: code=7, low_pass_mhz=18.04, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.9207, bw_mhz=13.121, chain_bw_mhz=12.874, bw_err_pct=1.9242, bw_error_signed_pct=1.9242, tia_rt_kohm=18.272, tia_f0_mhz=64.641, tia_q=0.8817, ref_pole_khz=12.791, ref_coupling_pct=0.4385, ctle_gain=0.1869, zero_khz=472.64, zero_err_pct=5.4719, pair_mhz=81.965, pair_q=0.2131, third_pole_mhz=366.38, peaking_db=31.776, load_share=0, noise_na=64.211, slicer_noise_mv=0.3642, input_noise_na=279.17, offset_ctle_ua_per_mv=0.05473, offset_slicer_ua_per_mv=0.2929, sens_uapp=2.7596, sens_ambient_uapp=10.682, input_noise_ambient_na=565.13 and 3 more
model tt_low range=1: code=7, low_pass_mhz=18.041, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.4101, bw_mhz=16.363, chain_bw_mhz=16.346, bw_err_pct=0.0999, bw_error_signed_pct=0.0999, tia_rt_kohm=18.238, tia_f0_mhz=101.26, tia_q=1.2377, ref_pole_khz=12.835, ref_coupling_pct=0.0991, ctle_gain=0.1867, zero_khz=4585.8, zero_err_pct=8.2834, pair_mhz=238.05, pair_q=0.7488, third_pole_mhz=145.16, peaking_db=34.305, load_share=0.2621, noise_na=53.441, slicer_noise_mv=0.3642, input_noise_na=161.08, offset_ctle_ua_per_mv=0.05483, offset_slicer_ua_per_mv=0.2937, sens_uapp=1.5362, sens_ambient_uapp=2.7188, input_noise_ambient_na=192.25 and 3 more
row model_agreement, met on the schematic: 1.9242 % (at most 10) at tt_low
row model_sensitivity, met on the schematic: 2.7596 uA (at most 3) at tt_low
row model_zero, met on the schematic: 5.4719 % (at most 10) at tt_low
row model_sensitivity_every_corner, met on the schematic: 2.7596 uA (at most 4) at tt_low
row model_sensitivity_ambient, met on the schematic: 10.6816 uA (at most 12) at tt_low
row model_codes_left_out, met on the schematic: 0 (at most 0) at tt_low
row low_pass_steps, met on the schematic: 0 (at most 0) at tt_low
row rgb_model_agreement, met on the schematic: 0.0999 % (at most 10) at tt_low range=1
row rgb_model_sensitivity, missed on the schematic: 1.5362 uA (at most 1.5) at tt_low range=1
```

`signoff sim crossings/crossings.toml model --corner tt_high`

```
model tt_high: code=0, low_pass_mhz=50.673, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.94, bw_mhz=12.438, chain_bw_mhz=12.838, bw_err_pct=3.119, bw_error_signed_pct=-3.119, tia_rt_kohm=24.341, tia_f0_mhz=50.037, tia_q=0.7235, ref_pole_khz=7.4678, ref_coupling_pct=0.3794, ctle_gain=0.3262, zero_khz=499.09, zero_err_pct=0.1812, pair_mhz=34.625, pair_q=0.3369, third_pole_mhz=3616.6, peaking_db=28.589, load_share=0, noise_na=44.879, slicer_noise_mv=0.3642, input_noise_na=249.98, offset_ctle_ua_per_mv=0.04108, offset_slicer_ua_per_mv=0.12596, sens_uapp=2.4874, sens_ambient_uapp=10.619, input_noise_ambient_na=510.65 and 3 more
model tt_high range=1: code=1, low_pass_mhz=32.892, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.7219, bw_mhz=23.578, chain_bw_mhz=23.649, bw_err_pct=0.3006, bw_error_signed_pct=-0.3006, tia_rt_kohm=24.266, tia_f0_mhz=79.785, tia_q=1.0655, ref_pole_khz=7.4887, ref_coupling_pct=0.103, ctle_gain=0.2957, zero_khz=4693.9, zero_err_pct=6.1228, pair_mhz=180.01, pair_q=0.7781, third_pole_mhz=88.433, peaking_db=31.675, load_share=0.2852, noise_na=31.874, slicer_noise_mv=0.3642, input_noise_na=112.62, offset_ctle_ua_per_mv=0.04121, offset_slicer_ua_per_mv=0.13937, sens_uapp=1.0766, sens_ambient_uapp=2.6401, input_noise_ambient_na=152.47 and 3 more
row model_agreement, met on the schematic: 3.119 % (at most 10) at tt_high
row model_sensitivity, met on the schematic: 2.4874 uA (at most 3) at tt_high
row model_zero, met on the schematic: 0.1812 % (at most 10) at tt_high
row model_sensitivity_every_corner, met on the schematic: 2.4874 uA (at most 4) at tt_high
row model_sensitivity_ambient, met on the schematic: 10.6191 uA (at most 12) at tt_high
row model_codes_left_out, met on the schematic: 0 (at most 0) at tt_high
row low_pass_steps, met on the schematic: 0 (at most 0) at tt_high
row rgb_model_agreement, met on the schematic: 0.3006 % (at most 10) at tt_high range=1
row rgb_model_sensitivity, met on the schematic: 1.0766 uA (at most 1.5) at tt_high range=1
```

`signoff sim crossings/crossings.toml model --corner ss_cold_low`

```
model ss_cold_low: code=7, low_pass_mhz=18.782, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.9643, bw_mhz=10.938, chain_bw_mhz=10.749, bw_err_pct=1.7633, bw_error_signed_pct=1.7633, tia_rt_kohm=17.739, tia_f0_mhz=61.842, tia_q=1.0672, ref_pole_khz=12.797, ref_coupling_pct=0.4419, ctle_gain=0.2121, zero_khz=537.27, zero_err_pct=7.4543, pair_mhz=80.033, pair_q=0.2166, third_pole_mhz=351.31, peaking_db=30.613, load_share=0, noise_na=58.114, slicer_noise_mv=0.3344, input_noise_na=289.17, offset_ctle_ua_per_mv=0.05637, offset_slicer_ua_per_mv=0.26577, sens_uapp=2.8687, sens_ambient_uapp=11.234, input_noise_ambient_na=572.84 and 3 more
model ss_cold_low range=1: code=7, low_pass_mhz=18.783, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.4397, bw_mhz=16.875, chain_bw_mhz=16.819, bw_err_pct=0.3357, bw_error_signed_pct=0.3357, tia_rt_kohm=17.706, tia_f0_mhz=89.181, tia_q=1.5299, ref_pole_khz=12.841, ref_coupling_pct=0.0968, ctle_gain=0.2119, zero_khz=4680, zero_err_pct=6.4008, pair_mhz=236.31, pair_q=0.7408, third_pole_mhz=141.11, peaking_db=34.065, load_share=0.2641, noise_na=43.001, slicer_noise_mv=0.3344, input_noise_na=147.3, offset_ctle_ua_per_mv=0.05648, offset_slicer_ua_per_mv=0.26647, sens_uapp=1.4067, sens_ambient_uapp=2.8799, input_noise_ambient_na=184.9 and 3 more
row model_agreement, met on the schematic: 1.7633 % (at most 10) at ss_cold_low
row model_sensitivity, met on the schematic: 2.8687 uA (at most 3) at ss_cold_low
row model_zero, met on the schematic: 7.4543 % (at most 10) at ss_cold_low
row model_sensitivity_every_corner, met on the schematic: 2.8687 uA (at most 4) at ss_cold_low
row model_sensitivity_ambient, met on the schematic: 11.2343 uA (at most 12) at ss_cold_low
row model_codes_left_out, met on the schematic: 0 (at most 0) at ss_cold_low
row low_pass_steps, met on the schematic: 0 (at most 0) at ss_cold_low
row rgb_model_agreement, met on the schematic: 0.3357 % (at most 10) at ss_cold_low range=1
row rgb_model_sensitivity, met on the schematic: 1.4067 uA (at most 1.5) at ss_cold_low range=1
```

`signoff sim crossings/crossings.toml model --corner ff_cold_high`

```
model ff_cold_high: code=1, low_pass_mhz=32.123, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=1.3571, bw_mhz=12.878, chain_bw_mhz=13.336, bw_err_pct=3.4333, bw_error_signed_pct=-3.4333, tia_rt_kohm=24.326, tia_f0_mhz=52.128, tia_q=0.7045, ref_pole_khz=7.4635, ref_coupling_pct=0.3875, ctle_gain=0.2922, zero_khz=461.29, zero_err_pct=7.7426, pair_mhz=35.858, pair_q=0.3222, third_pole_mhz=2.6225e+13, peaking_db=29.061, load_share=0, noise_na=41.843, slicer_noise_mv=0.3344, input_noise_na=185.53, offset_ctle_ua_per_mv=0.04111, offset_slicer_ua_per_mv=0.14068, sens_uapp=1.848, sens_ambient_uapp=9.1017, input_noise_ambient_na=412.95 and 3 more
model ff_cold_high range=1: code=1, low_pass_mhz=32.127, low_pass_rises=0, codes_left_out=0, slicer_rms_mv=0.6295, bw_mhz=21.643, chain_bw_mhz=21.789, bw_err_pct=0.6717, bw_error_signed_pct=-0.6717, tia_rt_kohm=24.245, tia_f0_mhz=84.728, tia_q=1.0513, ref_pole_khz=7.4851, ref_coupling_pct=0.1026, ctle_gain=0.2923, zero_khz=4907.3, zero_err_pct=1.8541, pair_mhz=191.31, pair_q=0.7435, third_pole_mhz=97.144, peaking_db=31.818, load_share=0.2864, noise_na=29.907, slicer_noise_mv=0.3344, input_noise_na=100.72, offset_ctle_ua_per_mv=0.04125, offset_slicer_ua_per_mv=0.1411, sens_uapp=0.9631, sens_ambient_uapp=2.508, input_noise_ambient_na=137.57 and 3 more
row model_agreement, met on the schematic: 3.4333 % (at most 10) at ff_cold_high
row model_sensitivity, met on the schematic: 1.848 uA (at most 3) at ff_cold_high
row model_zero, met on the schematic: 7.7426 % (at most 10) at ff_cold_high
row model_sensitivity_every_corner, met on the schematic: 1.848 uA (at most 4) at ff_cold_high
row model_sensitivity_ambient, met on the schematic: 9.1017 uA (at most 12) at ff_cold_high
row model_codes_left_out, met on the schematic: 0 (at most 0) at ff_cold_high
row low_pass_steps, met on the schematic: 0 (at most 0) at ff_cold_high
row rgb_model_agreement, met on the schematic: 0.6717 % (at most 10) at ff_cold_high range=1
row rgb_model_sensitivity, met on the schematic: 0.9631 uA (at most 1.5) at ff_cold_high range=1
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
noise ff_hot_low: passband_kohm=3.8967, out_rms_uv=261.93, in_rms_na=67.219, dcr_share_pct=0.7066, largest_contributor_na=21.745
row noise, missed on the schematic: 67.2188 nA (at most 60) at ff_hot_low
row dcr_noise_share, met on the schematic: 0.7066 % (at most 10) at ff_hot_low
```

`signoff sim crossings/crossings.toml noise --corner ff_hot_high`

```
noise ff_hot_high: passband_kohm=7.6948, out_rms_uv=350.66, in_rms_na=45.571, dcr_share_pct=1.6062, largest_contributor_na=17.289
row noise, met on the schematic: 45.57106 nA (at most 60) at ff_hot_high
row dcr_noise_share, met on the schematic: 1.6062 % (at most 10) at ff_hot_high
```

`signoff sim crossings/crossings.toml noise --corner tt_low`

```
noise tt_low: passband_kohm=3.8143, out_rms_uv=240.5, in_rms_na=63.053, dcr_share_pct=0.6836, largest_contributor_na=20.531
row noise, missed on the schematic: 63.05314 nA (at most 60) at tt_low
row dcr_noise_share, met on the schematic: 0.6836 % (at most 10) at tt_low
```

`signoff sim crossings/crossings.toml noise --corner tt_high`

```
noise tt_high: passband_kohm=7.5916, out_rms_uv=332.26, in_rms_na=43.766, dcr_share_pct=1.5758, largest_contributor_na=17.049
row noise, met on the schematic: 43.7662 nA (at most 60) at tt_high
row dcr_noise_share, met on the schematic: 1.5758 % (at most 10) at tt_high
```

`signoff sim crossings/crossings.toml noise --corner ss_cold_low`

```
noise ss_cold_low: passband_kohm=3.818, out_rms_uv=216.18, in_rms_na=56.623, dcr_share_pct=0.6384, largest_contributor_na=18.762
row noise, met on the schematic: 56.62251 nA (at most 60) at ss_cold_low
row dcr_noise_share, met on the schematic: 0.6384 % (at most 10) at ss_cold_low
```

`signoff sim crossings/crossings.toml noise --corner ff_cold_high`

```
noise ff_cold_high: passband_kohm=7.3327, out_rms_uv=301.41, in_rms_na=41.106, dcr_share_pct=1.689, largest_contributor_na=15.721
row noise, met on the schematic: 41.10571 nA (at most 60) at ff_cold_high
row dcr_noise_share, met on the schematic: 1.689 % (at most 10) at ff_cold_high
```

## link

`signoff sim crossings/crossings.toml link --corner ff_hot_low`

```
link ff_hot_low: code=6, eye_mv=67.242, errors=0, bits=127, power_mw=1.1212, latency_bits=1, idle_eye_mv=66.926, ambient_eye_mv=38.674, ambient_errors=0, ambient_bits=127, weakest_eye_mv=21.083, weakest_errors=0, weakest_bits=127
link ff_hot_low range=1: code=6, eye_mv=67.19, errors=0, bits=127, power_mw=1.1203, latency_bits=1, idle_eye_mv=66.753, ambient_eye_mv=55.121, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 67.242 mV (at least 50) at ff_hot_low
row power, met on the schematic: 1.1212 mW (at most 2.5) at ff_hot_low
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, missed on the schematic: 38.674 mV (at least 50) at ff_hot_low
row weakest_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row weakest_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row rgb_errors, met on the schematic: 0 (at most 0) at ff_hot_low range=1
row rgb_bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
row rgb_eye, met on the schematic: 67.19 mV (at least 50) at ff_hot_low range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
row rgb_ambient_eye, met on the schematic: 55.121 mV (at least 50) at ff_hot_low range=1
failed with exit code 1: bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
row rgb_ambient_eye, met on the schematic: 55.121 mV (at least 50) at ff_hot_low range=1
Not a sign-off. Schematic of rx_bias, rx_ref, rx_dcr, rx_inj, sky130_fd_sc_hd__buf_2 and 1 more; runs in build/signoff/crossings.sim.link/spec
```

`signoff sim crossings/crossings.toml link --corner ff_hot_high`

```
link ff_hot_high: code=0, eye_mv=78.88, errors=0, bits=127, power_mw=0.8644, latency_bits=1, idle_eye_mv=80.049, ambient_eye_mv=40.277, ambient_errors=0, ambient_bits=127, weakest_eye_mv=22.652, weakest_errors=0, weakest_bits=127
link ff_hot_high range=1: code=0, eye_mv=121.11, errors=0, bits=127, power_mw=0.8602, latency_bits=1, idle_eye_mv=120.84, ambient_eye_mv=104.06, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_high
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row eye_height, met on the schematic: 78.88 mV (at least 50) at ff_hot_high
row power, met on the schematic: 0.8644 mW (at most 2.5) at ff_hot_high
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row ambient_eye, missed on the schematic: 40.277 mV (at least 50) at ff_hot_high
row weakest_errors, met on the schematic: 0 (at most 0) at ff_hot_high
row weakest_bits, met on the schematic: 127 (at least 127) at ff_hot_high
row rgb_errors, met on the schematic: 0 (at most 0) at ff_hot_high range=1
row rgb_bits, met on the schematic: 127 (at least 127) at ff_hot_high range=1
row rgb_eye, met on the schematic: 121.105 mV (at least 50) at ff_hot_high range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_high range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_high range=1
row rgb_ambient_eye, met on the schematic: 104.063 mV (at least 50) at ff_hot_high range=1
failed with exit code 1: s, met on the schematic: 127 (at least 127) at ff_hot_high range=1
row rgb_ambient_eye, met on the schematic: 104.063 mV (at least 50) at ff_hot_high range=1
Not a sign-off. Schematic of rx_bias, rx_ref, rx_dcr, rx_inj, sky130_fd_sc_hd__buf_2 and 1 more; runs in build/signoff/crossings.sim.link/spec
```

`signoff sim crossings/crossings.toml link --corner tt_low`

```
link tt_low: code=6, eye_mv=68.016, errors=0, bits=127, power_mw=1.1612, latency_bits=1, idle_eye_mv=67.673, ambient_eye_mv=64.948, ambient_errors=0, ambient_bits=127, weakest_eye_mv=20.621, weakest_errors=0, weakest_bits=127
link tt_low range=1: code=7, eye_mv=66.183, errors=0, bits=127, power_mw=1.161, latency_bits=0, idle_eye_mv=65.613, ambient_eye_mv=62.261, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at tt_low
row link_errors, met on the schematic: 0 (at most 0) at tt_low
row link_bits, met on the schematic: 127 (at least 127) at tt_low
row eye_height, met on the schematic: 68.016 mV (at least 50) at tt_low
row power, met on the schematic: 1.1612 mW (at most 2.5) at tt_low
row ambient_errors, met on the schematic: 0 (at most 0) at tt_low
row ambient_bits, met on the schematic: 127 (at least 127) at tt_low
row ambient_eye, met on the schematic: 64.948 mV (at least 50) at tt_low
row weakest_errors, met on the schematic: 0 (at most 0) at tt_low
row weakest_bits, met on the schematic: 127 (at least 127) at tt_low
row rgb_errors, met on the schematic: 0 (at most 0) at tt_low range=1
row rgb_bits, met on the schematic: 127 (at least 127) at tt_low range=1
row rgb_eye, met on the schematic: 66.183 mV (at least 50) at tt_low range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at tt_low range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at tt_low range=1
row rgb_ambient_eye, met on the schematic: 62.261 mV (at least 50) at tt_low range=1
```

`signoff sim crossings/crossings.toml link --corner tt_high`

```
link tt_high: code=0, eye_mv=145.06, errors=0, bits=127, power_mw=0.8982, latency_bits=1, idle_eye_mv=144.04, ambient_eye_mv=119.02, ambient_errors=0, ambient_bits=127, weakest_eye_mv=45.48, weakest_errors=0, weakest_bits=127
link tt_high range=1: code=1, eye_mv=131.3, errors=0, bits=127, power_mw=0.8966, latency_bits=0, idle_eye_mv=130.17, ambient_eye_mv=118.77, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at tt_high
row link_errors, met on the schematic: 0 (at most 0) at tt_high
row link_bits, met on the schematic: 127 (at least 127) at tt_high
row eye_height, met on the schematic: 145.057 mV (at least 50) at tt_high
row power, met on the schematic: 0.8982 mW (at most 2.5) at tt_high
row ambient_errors, met on the schematic: 0 (at most 0) at tt_high
row ambient_bits, met on the schematic: 127 (at least 127) at tt_high
row ambient_eye, met on the schematic: 119.024 mV (at least 50) at tt_high
row weakest_errors, met on the schematic: 0 (at most 0) at tt_high
row weakest_bits, met on the schematic: 127 (at least 127) at tt_high
row rgb_errors, met on the schematic: 0 (at most 0) at tt_high range=1
row rgb_bits, met on the schematic: 127 (at least 127) at tt_high range=1
row rgb_eye, met on the schematic: 131.296 mV (at least 50) at tt_high range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at tt_high range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at tt_high range=1
row rgb_ambient_eye, met on the schematic: 118.77 mV (at least 50) at tt_high range=1
```

`signoff sim crossings/crossings.toml link --corner ss_cold_low`

```
link ss_cold_low: code=7, eye_mv=63.75, errors=0, bits=127, power_mw=0.7878, latency_bits=1, idle_eye_mv=63.732, ambient_eye_mv=63.831, ambient_errors=0, ambient_bits=127, weakest_eye_mv=9.566, weakest_errors=0, weakest_bits=127
link ss_cold_low range=1: code=7, eye_mv=75.31, errors=0, bits=127, power_mw=0.7862, latency_bits=1, idle_eye_mv=75.118, ambient_eye_mv=68.447, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ss_cold_low
row link_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row link_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row eye_height, met on the schematic: 63.75 mV (at least 50) at ss_cold_low
row power, met on the schematic: 0.7878 mW (at most 2.5) at ss_cold_low
row ambient_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row ambient_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row ambient_eye, met on the schematic: 63.831 mV (at least 50) at ss_cold_low
row weakest_errors, met on the schematic: 0 (at most 0) at ss_cold_low
row weakest_bits, met on the schematic: 127 (at least 127) at ss_cold_low
row rgb_errors, met on the schematic: 0 (at most 0) at ss_cold_low range=1
row rgb_bits, met on the schematic: 127 (at least 127) at ss_cold_low range=1
row rgb_eye, met on the schematic: 75.31 mV (at least 50) at ss_cold_low range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at ss_cold_low range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at ss_cold_low range=1
row rgb_ambient_eye, met on the schematic: 68.447 mV (at least 50) at ss_cold_low range=1
```

`signoff sim crossings/crossings.toml link --corner ff_cold_high`

```
link ff_cold_high: code=1, eye_mv=138.79, errors=0, bits=127, power_mw=1.0249, latency_bits=1, idle_eye_mv=138.27, ambient_eye_mv=130.51, ambient_errors=0, ambient_bits=127, weakest_eye_mv=43.049, weakest_errors=0, weakest_bits=127
link ff_cold_high range=1: code=1, eye_mv=134.59, errors=0, bits=127, power_mw=1.0238, latency_bits=1, idle_eye_mv=133.8, ambient_eye_mv=123.02, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_cold_high
row link_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row link_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row eye_height, met on the schematic: 138.793 mV (at least 50) at ff_cold_high
row power, met on the schematic: 1.0249 mW (at most 2.5) at ff_cold_high
row ambient_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row ambient_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row ambient_eye, met on the schematic: 130.51 mV (at least 50) at ff_cold_high
row weakest_errors, met on the schematic: 0 (at most 0) at ff_cold_high
row weakest_bits, met on the schematic: 127 (at least 127) at ff_cold_high
row rgb_errors, met on the schematic: 0 (at most 0) at ff_cold_high range=1
row rgb_bits, met on the schematic: 127 (at least 127) at ff_cold_high range=1
row rgb_eye, met on the schematic: 134.593 mV (at least 50) at ff_cold_high range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at ff_cold_high range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at ff_cold_high range=1
row rgb_ambient_eye, met on the schematic: 123.016 mV (at least 50) at ff_cold_high range=1
```

`signoff sim crossings/crossings.toml link --corner ff_hot_low --schematic`

```
link ff_hot_low: code=7, eye_mv=61.86, errors=0, bits=127, power_mw=1.1188, latency_bits=1, idle_eye_mv=61.704, ambient_eye_mv=36.029, ambient_errors=0, ambient_bits=127, weakest_eye_mv=19.325, weakest_errors=0, weakest_bits=127
link ff_hot_low range=1: code=7, eye_mv=59.757, errors=0, bits=127, power_mw=1.1179, latency_bits=1, idle_eye_mv=59.613, ambient_eye_mv=49.748, ambient_errors=0, ambient_bits=127
row link_errors_tt, met on the schematic: 0 (at most 0) at ff_hot_low
row link_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row link_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row eye_height, met on the schematic: 61.86 mV (at least 50) at ff_hot_low
row power, met on the schematic: 1.1188 mW (at most 2.5) at ff_hot_low
row ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row ambient_eye, missed on the schematic: 36.029 mV (at least 50) at ff_hot_low
row weakest_errors, met on the schematic: 0 (at most 0) at ff_hot_low
row weakest_bits, met on the schematic: 127 (at least 127) at ff_hot_low
row rgb_errors, met on the schematic: 0 (at most 0) at ff_hot_low range=1
row rgb_bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
row rgb_eye, met on the schematic: 59.757 mV (at least 50) at ff_hot_low range=1
row rgb_ambient_errors, met on the schematic: 0 (at most 0) at ff_hot_low range=1
row rgb_ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
row rgb_ambient_eye, missed on the schematic: 49.748 mV (at least 50) at ff_hot_low range=1
failed with exit code 1: rgb_ambient_bits, met on the schematic: 127 (at least 127) at ff_hot_low range=1
row rgb_ambient_eye, missed on the schematic: 49.748 mV (at least 50) at ff_hot_low range=1
Not a sign-off. Schematic of rx_bias, rx_tia, rx_ref, rx_dcr, rx_ctle and 5 more; runs in build/signoff/crossings.sim.link/spec
```

## offset

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 20 --at temp=27`

```
offset tt_low temp=27.0 mismatch: code=6..7(sigma 0.366), bw_mhz=12.221..12.868(sigma 0.155), rt_kohm=17.931..18.305(sigma 0.0867), step_ua=-1.9453..2.4141(sigma 1.13), offset_ua=-1.9299..2.3921(sigma 1.12)
offset tt_low temp=27.0: code=6, bw_mhz=12.585, rt_kohm=18.128, step_ua=0.0859, offset_ua=0.0852
row offset_sigma, met on the schematic: 1.120277 uA (at most 1.5) at tt_low temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.0852 uA (at least -0.5, at most 0.5) at tt_low temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 20 --at temp=27`

```
offset tt_high temp=27.0 mismatch: code=0, bw_mhz=11.878..13.38(sigma 0.347), rt_kohm=19.721..24.214(sigma 1.29), step_ua=-0.9141..1.1797(sigma 0.524), offset_ua=-0.9293..1.2174(sigma 0.555)
offset tt_high temp=27.0: code=0, bw_mhz=12.838, rt_kohm=23.6, step_ua=0.0547, offset_ua=0.0557
row offset_sigma, met on the schematic: 0.5548295 uA (at most 1.5) at tt_high temp=27.0, sigma of 20 samples
row offset_systematic, met on the schematic: 0.0557 uA (at least -0.5, at most 0.5) at tt_high temp=27.0
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_low --samples 0`

```
offset ff_hot_low: code=6, bw_mhz=12.255, rt_kohm=18.758, step_ua=0.1016, offset_ua=0.1008
row offset_systematic, met on the schematic: 0.1008 uA (at least -0.5, at most 0.5) at ff_hot_low
```

`signoff sim crossings/crossings.toml offset --corner ff_hot_high --samples 0`

```
offset ff_hot_high: code=0, bw_mhz=12.097, rt_kohm=24.006, step_ua=0.0234, offset_ua=0.0243
row offset_systematic, met on the schematic: 0.0243 uA (at least -0.5, at most 0.5) at ff_hot_high
```

`signoff sim crossings/crossings.toml offset --corner tt_low --samples 0`

```
offset tt_low: code=6, bw_mhz=12.585, rt_kohm=18.128, step_ua=0.0859, offset_ua=0.0852
row offset_systematic, met on the schematic: 0.0852 uA (at least -0.5, at most 0.5) at tt_low
```

`signoff sim crossings/crossings.toml offset --corner tt_high --samples 0`

```
offset tt_high: code=0, bw_mhz=12.838, rt_kohm=23.6, step_ua=0.0547, offset_ua=0.0557
row offset_systematic, met on the schematic: 0.0557 uA (at least -0.5, at most 0.5) at tt_high
```

`signoff sim crossings/crossings.toml offset --corner ss_cold_low --samples 0`

```
offset ss_cold_low: code=7, bw_mhz=10.749, rt_kohm=17.59, step_ua=0.0859, offset_ua=0.0852
row offset_systematic, met on the schematic: 0.0852 uA (at least -0.5, at most 0.5) at ss_cold_low
```

`signoff sim crossings/crossings.toml offset --corner ff_cold_high --samples 0`

```
offset ff_cold_high: code=1, bw_mhz=13.336, rt_kohm=23.817, step_ua=0.0547, offset_ua=0.0554
row offset_systematic, met on the schematic: 0.0554 uA (at least -0.5, at most 0.5) at ff_cold_high
```
