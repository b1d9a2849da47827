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
     - ``linearity`` prints ``tail_margin_wide_mv`` (lowest tail Vds less its Vdsat) at every
       corner; ``convert`` runs the wide range at ss_cold. Open: the margin is negative at
       ss_cold and ss_hot (``tail_headroom`` in pending).
   * - DR3
     - The hold node carries 43 gates with Miller Cgd (2.5 to 4 pF), so 350 ohm cannot settle a
       full-scale step in the track window, and the load changes with level.
     - high
     - Hold node budgeted as C_H plus gates, R_on at most 150 ohm at ss_cold, settling within
       5 ns minus t_d at 45 % duty.
     - ``th``, loaded by the preamplifier array itself, holds the residual of a full-scale step
       to 0.1 LSB (row ``th_settling``), with R_on and pedestal rows; ``convert`` steps full
       scale at every corner. The array's outputs settling through the input Cgd left 5.8 mV
       at ss_hot until the hold gates were neutralized (``doc/failures/th-array-settling.md``).
       On the drawn array that left 3.2 to 5.5 mV (``doc/failures/array-hold-line-coupling.md``).
       The cascodes now keep the outputs off the hold gates, and a clamp on each output keeps
       a full-scale step from driving the outputs into collapse; the residual is 0.31 to
       0.64 mV at the four corners, extracted (``doc/failures/preamp-output-collapse.md``). The
       ``model`` bench reads the T/H's tracking time constant and pedestal at five levels at every
       corner and sample, and the model tracks with them (``doc/model.md``).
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
     - ``make crossings`` runs ``preamp`` at the crossings (``doc/crossings.md``), and the
       configuration ``flash_adc_crossing`` holds the gain at ss, 1.71 V, 125 C with low
       resistors to 8. Open: it is 6.82 there (``preamp_gain_res_low`` in pending, seven
       attempts in ``doc/failures/preamp-low-resistance-gain.md``).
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
     - ``convert`` at ff_cold; ``linearity`` prints the output common mode at every corner;
       ``comparator`` decides 1 mV at 1.25 V and 1.6 V at every corner (row
       ``comparator_cm``). Open as a budget: at ss_cold the comparator's front end loses its
       gain above about 1.45 V, above the highest output CM there (``comparator_cm_window``).
   * - DR10
     - Fault reruns and the whole-converter transient were left out of the CPU budget.
     - medium
     - ``convert`` runs the 64 code centres once; faults aim at short benches.
     - CPU time of each bench is recorded in the README, and each is within its share.
   * - DR11
     - Tracking resumes t_d after the latch edge while a slow decision still regenerates.
     - low
     - t_d at least three regeneration time constants at ss_hot.
     - ``comparator`` bench, row ``comparator_dr11`` at every corner; ``th`` holds t_d to 0.5
       to 1 ns (row ``th_track_delay``).
   * - DR12
     - The settling budget was longer than the track window.
     - low
     - Budget stated against the window.
     - The runs of DR3; ``th`` prints the track window it measures (``track_ns``).

Review of the first cut
-----------------------

