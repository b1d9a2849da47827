# Model bench: a sweep that started from a failed operating point

The model bench's array sweep first started at −28 LSB, as linearity's starts at −19 LSB. At tt
sample 1 every method of finding that operating point failed (gmin stepping, then source stepping),
and ngspice went on from a transient operating point without an error. The sweep's outputs then
carried an error that took the whole ramp to decay: against a sweep that started at mid-scale they
differed by 35 mV at the start, about 13 mV at −20 LSB and 2 mV near mid-scale, and against an
operating point solved at −19.6 LSB by 8.7 mV. The failed operating point also took 10 of the bench's
88 CPU-s.

The sweep now starts at mid-scale, moves to −28 LSB in 200 ns, and ramps from there. Its outputs then
lie within 1.2 mV of the operating point at −19.6 LSB, about the sweep's own lag, and the bench took
74 CPU-s alone at tt. The T/H deck skips the direct Newton attempt at its operating points, as the
sweeps do, which cut it from 18.4 to 13.3 CPU-s with the same results.

In the CI run of 9b05e66 two of linearity's sweeps (ss_hot, samples 6 and 7) also went on from a
transient operating point, at −19 LSB. Their operating point fails even at mid-scale. A copy of sample
6 that waited 3 us at mid-scale before its ramp gave transitions within 0.0012 LSB of the CI run's
and 0.0001 LSB of a 200 ns lead-in, so linearity was left as it is.
