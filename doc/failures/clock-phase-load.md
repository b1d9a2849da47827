# Track phases slow and skewed under the bootstrapped T/H load

After the T/H gained its kick capacitors, benches/th.sp at ss_cold gave phi_edge_ps = 104 and phi_skew_ps = 21.6, both over
budget (100 ps, 20 ps). phi_trk_b carries about 50 fF of T/H load (two 18 fF kick capacitors and the gate pull-downs)
against 4 fF on phi_trk, and both outputs had the same W 4 driver. The phi_trk_b driver is now W 7 with a W 11 pfet and
the phi_trk driver keeps W 4, which gives at most 79 ps edges and 11.5 ps skew over the four corners.
