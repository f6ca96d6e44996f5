# sorlux-rx

sorlux-rx is the visible-light receiver front end of a SKY130 smart-building sensor chip. It takes commands and firmware from LED luminaires at 20 Mb/s on-off keying, through a phosphor white LED whose own bandwidth is only 500 kHz. A shunt-feedback TIA turns the photodiode current into a voltage, and an RC averager makes its running mean as the slicing threshold, so the signal path has no coupling capacitor. A PMOS-input CTLE with RC source degeneration puts its zero on the LED pole and restores a channel of more than 10 MHz. A clocked StrongARM slicer decides each bit. For production test, TEST_EN opens the degeneration capacitor's switch and a current injector drives a PRBS7 pattern from the BIST logic into the TIA input.

Every block is transistor-level SPICE on the sky130A kit, and the BIST is synthesisable SystemVerilog.

```
 bench                         sorlux_rx                                                          logic
 LED model --> PD model --PD--> rx_tia --TIA_OUT-------------------> INN             OUTP --> INP
 500 kHz      1.6 pF, 0.4 A/W    ^       |                                rx_ctle          rx_slicer --DOUT--> rx_bist
                                 |       +--> rx_ref --REF---------> INP             OUTN --> INN   ^  NOR SR     |
 tester 5 uA --IINJ--> rx_inj ---+                          TRIM[2:0] TEST_EN VBP <-- rx_bias      CLK (bench)    |
                         ^ DATA <-------------------------------------------------------------------- INJ_DATA ---+
```

## Results

Each figure is from the schematic (no block is drawn yet), simulated by the `signoff run signoff/sorlux_rx.toml` of `.ci/run` on a clean clone, at the four corners of the limits file: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -20 C, low). The worst corner is given.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| eq_bandwidth | at least 10 MHz | 19.7 | 13.7 (ss_hot) | met |
| eq_flatness, 100 kHz to 5 MHz | at most 2 dB | 0.19 | 0.57 (ss_hot) | met |
| ctle_peaking, least of eight codes | at least 26 dB | 27.6 | 26.6 (ss_cold) | met |
| link_errors, PRBS7 at 20 Mb/s | 0 | 0 | 0 | met |
| link_bits | at least 127 | 127 | 127 | met |
| eye_height | at least 50 mV | 128.6 | 81.4 (ff_cold) | met |
| power, tt only | at most 2.5 mW | 0.776 | | met |
| offset_sigma, 20 samples at -20, 27, 85 C | at most 1.5 uA | 1.11 (27 C) | 1.11 (27 C) | met |
| test_errors | 0 | 0 | 0 | met |
| test_bits | at least 127 | 127 | 127 | met |
| injector_amplitude | 17 to 23 uA | 19.87 | 19.74 (ss_cold) | met |
| tia_phase_margin | at least 50 deg | 72.9 | 64.3 (ss_cold) | met |
| startup_fast_ramp | at most 5 us | 2.29 | 2.87 (ss_cold) | met |
| startup_slow_ramp | at most 5 us | 0 | 0 | met |
| tia_dark_headroom | at most 0.65 V | 0.585 | 0.621 (ss_cold) | met |
| slicer_decision, 1 mV | at most 10 ns | 1.78 | 3.73 (ss_cold) | met |
| slicer_errors | 0 | 0 | 0 | met |
| noise, .noise estimate (stretch) | at most 60 nA | 66.6 | 78.2 (ff_cold) | missed, gates nothing |
| model_agreement, model_sensitivity | | | | model not built |
| bist_failures, bist_unknown, flow rows | | | | not built |

The rows tia_dark_headroom, slicer_decision and slicer_errors are the project's own. Rows that are not met, and every part not built yet, are listed in `signoff/pending`, which CI prints. The figures that are binding on the extracted front end (eq_bandwidth, offset_sigma) are still from the schematic.

![Equalized response at tt](doc/equalized_response.png)

The plot shows the transimpedance from the LED drive to the slicer input at each trim code, at tt on the schematic. It is made by `make plots` (`scripts/plot_response.py` over the trim bench's AC records). Code 3 is the flattest at tt.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| PD | analog input | Photodiode anode. The cathode is at VDD, so light drives current into PD. |
| CLK | digital input | 20 MHz sampling clock. The slicer decides on the rising edge. |
| DOUT | digital output | 1 when light is on. Valid from 10 ns after the rising edge of CLK until the next rising edge. |
| TRIM0, TRIM1, TRIM2 | digital inputs | CTLE degeneration trim code, TRIM0 the least significant bit. A higher code gives more Rs, which lowers the zero and raises the peaking. |
| TEST_EN | digital input | High for production test: opens the degeneration capacitor's switch and enables the injector. |
| IINJ | analog | In test mode the tester draws 5 uA out of this pin. The injector mirrors it 1:4. |
| INJ_DATA | digital input | Injector data. High steers 20 uA into PD. |

The BIST logic `rtl/rx_bist.sv` has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | The receiver's clock. rx_data is sampled on the falling edge, everything else runs on the rising edge. |
| rst_n | input | Asynchronous reset, active low. |
| test_en | input | Starts the test when high. Low holds the logic idle. |
| rx_data | input | DOUT of the receiver. |
| inj_data | output | PRBS7 (x^7 + x^6 + 1) for INJ_DATA. Low in reset. |
| err_count[7:0] | output | Bits 6 to 0 count errors over 127 bits. Bit 7 is set when the window did not hold exactly 64 ones, which a stuck DOUT causes. |
| done | output | High when the 127-bit window has ended. |
| pass | output | done, lock and no error. |

The parameter SETTLE_BITS (2500 by default) is the number of bits the generator runs before counting starts, while REF settles to the test-mode mean.

## Trim

The CTLE zero must sit on the LED pole, and the resistor, capacitor and temperature spreads move it by up to 36%. The trim code is chosen at test by sweeping the eight codes and taking the flattest channel from 100 kHz to 5 MHz. The trim and link benches make that choice themselves, from an AC run of the whole chain through the LED model.

## Using it

The project needs ngspice with its Icarus bridge (`ivlng.so`), Icarus Verilog, Python 3 with numpy and scipy, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all set-up on a fresh machine:

```
make sim     # the link bench at tt: errors, eye and power
make test    # installs missing Python packages, runs the unit tests, then signoff run on every configuration
```

`make sim` builds the BIST image and runs `signoff sim signoff/sorlux_rx.toml link --corner tt`. Any other bench runs the same way with its name and a corner.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One subcircuit a block, and `sorlux_rx.sp`, the top-level wiring that the benches include |
| `rtl/` | rx_bist and its bench-only d_cosim wrapper |
| `benches/` | ngspice decks, and the trim and link command benches in Python |
| `sorlux/` | Bench measurements and simulation helpers |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `tests/` | Unit tests of the measurements, their cases, and the planted faults |
| `doc/` | Design review table, design notes and bench CPU times |
