# Track phases too slow for the transmission gates

The transmission gates put about 0.4 pF on phi_trk and 0.7 pF on phi_trk_b, against some 50 fF of the bootstrapped
switch. With the old single output inverters (W 4 and W 7) the phases had 0.16 to 0.30 ns edges and 80 ps of skew at tt
(scratch transient with the new T/H), against 100 ps and 20 ps. Each phase now has a three-inverter taper scaled to its
load. That added about 0.1 ns to t_d, which reached 1.05 ns at ss_hot, so the delay inverters went from L 0.37 to L 0.32.
benches/th.sp gives phi_edge_ps at most 71, phi_skew_ps at most 8.7 and td_ns 0.55 to 0.94 over the four corners.
