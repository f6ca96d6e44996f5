# eye_height, attempt 1

The link bench first placed the slicer clock half a bit after the chain's group delay over 1 to 10 MHz. The eye was still opening at that instant at every corner, so the clock sat early. The bench now runs the PRBS record once with the slicer idle, takes the phase and latency of the widest eye, and places the clock there.

| Corner | Before | After |
|---|---|---|
| tt | 69.7 mV | 81.0 mV |
| ss_hot | 21.9 mV | 27.6 mV |

Runs: `signoff run signoff/sorlux_rx.toml` before, `signoff sim signoff/sorlux_rx.toml link --corner tt` and `--corner ss_hot` after, schematic. The after runs already have the current-limited slicer of offset_sigma attempt 1, which changed the tt eye by less than 1 mV. The row still misses at ss_hot, where the equalized channel reaches only 13 MHz at the flattest code.
