# linearity bench over its CPU budget

The first benches/linearity.py took 4 to 6 CPU-minutes a mismatch sample against 1.5. Scratch runs at tt with
mismatch (seed 7, schematic) split the time. Each array sweep deck spent 9.2 s expanding the netlist with its
mismatch parameters and only 2.2 s in its transient, and the comparator deck ran three sets of 31 comparators,
about 33 s a set with the 0.1 ns step. A larger step is not an option there: with a 0.5 ns maximum step the same
31 offsets moved by up to 5 mV and their sigma fell from 7.35 to 5.05 mV, while 0.02 ns reproduced the 0.1 ns
offsets to within one ramp step.
The sets at 1.25 and 1.6 V moved to the comparator bench, and both ranges now sweep in one deck with an alter of the
range pin, which gives outputs identical to the two decks (same seed, within 0.1 nV). Two samples at tt through
signoff sim took 99 CPU-s in all, about 50 s a sample.
