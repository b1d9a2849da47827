# DR11 decisions lost at ss_cold after the input pair was shrunk

After the input pair went to W 6 and the degeneration to 15 kohm, benches/comparator.sp at ss_cold gave dr11_errors = 8:
every 1.25 mV decision was overturned by the full-scale step that reaches the input 0.5 ns after the falling edge, and
regen_ns rose to 1.40 ns at ss_hot and ss_cold. The larger degeneration had cut the mirror current in reset, so the
latch nodes charged from ground more slowly and the decision was still in its integration phase when the step arrived.
Mirrors of W 10 with 12 kohm (1.25 times the diode current) restored regen_ns to 1.28 ns and dr11_errors to 0 at every
corner, at 42 uA (tt).
