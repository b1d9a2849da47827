# Track-and-hold settling with the preamplifier array as its load

The old bench loaded each hold node with a 1.5 pF capacitor. Once benches/th.sp loaded the T/H with
flash_preamp_array on its own ladder and bias instead (tt, schematic, wide range), the full-scale step left
3.1 mV at the clock edge and settle_residual_mv was 2.18, against 1.25. With the 31 comparators on the outputs as
well, a scratch 32 ns run left 3.8 mV at the edge and 2.8 mV in hold.
The error falls fast for the first nanosecond (tau near 0.35 ns, R_on with the hold node) and then follows a tail
of about 8 % of the step with tau near 1 ns, the settling of the preamplifier outputs. Each output moves by
hundreds of mV and its input device's Cgd returns that current to the hold node, through R_on and the 50 ohm source
during track and onto the floating hold node after the sampling edge. The first hold phase after each level change
drifted by 0.5 to 1.9 mV, against 0.3 mV on a repeated level.
A scratch copy of the array with the drains of the hold-side input devices tied to a fixed 1.4 V (th, tt) left
0.005 mV, which put the whole residual on the Cgd of those devices. The array now cancels it as it does on the
reference side, with a cap_mim_m3_1 from the opposite output onto each hold gate. The neutralization costs output
bandwidth, so the preamplifier current and R0 were scaled by 1.2 together, which keeps gain and output CM. Scratch
runs of th and preamp at ss_hot (schematic):

| variant | th residual | preamp bandwidth_min | preamp gain_min |
|---|---|---|---|
| first cut | 5.78 mV | 161.8 MHz | 9.11 |
| 2.0 x 2.0 um caps | 1.11 mV | 135.9 MHz | 9.11 |
| 2.0 x 2.0 um caps, current x 1.15 | 0.58 mV | 151.3 MHz | 8.97 |
| 2.0 x 2.0 um caps, current x 1.25 | 0.36 mV | 160.8 MHz | 8.89 |
| 1.75 x 1.75 um caps, current x 1.2 | 1.01 mV | 161.4 MHz | 8.93 |

The current scaling costs about 2.4 mW at tt. The caps were later brought down to 1.35 x 1.35 um, because
larger ones disturb the held sample after a range change (doc/failures/convert-first-sample-after-range-change.md);
th then left 2.08 mV at ss_hot. The th bench's limit is 0.1 LSB of the 0.8 Vpp range that its
full-scale step spans, 2.5 mV.
