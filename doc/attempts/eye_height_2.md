# eye_height, attempt 2

At ss_hot the CTLE compressed. The cascode gates sat at VSS and a 64/0.25 um cascode needs about 0.25 V more Vsg than the pair, so the pair drains sat close to its input common mode, which is only 0.31 V at ss_hot. The pair had 0.059 V of Vsd and left saturation on the falling side of TIA_OUT's low-frequency swing of about 0.16 V around REF. An eye computed linearly from the trim bench's AC responses was about 120 mV at ss_hot, against 27.6 mV measured, so the eye was lost to compression and not to bandwidth.

The pair and the cascodes are now both 352/0.18 um, the bleed sinks take 5/8 of each tail so the output common mode stays low at hot, and Rs is 6% longer with Cs 6% smaller to keep the zero and the peaking. The pair has 0.31 V of Vsd at ss_hot.

| Corner | Before | After |
|---|---|---|
| tt | 81.0 mV | 128.6 mV |
| ss_cold | 166 mV | 178.0 mV |
| ss_hot | 27.6 mV | 185.5 mV |
| ff_cold | 72.3 mV | 81.4 mV |

Runs: `signoff sim signoff/sorlux_rx.toml link --corner CORNER` for each corner, schematic. The row is met at every corner.
