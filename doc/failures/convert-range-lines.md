# Wrong codes after a range change with the first-cut range lines

The first `convert` run with the range pin toggled at three phases of the cycle in both directions
(range logic in place, first-cut ladder and array otherwise, `signoff sim` at tt, schematic) gave
code_errors = 7. Every code_range was right, and every wrong code was the first or second sample in
the new range: wide code 27 read as 28 and wide 1 as 0 after narrow-to-wide changes, narrow 2 as 8,
3 as 9 and 9 as 12 after wide-to-narrow changes. range_q moved the ladder at the start of the track
phase as intended, so the ladder had about 9 ns before the decision, but its range lines were driven
by minimum inverters into 86 selectors and were still moving when the comparators latched (DR13). The
ladder now has tapered range drivers with break before make, and `ladder` measures the reference error
at the next decision after each change.
