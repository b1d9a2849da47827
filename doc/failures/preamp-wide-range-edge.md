# Wide-range end transitions pulled inward

In the 0.8 Vpp range the dummies beyond j = 0 and j = 32 share the end taps. With R1/R0 = 0.3 in both ranges, a DC sweep
of the array with ideal taps (scratch, tt, ss_hot, ss_cold, ff_cold) put transitions 1 and 31 0.20 to 0.22 LSB inward,
which leaves code 1 and code 30 centres only 0.28 to 0.30 LSB inside their codes against the 0.25 LSB required. Each
averaging link now has a fixed R1 = R0 branch and a parallel branch through a pfet switch that brings R1 to 0.3 R0 in
the 0.4 Vpp range. In the 0.8 Vpp range the pull is now at most 0.08 LSB at the four corners.
