# Encoder: ROM line skew above the t and tb overlap

The design review (DR18) put the rate of a dropped Gray bit near once a month with the input parked on a
threshold, from a comparator still resolving 4.5 ns after the falling edge. Two things in that estimate
did not hold once the logic went through the stock flow (`doc/logic.md`, commit ae97302):

- The routed skew from two adjacent ROM lines into a shared Gray bit is 148.6 ps (comparator 6 turning
  off, Gray bit 2, at the flow's slow corner), above the one NAND delay of about 0.1 ns by which t and
  tb overlap. Synthesis merged the lines into AND-OR gates and put one gate more on tb[6]'s path than on
  t[6]'s. So bit 2, which Gray codes 5 and 6 share, can drop for about 50 ps while line 6 goes out and
  line 5 comes on. A register edge inside that gap loads a code several LSB low (code 0 to 2 for 5 or 6).
- A comparator output must change about 1.7 ns before the register edge to reach the Gray bit through
  that path (arrivals of 8.02 and 8.17 ns against the edge at 10 ns, launched at 6.5 ns), so the
  decision that matters comes 3.3 ns after the falling edge, not 4.5 ns.

With the latch's delay table at ss_hot (1.276 ns from 1 mV, 93 ps a time constant), a decision that
late needs the comparator's input within 2.6e-13 V of its trip, and only the part that lands inside the
50 ps glitch counts. That gives one such error in about 1.5 hours at 100 MS/s with an input spread
evenly over the range, and one in about 4 minutes with the input parked on a threshold, where the
estimated transition noise of 198 uV rms spreads it. Each 0.15 ns of path moves these by a factor of 5.
The table is at 1.71 V and 125 C and the flow's slow library at 1.60 V and 100 C, so these are
estimates of the order, given in the datasheet.

Not fixed yet, and kept in `signoff/pending` as rom_line_skew. The fixes to weigh are an encoder in which
each comparator reaches only the one Gray bit that it flips (then a late comparator costs at most one
LSB whatever the skew), or paths into each shared bit held equal in the flow.
