# Model bench: an end dummy's fit that ran away

The first cut of the model bench fitted each slot's drive with S·tanh(A·(x − offset)/S) on the points
within 0.12 V of its crossing, from a sweep of ±24 LSB. At ss_cold sample 5 it stopped with a singular
matrix in the fit of slot 1, a dummy whose crossing lies 20 LSB out. Once the step was solved as a
least-squares problem the fit went on and returned a swing of 60,400 V, which the model refused.

Slot 1's drive saturates at about −0.45 on one side and +1.59 on the other, because the end of the
network and the cross-connected termination load its two outputs unequally, and the sweep held only
0.05 V of it below the crossing. A symmetric tanh cannot follow that, and the fit traded swing against
gain without end, towards a straight line.

The sweep now runs ±28 LSB at the same ramp slope, the damped step is solved as a least-squares problem,
and the swing is held to at most twice the largest drive seen. Slot 1 then fits with a swing of 3.15 and
the run gives an agreement of 0.032 LSB, against 0.024 to 0.035 LSB in samples 1 to 4 at ss_cold before
the change. The dummies' crossings lie outside the input range, where only their
saturated side acts on the outputs that the comparators read.
