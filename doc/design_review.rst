Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each finding below came with a failing case worked through by hand. The plan was fixed for
every finding and no requirement was eased. The last column names the test or run that covers the
finding now, or says why it is still open (those items are also in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One pair on (vinp, vinn) and one on (ref_p, ref_n) is unbalanced by the threshold, so
       output 31 keeps 25 % of its gm at ss_hot and a wide transition moves by about 10 LSB
       for 1 % of tail mismatch.
     - high
     - Pair A compares vinp with ref_p, pair B vinn with ref_n, drains crossed.
     - ``preamp`` bench prints all 31 gains; ``linearity`` sweeps both ranges.
   * - DR2
     - In the wide range a pair's common mode falls to 0.70 V, which leaves the tail 0.05 to
       0.1 V at ss_cold.
     - high
     - Tails in weak inversion, Vdsat at most 80 mV at ss_cold.
     - ``linearity`` prints ``tail_margin_mv`` (lowest tail Vds less its Vdsat) at every
       corner; ``convert`` runs the wide range at ss_cold.
   * - DR3
     - The hold node carries 43 gates with Miller Cgd (2.5 to 4 pF), so 350 ohm cannot settle a
       full-scale step in the track window, and the load changes with level.
     - high
     - Hold node budgeted as C_H plus gates, R_on at most 150 ohm at ss_cold, settling within
       5 ns minus t_d at 45 % duty.
     - ``convert`` (full-scale steps) at every corner; ``th`` bench prints settling, R_on and
       pedestal. The model's tracking time constant is open until the model is built.
   * - DR4
     - Gain budgeted as gm R0 ignores r_out; the centre gain at ss_hot falls from 9.2 to 7.6.
     - high
     - A = gm (R0 || r_out) with gds from the gm/ID tables.
     - ``preamp`` bench, row ``preamp_gain``.
   * - DR5
     - Sized at the highest R0, the gain falls to about 6.7 at fast, 125 C, 1.71 V with low
       resistors.
     - medium
     - Gain sized at the lowest R0 at 125 C, bandwidth at the highest.
     - Open: the crossing runs of the ``preamp`` bench are not done yet (``crossings`` in
       pending).
   * - DR6
     - ECF 2.5 with D = 4 is impossible: reaching 5 % within 4 needs R1/R0 of 0.59, where ECF
       is 2.2.
     - medium
     - R1/R0 near 0.30 (ECF 2.66), D = 6, 43 preamplifiers.
     - ``python/averaging.py`` (ECF and gain loss against R1/R0) and its test;
       ``linearity``.
   * - DR7
     - In the wide range the dummies beyond the ends sit on the end taps and pull transitions 1
       and 31 inward, so code centre 1 can read code 0.
     - medium
     - Every code centre stays at least 0.25 LSB inside its code; the wide range switches
       R1 up to R0.
     - ``convert`` (code centres in both ranges); ``linearity`` prints
       ``wide_t1_error_lsb``, ``wide_t31_error_lsb`` and the centre margins.
   * - DR8
     - With Gray-to-binary ahead of the only register, a comparator resolving at the edge near
       transition 16 gives codes 0, 23 or 31.
     - high
     - Gray register, then Gray-to-binary; three-input AND on t and tb of NAND SR latches.
     - ``make test-rtl`` presents the old, both-high and new states at every boundary and
       checks each within 1 LSB.
   * - DR9
     - The 1.0 to 1.35 V output window cannot be met because R0 spreads while its current is
       fixed by ibias.
     - medium
     - Window 1.25 to 1.6 V; the comparator works at 1.6 V at ff_cold.
     - ``convert`` at ff_cold; ``linearity`` prints the comparator offset spread at 1.25 V
       and 1.6 V and the output common mode at every corner; ``comparator`` bench at both.
   * - DR10
     - Fault reruns and the whole-converter transient were left out of the CPU budget.
     - medium
     - ``convert`` runs the 64 code centres once; faults aim at short benches.
     - CPU time of each bench is recorded in the README.
   * - DR11
     - Tracking resumes t_d after the latch edge while a slow decision still regenerates.
     - low
     - t_d at least three regeneration time constants at ss_hot.
     - ``comparator`` bench prints ``dr11_errors`` at every corner.
   * - DR12
     - The settling budget was longer than the track window.
     - low
     - Budget stated against the window.
     - The runs of DR3.
