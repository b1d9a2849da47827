# Gain below 8 at 125 C with low resistors

The crossing runs asked for by the design review (1.71 V, 125 C, res low; scratch AC deck at the zero crossings of
outputs 1, 16 and 31 with ideal reference taps and the comparator loads) give a lowest gain of 6.93 (ss), 7.26 (tt) and
7.57 (ff), against 9.11 at ss_hot. R0 is 25 % lower there, so the output CM rises to 1.40 V and leaves the bleeders
(Vdsat 0.21 V) only 0.31 V; their drain conductance takes r_out from about 30 kohm down to about 22 kohm. Three
attempts, each moving ss_hot bandwidth below its 170 MHz target:
1. R0 of l = 34 instead of 27.2 (before the neutralization capacitors): 7.75 here, 10.0 and 153 MHz at ss_hot.
2. Bleeders of L 0.75, W 36: 7.16 here, 133 MHz at ss_hot.
3. Input pairs of W 20 (unit deck, 19 fF load): 8.67 here, 173 MHz at ss_hot before any array or wire load.

The whole benches/preamp.sp run at the three crossings with the ladder and bias (scratch copies, schematic) confirms
6.93 (ss), 7.26 (tt) and 7.57 (ff), with bandwidth_min 201 to 203 MHz and the output CM at 1.38 to 1.41 V. Four more
attempts, each in the same scratch bench at ss_hot and at the ss crossing (ss, 1.71 V, 125 C, res low):
4. A replica in flash_bias, a res_high_po of 3.9 R0 beside the pfet diode so that R0 carries a current that follows
   1/R0, with an lvt level shifter. The CM no longer moves with R0 (1.29 V at ss_hot, 1.31 V at the crossing) and the
   gain is 9.47 at ss_hot and 8.07 at the crossing, but bandwidth_min is 158 MHz at ss_hot. With 10 % more tail and
   bleeder current and bleeders of W 22.5 it gives 9.43 and 172 MHz at ss_hot and 8.08 at the crossing, and the CM
   falls to 1.10 V at ss_cold, because the replica's drop is the pfet Vsg less an nfet Vgs, which grows by 0.14 to
   0.18 V from 125 C to -40 C with every level shifter tried (nfet_01v8 W 20 to 320, lvt W 10 and 40).
5. The present bias with 15 % or 20 % more tail and bleeder current (unit deck of one preamplifier with the bias and
   a comparator load; the array gives about 0.945 of its gain): 7.6 and 7.8 here, the CM at ss_cold 1.258 and 1.246 V, and 1.8 or 2.4 mW more at tt.
6. Input pairs of L 0.35 (unit deck): 3.8 % more gain here and 5 % more bandwidth at ss_hot, but 20 % more raw offset.
7. L 0.35, W 20 inputs, 10 % more current and R0 of l = 28 (unit deck): about 8.2 here but about 160 MHz at ss_hot.

Not met. The best figure kept is 6.93 at ss with low resistors, which is not one of the four sign-off corners. The CM
at ss_cold is what stops both bias schemes: 1.27 V there today, against the comparator window's 1.25 V.

After the preamplifier current and R0 were scaled by 1.2 for the hold-side neutralization
(doc/failures/th-array-settling.md), `signoff run signoff/flash_adc_crossing.toml` gives 6.82 at the ss crossing,
and `make crossings` gives 7.15 (tt) and 7.46 (ff, 1.71 V, 125 C, res low). The ss case is the row
preamp_gain_res_low of that configuration, listed as not met.

With the cascodes of `doc/failures/array-output-wiring.md` (attempt 8), r_out is the bleeder's alone, near 70 kohm,
so the gain follows R0 more closely than before: `signoff run signoff/flash_adc_crossing.toml` on the extracted
array gives 6.47 at the ss crossing against 9.03 at ss_hot (6.74 before the cascodes). The row stays listed as not
met; a tail current that follows 1/R0, so that gm R0 holds over the resistor corners, is the next design to try.

Attempt 9 met the row. The tails now come from a constant-gm cell whose lvt device runs at the input
pairs' current density against a res_high_po, so the pairs' gm follows 1/R of the same material as R0,
and a replica loop sets the bleeders so that the drop across R0 is 2/9 of vdda at every corner
(`spice/flash_bias.spice`, `doc/failures/bias-replica-loop.md`). `signoff sim` of the crossing
configuration's preamp bench on the extracted array gives 8.29 at ss, 1.71 V, 125 C with low resistors,
with the tails at about 142 uA there, and 9.43 with 157.1 MHz at ss_hot. The gain there is still 12 %
under ss_hot's, because the bleeders carry 50 % more current at low resistance and their r_out falls
with it.
