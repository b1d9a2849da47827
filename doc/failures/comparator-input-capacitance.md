# Comparator input capacitance 28 fF

With an input pair of W 12 L 0.25 the comparator offset was 5.5 mV, but an AC test of the input current (scratch deck,
tt, 1.25 and 1.51 V CM) gave 28 fF per input for a differential signal, most of the preamplifier's 35 fF output budget.
Cgs and Cgb were 13 fF; the rest was the gate overlap multiplied by the gain of about 2.7 into the degenerated diode
nodes, the same gain that suppresses the pfet offset. W 6 with a 15 kohm degeneration resistor gives 15 fF at an offset
of 6.6 mV (tt). The comparator's share of a transition's sigma, offset over the preamplifier gain of 9, grows from
0.62 to 0.74 mV, which the 2.1 mV transition budget absorbs.
