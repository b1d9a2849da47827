# Bleeder loop that missed its common mode

The first cut of the resistor-tracking bias took the tails from the constant-gm cell, as now, and set
the bleeder line with a replica loop whose nfet pair steered 40 uA between vdda and the bleeders' pfet
diode. On the schematic it held the gain (9.37 at ss, 1.71 V, 125 C with low resistors, 10.33 at
ss_hot), but the outputs' common mode fell to 1.08 to 1.21 V, under the comparator window, and the
ss_hot bandwidth to 148.0 MHz, because the output clamps began to conduct at the lower common mode.
Those figures are from `signoff sim` runs of the preamp bench on that cut.

An operating point of the bias with the schematic array (every hold and tap at 0.9 V) showed three
causes:

1. The pair into a diode has a loop gain near 13. The pair must move about 10 uA between corners, which
   takes about 50 mV at its inputs, so the replica sat 12 mV (tt) to 77 mV (ss with low resistors) off
   its target.
2. The replica was a quarter slice, and a quarter of the bleeder (W 7.15, one finger) falls in another
   model bin than the array's 14.3 um fingers. It carried 2.6 % more current per width than the array's
   bleeders, which is about 15 mV at the outputs.
3. The replica's pair gate sat at 4/9 of vdda, 0.1 V under the inputs' 0.9 V, so its tail ran at a
   lower Vds than the array's.

The loop is now a five-transistor amplifier whose output is vbp itself, with the 86 bleeder gates and
the 1.8 pF capacitor as its dominant pole, behind matched lvt followers. The replica has the array's
finger widths, a cascode and a clamp, and its pair gate is at vdda/2. With a half-slice replica the
operating point put the outputs within 12 mV of 7/9 of vdda at tt, ss_hot, ss_cold, ff_cold and the
low-resistor crossing (schematic array, no mismatch).

Over mismatch that replica was not enough. The loop copies the replica's own tail and bleeder errors
to the whole array, and both devices run where a millivolt of threshold moves their current by 1 to
2 %. linearity at ss_cold over 10 samples put the outputs at 1.255 to 1.411 V and the lowest bleeder
Vsd at 0.299 V. A scratch operating-point bench over the same 10 samples gave 24 mV rms of output
common mode with half an output as the replica and 21 mV with a whole one. The replica is now a whole
output, paid for by running the tail line, the followers and the amplifier at half their first
current. linearity then gives 1.276 to 1.515 V over the four corners and 0.323 V as the lowest
bleeder Vsd (ss_hot), which stays as a budget in `signoff/pending`. These are `signoff sim` runs on the
extracted array.

The amplifier's pair was first a regular nfet of W 4, L 2. At ss_cold its tail's drain sat at 0.7 mV,
deep in triode. lvt devices of W 16, wider followers and half the current raise it to 92 mV. The
bias bench now gives a loop gain of 58.2 to 58.5 dB and 78 to 80 degrees of phase margin at the four
corners.