The first cut of every block was read again against its benches and the first sign-off run, and two
more cases came from an outside reading of the plan. The rows below follow the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - Minimum inverters drove the range lines into 86 selectors, so at ss_hot the lines crossed
       mid-rail 8 to 20 ns after the pin, with both halves of each selector on in between.
     - high
     - Tapered range drivers with edges under 0.5 ns, break before make between the narrow and
       wide devices.
     - ``ladder`` prints the range line edges and the break-before-make gap at every corner;
       ``convert`` toggles the range both ways.
   * - DR14
     - The range pin acted on the ladder at once, so a toggle just after a sampling edge moved the
       references under a decision, and the code after a toggle could belong to either range.
     - high
     - range is sampled at the start of each track phase by the range logic, and the range of
       every code leaves beside it as ``code_range``.
     - ``convert`` toggles at three phases in both directions with telling codes next to each
       toggle and checks every code and its ``code_range``; ``make test-rtl`` toggles at 25
       phases of the cycle.
   * - DR15
     - Preamplifier kickback on a 20 kohm ladder with 2.5 pF of lines recovers with a 3 ns time
       constant, leaving 0.15 to 1 LSB at the next decision.
     - medium
     - Lower R_u. It went to 50 ohm, below the planned 100 ohm floor, because the lines must also
       be close to their taps by the sampling edge after a range change
       (``doc/failures/convert-first-sample-after-range-change.md``).
     - ``ladder`` prints the worst reference error at the next decision after a full-scale step
       and after each range change (row ``ladder_recovery``), and the held sample's error after
       each range change (row ``ladder_range_hold``), every corner. The model recovers its
       references after a range change with the lines' odd-mode time constant from the ``model``
       bench, and leaves the step's disturbance out (``doc/model.md``).
   * - DR16
     - A 50 to 100 um route from preamplifier to comparator adds 5 to 10 fF, which the 162 MHz
       of the first cut cannot carry.
     - medium
     - Comparators at the array's pitch; bandwidth margin on the schematic. The drawn array puts
       each output on one straight column to the top edge at the 30 um slice pitch.
     - ``preamp`` and every other bench of ``flash_adc`` simulate the extracted array, and
       ``signoff/flash_preamp_array.toml`` holds its bandwidth alone. The first drawing added
       about 26 fF to each output and gave 114 MHz at ss_hot; cascodes on the crossed drain nodes
       took the input devices' drains, Cgd and neutralization caps off the outputs, and the
       extracted array gives 154.5 MHz at ss_hot with its clamps
       (``doc/failures/array-output-wiring.md``).
   * - DR17
     - At 1.71 V, 125 C with low resistors the lowest gain was 6.93 (ss) to 7.57 (ff).
     - medium
     - Gain held at the lowest R0 within the bandwidth at the highest.
     - ``make crossings`` runs ``preamp`` there and records it in ``doc/crossings.md``.
   * - DR18
     - Adjacent ROM lines share Gray bits behind one NAND delay, so a routed skew above about
       0.1 ns can drop a shared bit while a late comparator resolves.
     - low
     - None was planned. The routed skew is 148.6 ps, above the overlap, and a decision must
       reach the register 1.7 ns early, so the rate is far higher than the review's once a month
       (``doc/failures/encoder-rom-line-skew.md``); the fix is open in ``rom_line_skew`` of
       pending.
     - The ``flow`` bench prints ``rom_line_skew_ps``; the datasheet gives the rate.
   * - DR19
     - ``convert`` drove clk, range and rst_n straight from ideal sources.
     - medium
     - 50 ohm on each.
     - ``convert``; the ``th`` bench is loaded by the preamplifier array itself.
   * - DR20
     - The whole CI took 70 minutes on 8 cores before the drawn array, model and flow.
     - high
     - Each bench within its share of about 170 CPU-minutes, counted as each run costs inside CI,
       so that CI passes within 100 minutes on two cores and near 30 on 8.
     - CPU time of every bench, alone and inside CI, and CI's wall time on 8 and on two cores in
       the README.
   * - DR21
     - An asynchronous release of rst_n inside a clock edge's recovery time lets each Gray
       flip-flop leave reset on its own, for example binary 31 for 20.
     - low
     - rst_n is released through two flip-flops on clk_logic, which also clear the encoder.
     - ``make test-rtl`` releases rst_n at 100 phases of the cycle and checks every code.
   * - DR22
     - range_q, the taper and break before make take 1 to 1.5 ns at ss, so the ladder has about
       7.5 ns to settle after a range change rather than 9 ns.
     - low
     - The window is stated as 10 ns less t_d less the range path's delay.
     - ``ladder`` drives the selectors through the range flip-flop and the taper.
   * - DR23
     - The array's supply planes are fed from the left end only, and the tails are biased against
       the bias block's ground, so the far slices lose tail current and move their output common
       mode with the planes' drop, which no bench sees.
     - high
     - Feed the planes from both ends, widen vdda, and bias against the array's own rails.
     - Not built yet: the planes fed from both ends, the bias referred to the array's rails, and a
       rail bench.
   * - DR24
     - With the tails and bleeders biased from ibias alone, the gain follows R0 and falls to 6.47 at
       ss, 1.71 V, 125 C with low resistors.
     - high
     - The tails come from a constant-gm cell whose lvt device runs at the input pairs' current
       density against a res_high_po, so gm R0 holds, and a loop sets the bleeders so that a
       replica of one output sits at 7/9 of vdda, which holds the drop across R0 and leaves each
       bleeder 2/9 of vdda.
     - ``preamp_gain_res_low`` (``signoff/flash_adc_crossing.toml``) and ``make crossings``; the
       ``bias`` bench's rows ``bias_loop_gain``, ``bias_phase_margin``, ``bias_start_current``,
       ``bias_start_cm`` and ``bleeder_headroom`` at every corner; ``output_cm_low`` and
       ``output_cm_high`` on linearity over mismatch. The planted fault
       ``bias_startup_wrong_node.patch`` must fail ``bias_start_current``. Open: the bleeders'
       Vsd over mismatch (``bleeder_vsd_mismatch``) and the bandwidth at -40 C
       (``crossing_preamp_bandwidth``).
   * - DR25
     - The texts said the preamplifier's 1.2 times current could come back down once the cascodes
       replaced the neutralization; the extracted gain-bandwidth needs it.
     - medium
     - Text corrected in the pending list. Five dummies a side were tried on the schematic array
       with no mismatch: in the 0.4 Vpp range transitions 1 and 31 about doubled their error and
       the centre margin fell by 0.045 LSB at every corner, while the 0.8 Vpp range moved by at
       most 0.003 LSB, so six stay.
     - ``power`` at tt; ``preamp_budgets`` in pending. The five-dummy runs are not kept.
   * - DR26
     - linearity found every comparator's offset at one mean common mode while the outputs spread
       over 1.21 to 1.61 V.
     - medium
     - Each comparator of the offset deck sits at its own output's common mode at its crossing,
       the mean of the two ranges', one source a comparator. In the samples tried (tt, ss_hot and
       ss_cold, sample 7) the offsets, found to 0.25 mV, moved by at most one step and DNL and
       INL by under 0.0001 LSB.
     - ``linearity`` (``comparator_cm_min``, ``comparator_cm_max``); the model bench takes the
       0.4 Vpp range's common modes. With the resistor-tracking bias the outputs sit at 1.276 to
       1.515 V, held by the rows ``output_cm_low`` and ``output_cm_high``.
   * - DR27
     - The README gave 0.21 LSB for the first sample after a range change and called the cascode
       divider's units R0-long.
     - low
     - Both texts corrected from the runs: 0.121 LSB at ss_hot (0.118 LSB since the
       resistor-tracking bias), and units as long as the
       averaging links' 22.67 um.
     - README against the last sign-off report.
   * - DR34
     - Codes read soon after power-up are wrong for microseconds while the bias settles, and no
       document said so.
     - low
     - The datasheet and README state that codes are valid 20 us after the supplies reach their range.
     - ``bias`` start-up rows; texts only.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - A comparator resolving late near threshold 17 turns ROM line 16 off and line 17 on through
       different gates; if the routed skew into a shared Gray bit exceeds the make-before-break
       of t and tb, the register can load 10000 or 10001 (31 or 30 for 16 or 17).
     - low
     - Holds as DR18. The routed skew between adjacent lines into each shared bit must stay
       under the NAND delay that t and tb overlap by, and it does not (148.6 ps).
     - ``flow`` (``rom_line_skew_ps``), the datasheet's rate and ``rom_line_skew`` in pending.
   * - B
     - A range change while converting could load a code decided on moving references, or a code
       of one range read as the other.
     - high
     - Holds; fixed as DR13 and DR14.
     - ``convert`` and ``make test-rtl`` as for DR14.
