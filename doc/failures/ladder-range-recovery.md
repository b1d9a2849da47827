# Ladder left 0.13 LSB after a change to the narrow range at ss_hot

With the new range drivers in place and R_u at 107 ohm (res_high_po 5.73 x 0.6), the ladder bench
gave to_narrow_error_lsb = 0.127 at ss_hot and 0.069 at tt (schematic), against 0.1 LSB. The
full-scale steps left 0.045 LSB at ss_hot. A probe run of the same deck at ss_hot showed each line
within 0.4 mV of its own tap at the decision, while taps 47 and 17 sat 5.2 and 3.9 mV above their
DC values. The error was in the ladder, not in the selectors.

After a change to the narrow range every line moves from tap 2j to tap 16 + j, by up to 94 mV. The
lines below mid-scale all draw charge and those above all return it, which drives the ladder's odd
mode (tap x against tap 64 - x). That mode decayed with about 1.4 ns at ss_hot, and the drivers
took 1.13 ns there from range_q to the last line on, including a 0.26 ns gap between the halves.

R_u went down to its 100 ohm floor (5.73 x 0.5, 101 ohm at tt), each nfet line is now driven
straight from its NAND, and the nfet lines are sensed by plain inverters. The drivers then took 0.88
ns at ss_hot (0.57 to 0.88 ns over the corners) with a gap of 0.08 to 0.15 ns. The worst error after
the change to the narrow range became 0.088 LSB at ss_hot, 0.090 at ss_cold, 0.046 at tt and 0.021
at ff_cold (ladder bench, schematic).

R_u later went down to 50 ohm, for the held sample after a range change rather than the lines at the decision
(doc/failures/convert-first-sample-after-range-change.md).
