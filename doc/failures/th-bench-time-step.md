# T/H bench figures that moved with the time step

The th bench ran with ngspice's default trtol of 7 and a largest step of 50 ps. A copy of its tt deck with a
100 ps step, tried to save CPU, moved the pedestal from 0.36 to 0.59 mV. We then ran the tt and ss_hot decks
from the sign-off folders of e4bdf70 directly under ngspice at several steps:

| largest step, trtol | pedestal_mv tt | pedestal_spread_mv tt | phi_edge_ps tt | pedestal_mv ss_hot | phi_edge_ps ss_hot | phi_skew_ps ss_hot |
|---|---|---|---|---|---|---|
| 200 ps, 7 | 0.598 | 1.081 | 73.5 | | | |
| 100 ps, 7 | 0.593 | 1.041 | 73.0 | | | |
| 50 ps, 7 (the bench) | 0.357 | 0.689 | 62.2 | 1.909 | 78.7 | 6.81 |
| 20 ps, 7 | 0.721 | 0.869 | 58.9 | 1.513 | 70.5 | 4.94 |
| 10 ps, 7 | 0.869 | 0.871 | 58.5 | 1.414 | 70.4 | 5.09 |
| 50 ps, 1 | 0.897 | 0.869 | 57.6 | 1.420 | 69.8 | 4.93 |
| 200 ps, 1 | 0.898 | 0.874 | 57.6 | 1.420 | 69.7 | 4.97 |

At trtol 7 the local truncation error lets a step straddle the switch turn-off and the 60 to 80 ps phase
edges, so the charge left on the hold node and the interpolated edge times depend on where the steps fall.
The figures did not move one way: at tt the pedestal read 0.5 mV low, at ss_hot 0.5 mV high.

The bench now runs with trtol 1 and a largest step of 200 ps. Steps of 50, 100 and 200 ps then agree with
the 10 ps run within 0.03 mV and 1 ps at both corners, and the run took 10 to 20 % more CPU than before.
At ss_cold the bench agrees with a 10 ps run within 0.03 mV and 0.3 ps. At ff_cold, where the phase edges
are 47 ps, a 10 ps step at trtol 7 is not enough, so we compared with 3 ps:

| ff_cold | pedestal_mv | pedestal_spread_mv | phi_edge_ps | phi_skew_ps |
|---|---|---|---|---|
| 50 ps, 7 (the bench before) | 2.190 | 0.782 | 57.5 | 4.13 |
| 10 ps, 7 | 2.474 | 1.176 | 48.5 | 4.24 |
| 3 ps, 7 | 2.631 | 1.211 | 46.9 | 3.99 |
| 200 ps, 1 (the bench now) | 2.629 | 1.232 | 47.0 | 3.95 |
| 50 ps, 1 | 2.630 | 1.248 | 47.0 | 4.10 |
| 10 ps, 1 | 2.613 | 1.217 | 47.0 | 4.04 |

Every th row is still met. The pedestal at ss_hot reads 1.42 mV where it read 1.91 mV. The row closest to
its limit is now the pedestal spread at ff_cold, 1.23 mV against 1.25 mV, where the old bench read
0.78 mV. Its runs at trtol 1 spread from 1.21 to 1.25 mV with the step, so its margin is within the
solver's own scatter, and that margin is listed in `signoff/pending` (th_pedestal_margin).

The ladder and convert benches carry d_cosim instances, for which ngspice cuts trtol to 1 itself. The
ladder bench keeps 2 (`set xtrtol=2`), where its held error after a range change stays within 0.001 LSB
of a run with a quarter of its step, and convert goes back to 7, where its codes and power do not move.
