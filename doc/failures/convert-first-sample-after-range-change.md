# First sample after a change to the narrow range wrong at ss_cold

The first whole `signoff run` with the range logic, the tapered ladder and the neutralized hold gates gave
code_errors = 2 at ss_cold and none at the other corners (`convert`, schematic). Both were the first sample
after a change from the wide to the narrow range: code 2 read as 1 and code 3 as 2. A probe run of the first
226 ns at ss_cold showed the reference lines within 0.5 mV of their taps at the decision, as the ladder bench
had found, but the held differential drifting by 7.5 mV in the hold phase, from -172.2 mV at the sampling
edge to -179.7 mV at the decision against an input of -168.75 mV. At 101 ohm the lines switch about 3 ns
before the sampling edge and settle with about 1.2 ns, so they and the preamplifier outputs were still
moving after it, and every output near the low end swung by 0.7 to 0.9 V in the hold phase. Those swings
reach the floating hold nodes through the input devices' Cgd and the hold-side neutralization caps, which
over-cancel the Cgd of devices in saturation.

The ladder bench now prints range_hold_error_lsb, the held sample's error at the decision after each range
change, and reproduced 0.89 LSB at ss_cold. Scratch runs of the ladder bench at ss_cold (schematic):

| R_u | hold-side cap | range_hold_error_lsb | th settle_residual_mv at ss_hot |
|---|---|---|---|
| 101 ohm | 1.75 um | 0.89 | 1.01 |
| 70 ohm | 1.75 um | 0.73 | |
| 50 ohm | 1.75 um | 0.59 | |
| 50 ohm | 2.0 um | 0.95 | |
| 101 ohm | 2.0 um | 1.45 | |
| 101 ohm | 1.5 um | 0.45 | 1.69 |
| 50 ohm | 1.5 um | 0.31 | 1.66 |
| 33 ohm | 1.5 um | 0.24 | |
| 50 ohm | 1.35 um (kept) | 0.18 | 2.08 |
| 50 ohm | 1.25 um | 0.10 | 2.36 |

The whole convert at ss_cold still gave 2 wrong codes at 50 ohm with 1.75 um caps, and 3 at 70 ohm. The
hold-side cap trades the full-scale step's settling against this drift, so it went down to 1.35 um, and R_u
to 50 ohm, below the planned 100 ohm floor; the ladder then draws 125 uA from vrefp. A row holds
range_hold_error_lsb to 0.25 LSB at every corner.
