# Noise estimate under mismatch

The transition noise estimate (`benches/noise.py`) reads the comparator's decision window from a
transient in which one comparator decides a 0.1 mV input. Run inside the model bench on a mismatch
sample (tt sample 1), it stopped: the latch did not regenerate after integrating. That comparator's
offset is −13.9 mV, so the 0.1 mV input lost to it, and the latch nodes moved 25 mV apart during the
integration before they regenerated the other way.

A binary search for the offset, and a decision 0.1 mV beyond it, less a run at the offset itself,
still left a difference that stalled for 50 ps where the latch's own switching kicked it, and the
integration time read 2.7 ns in place of about 0.25 ns.

The model bench therefore runs the estimate on a copy of the run's header with mismatch switched off
(`.param MC_MM_SWITCH=0`), so the estimate is of the nominal circuit at the run's corner. It gives the
same 165.22 uV rms at tt as `make noise`. The search and the subtraction were not kept.
