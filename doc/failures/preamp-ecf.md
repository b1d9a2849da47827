# Averaging gives an ECF of 2.3, not 2.66

Six tt_mm samples of the array (scratch DC sweep, ideal taps) gave an averaged transition sigma of 1.83 mV against a raw
preamplifier offset sigma of 4.2 mV (240 isolated tt_mm preamplifiers), an ECF near 2.3 against the 2.6 budget. R1 is
0.3 of the R0 resistor, but the network spreads current against the whole output load R0 || r_out, about 16 kohm at tt,
so the working ratio is 0.52, where python/averaging.py gives 2.3. R1 of 0.3 of the whole load (rx of l = 1.49) brought
the gain at ss_hot to 8.90 and the bandwidth to 162 MHz, both under target, so it was not kept. With the comparator's
0.74 mV share the transition sigma is about 2.0 mV, inside the 2.1 mV budget.
