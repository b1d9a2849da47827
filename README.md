# flash_adc

flash_adc is a 5-bit, 100 MS/s flash ADC in SKY130 for the digital buck controller of a
power-management chip. It digitizes the output-voltage error in a window around the loop reference,
0.4 Vpp or 0.8 Vpp differential full scale as the `range` pin selects, and gives an offset-binary
code one clock cycle after its sample. The preamplifier array uses resistive averaging between
neighbouring outputs, with six dummy preamplifiers a side and a cross-connected termination at each
end, so that each transition sees the offset of several preamplifiers averaged down.

```
 vinp ─┐   flash_th        flash_preamp_array           flash_comparator x31     flash_encoder (SV)
 vinn ─┴─► TG + C_H  ──►  31 + 12 averaged preamps ──►  latch + NAND SR (t, tb) ──► AND3 ► Gray ROM ► reg ► G2B ─► code[4:0]
                     ref_p/ref_n ▲      ▲ vbn, vbp             ▲ vbc  ▲ phi_rst          ▲ clk_logic, rst_sync_n
 vrefp ─┐ flash_ladder           │      │                      │      │                  │
 vrefn ─┴─► 64 R_u + tap TGs ────┘      └──── flash_bias ◄── ibias    └── flash_clock ◄── clk

 range ─► flash_range (SV): range_q at the start of each track phase ─► ladder taps and averaging links
 rst_n ─► released on the second clk_logic edge (rst_sync_n) ─► encoder;  code_range registered with the code
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, sized from the gm/ID and delay
tables in `python/tables/`. The encoder and the range logic are SystemVerilog in `rtl/` and run inside
the transistor benches through ngspice's d_cosim with Verilator, each in its own library.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 50 ohm source | differential error input |
| vrefp, vrefn | in | 1.1 V, 0.7 V | ladder ends |
| ibias | in | 20 uA into the pin | comparator tails and the bias loop's amplifier; the preamplifier currents follow the resistors instead |
| clk | in | 1.8 V CMOS, 100 MHz, 45 to 55 % duty | samples on the rising edge |
| range | in | 1.8 V CMOS, may change at any time | 0 selects 0.4 Vpp, 1 selects 0.8 Vpp |
| rst_n | in | 1.8 V CMOS | reset of the encoder and range registers, asserted at once, released on the second rising clk edge; codes are valid 20 us after the supplies reach their range (`bias` start-up rows) |
| code[4:0] | out | 1.8 V CMOS | offset binary, one cycle of latency |
| code_range | out | 1.8 V CMOS | the range in which code[4:0] was converted, registered with it |
| vdda, vssa | supply | 1.71 to 1.89 V | analog |
| vddd, vssd | supply | 1.71 to 1.89 V | clock, latches and logic |

### Range changes

The range pin is sampled once a conversion, when the track phase starts (t_d, 0.5 to 1 ns, after the
falling clk edge). That value holds the ladder's tap selectors and the averaging links until the next
track phase, so the references settle while the comparators are idle, and it follows its sample through
the pipeline to code_range. A pin change that comes before the track phase preceding a sampling edge
puts that sample and every later one in the new range, and the next rising edge shows the first code of
the new range with code_range changed. For example, with clk rising at 0 ns and falling at 5 ns, a change
at 3 ns gives the sample taken at 10 ns in the new range, and its code appears at 20 ns. A change at 8 ns
misses the track phase that started near 5.7 ns, so the sample at 10 ns is still in the old range, the
one at 20 ns is the first in the new range, and its code appears at 30 ns. The controller should read
code_range with each code rather than count cycles, since t_d moves with the corner.

The ladder switches about 3 ns before the sampling edge, and its lines and the preamplifier outputs are
still settling after it, which pulls the held sample a little. The first sample in a new range carries up to
0.118 LSB of extra error at ss_hot (the `ladder` bench's range_hold_error_lsb), and every later sample none.

### Bias

The preamplifier's gain is gm·R0, and its output common mode is vdda less the drop across R0, while
R0 spreads by 1.34 over the resistor corners and temperature. flash_bias therefore takes the tail
current from a constant-gm cell whose lvt device runs at the input pairs' current density against a
res_high_po, so that the pairs' gm follows 1/R0, and sets the bleeders with a loop that holds a
replica of one output at 7/9 of vdda. An operating point of the bias with the schematic array puts
a tail at about 66 uA at ss_cold, 93 uA at tt and 142 uA at ss, 1.71 V, 125 C with low resistors.
The outputs sit at 1.32 V at ss_hot and ss_cold, 1.40 V at tt and 1.47 V at ff_cold (the `bias`
bench on the extracted array), which leaves each bleeder about 2/9 of vdda. Over mismatch the loop
copies the replica's own tail and bleeder errors to the whole array, about 20 mV rms of common mode,
so a bleeder's Vsd can fall to 0.32 V (`signoff/pending`). The `bias` bench opens the loop
at the replica bleeder's gate for its gain and phase margin, and starts the block from zero current
and on supply ramps of 1 us and 100 us with the array as load. Five dummies a side were tried in
place of six (DR25): in the 0.4 Vpp range transitions 1 and 31 about doubled their error and the
centre margin fell by 0.045 LSB at each corner (linearity, schematic array, no mismatch), so six stay.

## Results

Every figure below comes from the CI run of commit fcf7a63 on 2026-12-22 (`.ci/run` on a clean clone,
8 cores), with the preamplifier array extracted from its drawn layout and every other block
from its schematic netlist (the worst of the mismatch samples where a row has them). `flash_adc` ends
SIGNOFF PASS: every row of the specification is met, SFDR apart, which is a stretch row and is missed.
That run is the first with the resistor-tracking bias (DR24). Against the run of 63054e6 the worst DNL
fell from 0.4105 to 0.3554 LSB and the worst INL from 0.7226 to 0.6095 LSB (both at ss_hot), the
preamplifier's gain at ss_hot rose from 9.03 to 9.45 and its bandwidth from 154.5 to 156.9 MHz, the
model's worst SNDR rose from 28.78 to 29.58 dB, and power at tt rose from 17.11 to 17.40 mW.
The model's rows come from the real-number model with each corner's and sample's block parameters, the
others from the transistors. The rows from `comparator_regeneration` down are the project's own on the
block benches, each guarding a finding of the design review. The cascodes and output clamps of the
preamplifier took the bandwidth at ss_hot from 113.7 to 154.5 MHz and the T/H's held error after a
full-scale step from 3.2 to 5.5 mV down to 0.31 to 0.62 mV (`doc/failures/array-output-wiring.md`,
`doc/failures/preamp-output-collapse.md`). The T/H figures come from its bench at trtol 1, which
agrees with runs at a 3 to 10 ps step within 0.03 mV and 1 ps. The bench's earlier setting moved its
pedestal by up to 0.5 mV either way, and at ff_cold the pedestal spread now reads 1.25 mV, exactly its
limit (`doc/failures/th-bench-time-step.md`, `th_pedestal_margin` in `signoff/pending`).

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | at most 0 | codes | 0 |  |  |  |
| function | at most 0 | codes | 0 | 0 | 0 | 0 |
| power | at most 18 | mW | 17.40 |  |  |  |
| missing_codes_narrow | at most 0 | codes | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) |
| missing_codes_wide | at most 0 | codes | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) |
| dnl | at most 0.75 | LSB | 0.3218 (worst of 10) | 0.3554 (worst of 10) | 0.3265 (worst of 10) | 0.3053 (worst of 10) |
| inl | at most 1 | LSB | 0.5829 (worst of 10) | 0.6095 (worst of 10) | 0.5791 (worst of 10) | 0.5828 (worst of 10) |
| dnl_stretch | at most 0.5 | LSB | 0.3218 (worst of 10) | 0.3554 (worst of 10) | 0.3265 (worst of 10) | 0.3053 (worst of 10) |
| preamp_gain | at least 8 | V/V |  | 9.447 |  |  |
| preamp_bandwidth | at least 150 | MHz |  | 156.9 |  |  |
| sndr (model) | at least 28 | dB | 29.72 (worst of 5) | 29.59 (worst of 5) | 29.58 (worst of 5) | 29.88 (worst of 5) |
| sfdr (model, stretch, missed) | at least 40 | dBc | 36.97 (worst of 5) | 34.69 (worst of 5) | 34.44 (worst of 5) | 37.52 (worst of 5) |
| model_agreement | at most 0.2 | LSB | 0.0211 (worst of 5) |  |  |  |
| logic_bench | at most 0 | mismatches | 0 |  |  |  |
| logic_reset | at most 0 | bits | 0 |  |  |  |
| setup_slack | at least 0 | ns | 1.247 |  |  |  |
| hold_slack | at least 0 | ns | 0.2062 |  |  |  |
| route_violations | at most 0 | violations | 0 |  |  |  |
| comparator_regeneration | at most 1.5 | ns | 1.037 | 1.238 | 1.481 | 0.8324 |
| comparator_kickback | at most 20 | mV | 3.915 | 5.705 | 7.508 | 2.574 |
| comparator_dr11 | at most 0 | decisions | 0 | 0 | 0 | 0 |
| comparator_cm | at most 0 | decisions | 0 | 0 | 0 | 0 |
| th_settling | at most 2.5 | mV | 0.3426 | 0.6805 | 0.5115 | 0.3282 |
| th_pedestal | at most 3 | mV | 0.947 | 1.398 | 1.998 | 2.658 |
| th_pedestal_spread | at most 1.25 | mV | 0.9345 | 1.154 | 0.8729 | 1.25 |
| th_on_resistance | at most 150 | ohm | 84.00 | 115.8 | 123.7 | 48.60 |
| th_track_delay | at least 0.5, at most 1 | ns | 0.7246 | 0.9436 | 0.9011 | 0.5528 |
| th_phase_edge | at most 100 | ps | 57.59 | 69.89 | 71.26 | 47.01 |
| th_phase_skew | at most 20 | ps | 2.653 | 4.986 | 8.713 | 3.914 |
| ladder_recovery | at most 0.1 | LSB | 0.003983 | 0.009743 | 0.009143 | 0.001929 |
| ladder_range_hold | at most 0.25 | LSB | 0.08763 | 0.1179 | 0.09198 | 0.03272 |
| ladder_range_edge | at most 0.5 | ns | 0.213 | 0.2534 | 0.2445 | 0.1786 |
| ladder_break_before_make | at least 0 | ns | 0.1129 | 0.1441 | 0.147 | 0.08377 |
| bias_loop_gain | at least 40 | dB | 58.45 | 58.17 | 58.20 | 58.18 |
| bias_phase_margin | at least 60 | deg | 79.00 | 79.59 | 78.62 | 78.65 |
| bleeder_headroom | at least 0.35 | V | 0.4 | 0.3879 | 0.3848 | 0.4173 |
| bias_start_current | at most 1 | % | 0.003 | 0.021 | 0.017 | 0.019 |
| bias_start_cm | at most 5 | mV | 0 | 0.001 | 0.001 | 0 |
| output_cm_low | at least 1.25 | V | 1.356 (worst of 10) | 1.276 (worst of 10) | 1.28 (worst of 10) | 1.429 (worst of 10) |
| output_cm_high | at most 1.6 | V | 1.449 (worst of 10) | 1.387 (worst of 10) | 1.384 (worst of 10) | 1.515 (worst of 10) |

The drawn array alone (`signoff run signoff/flash_preamp_array.toml`, same run) passes DRC and LVS
and reaches 175.8 MHz at tt, 157.9 MHz at ss_hot and 204.8 MHz at ff_cold against its row of 150 MHz.

The preamplifier's gain at ss, 1.71 V, 125 C with low resistors is held to 8 by the row
`preamp_gain_res_low` of `signoff/flash_adc_crossing.toml`. With the resistor-tracking bias its run on
the extracted array gives 8.32 (same run), where it gave 6.47 before
(`doc/failures/preamp-low-resistance-gain.md`). `make crossings` runs each block bench at the crossings
of the supply, temperature and process ranges, with the array extracted, and writes `doc/crossings.md`.
There the gain is at least 8.32 at every crossing, but at -40 C, where the bias gives the tails about
30 % less current, the bandwidth falls to 145.6 MHz at ss_cold and 148.0 MHz at ff with high resistors
(`doc/failures/preamp-cold-bandwidth.md`). Power at ff_cold is 18.51 mW, outside the specification's
typical conditions.

The SNDR and SFDR rows and the model's agreement with the transistors come from the real-number model
(`rtl/flash_adc_model.sv`, `doc/model.md`). Its `model` bench simulates the blocks at each corner and
mismatch sample, the same sample as linearity's, and fits the model's parameters from them: each of the
43 preamplifiers' offset, gain, swing and node bandwidth through the averaging network's own equation,
the ratio of that network, the tap errors, the 31 comparator offsets, the T/H's tracking time constant
and pedestal against level, t_d, the lines' odd-mode time constant, and the transition noise estimate of
`doc/noise.md`. It then runs the model in Icarus on 1,024-point coherent sines at 23 MHz and near
Nyquist and on a slow staircase. The model's transitions lie within 0.029 LSB of the transistors' on
average in every sample, against the 0.2 LSB allowed at tt. The SFDR near Nyquist, a stretch row, misses its 40 dBc in 11 of 20 samples, and an
ideal 5-bit quantizer gives only about 42 dBc there. The figures, with the noise estimate and the
sparkle-code rate, are collected in the datasheet (`doc/datasheet.md`).

The encoder and range logic have a self-checking bench around the model and a reset test, both in
Icarus, and go through the stock OpenROAD flow on sky130_fd_sc_hd (`doc/logic.md`). The bench finds 0
mismatches in 252 checks and the reset test no unknown output bit over 100 release phases. The routed
and extracted block has 1.247 ns of setup slack at the slow corner, 0.206 ns of hold slack at the fast
one, no route violation and 133 cells. Its worst skew between adjacent ROM lines into a shared Gray bit
is 148.6 ps, above the 0.1 ns that DR18 counts on. With the logic path's delay this puts the rate of
codes several LSB low far above the design review's estimate (`doc/failures/encoder-rom-line-skew.md`),
and the fix stands open in `signoff/pending`.

The rows that are not met, and every part of the specification not built yet, are listed in
`signoff/pending`. The design review of the plan and what covers each finding is in
`doc/design_review.rst`, and each failure met during the design has a short note in `doc/failures/`.

## Drawn array

flash_preamp_array is drawn by `layout/flash_preamp_array.py` with gdstk. Magic's own sky130
generators draw each device size once, and the script places those cells and wires them with
straight metal. The 43 slices sit in one row at a 30 um pitch, with the range buffer at the left end
and the cascode bias (a divider of twelve resistors as long as the averaging links' 22.67 um, and its 1 pF cap) at the right end, and the
whole block is 1,523 x 71 um. From the bottom, a slice holds the two tails, the input quad (each pair's
two halves ABBA on a common centroid, a dummy at each end) with a cascode at each end of its row, the
reference, hold and vcas lines, R0 and both averaging links lying along the row, and the bleeders, link
switches and output clamps under the vdda plane. The references enter at the bottom edge and the outputs leave at
the top edge, on in the column 9 um and op 21.5 um from the slice's left edge, so a comparator row
above at the same pitch takes each output straight up. The outermost dummy slices carry the
cross-connected terminations, and every resistor row ends in a dummy resistor on vdda.

![two slices of the drawn array](doc/flash_preamp_array.png)

`make layout` writes the GDS under `build/layout/`, and the netlist that every bench of
`signoff/flash_adc.toml` and `signoff/flash_adc_crossing.toml` simulates in place of the array's
schematic: Magic's capacitance extraction, with couplings under 1 fF (0.1 fF at the outputs, hold
nodes and link midpoints) moved to ground and each device's fingers written as one instance with `m`
(`python/reduce_parasitics.py`, `doc/failures/extracted-array-runtime.md`). `make layout-plot` redraws
the picture. `signoff/flash_preamp_array.toml` checks the layout on its own: DRC with KLayout and
Magic, LVS with netgen, the extraction, and the bandwidth of the array alone at three corners. Its
planted fault, a via row that puts pair A's outer devices on the wrong output, is caught by LVS.

## Using it

`make` builds the d_cosim libraries of the encoder and the range logic, draws and extracts the array,
and runs the whole converter at the typical corner (the `convert` bench), printing the number of wrong
codes and the power.

`make test` runs the Icarus testbenches of the encoder, the range logic and the real-number model,
the Python measurement tests and the d_cosim smoke tests, then `signoff run` on each configuration in
`signoff/`. The three configurations run side by side, each writing its own log in `build/logs/`, so
that one configuration's extraction, DRC or fault rebuild overlaps another's benches. When all three
have finished, `make test` prints the three logs in turn and `signoff/pending`, and fails if any
configuration failed. CI (`.ci/run`) installs what the build uses and calls `make test`.

`make crossings` runs the block benches at the crossings of the ranges, outside CI, and writes
`doc/crossings.md`.

`make logic` runs the logic bench and the reset test, and `make flow` the OpenROAD flow of the encoder
and range logic with its report, under `build/flow`.

`make model` runs the model bench at tt, its five mismatch samples, and `make noise` the transition
noise estimate of `doc/noise.md` at tt and ss_hot, both outside CI. After a `make test`, `make plots
RUN="..."` redraws the datasheet's plots from the run's folders (it needs matplotlib, which CI does not
install).

## Tools

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Magic (its
sky130 device generators), Python 3 with NumPy and gdstk, the SKY130 PDK under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, and
`signoff`, the sign-off command installed on the machine. The layout picture needs KLayout's Python
module (`$PYTHON_EXE`). `signoff run` judges the benches against the locked limits in
`signoff/flash_adc.limits.toml` and ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list. Today all three configurations
end SIGNOFF PASS.

`make cosim` builds both libraries from a copy of ngspice's Verilator shim with its input-bit shifts
widened to 64 bits, because the installed shim corrupts bits 31 to 63 of the 64-bit input vector
(`doc/failures/cosim-wide-input.md`), and with its Verilator context kept for the whole run. Each
library is relinked to export only its entry point, and the second d_cosim instance of a deck takes
`irreversible=2`, because two libraries side by side otherwise crash ngspice or run each other's model
(`doc/failures/cosim-two-libraries.md`).

## CPU time

The whole CI (`.ci/run` on a clean clone) was last run held to two cores, `taskset -c 0,1 .ci/run`, for
commit 22d174e on 2026-12-22, and ended with exit 0 in 97.6 minutes, 2.4 minutes inside the 100 that
the project allows itself on two cores. Small operating-point runs on the other cores shared the
machine for part of it. The table also holds the earlier runs of the same kind:

| run | wall time | CPU |
|---|---|---|
| 22d174e, two cores, with the resistor-tracking bias, its bench and its fault | 5,855 s (97.6 min) | 187.7 CPU-minutes |
| fcf7a63 (the same circuits and benches as 22d174e), 8 cores | 2,212 s (37 min) | 215.9 CPU-minutes |
| 40a3388, two cores, with the model bench, its fault, the logic bench and the flow | 3,929 s (65.5 min) | 124.2 CPU-minutes |
| 9b05e66 (before the model sweep's start at mid-scale), 8 cores | 1,325 s (22 min) | not measured |
| e4bdf70, two cores, configurations one after another | 2,781 s (46 min) | 81.5 CPU-minutes |
| 139c3b2, two cores, configurations side by side | 1,957 s (33 min) | 59.2 CPU-minutes |
| 3a042fa (the same code as 139c3b2), 8 cores, configurations side by side | 864 s (14 min) | 62.7 CPU-minutes |

In the two-core run of 22d174e the checks of `flash_adc` took 3,727 s for its rows and 1,994 s for its
four faults. The bias bench itself is small (53 CPU-s alone at tt), but its loop makes every operating
point of a deck that holds the bias and the array take three to four times as many iterations in
gmin stepping (623 against 167 with the bleeders held by a fixed source, in an operating point of the
bias and the schematic array at tt), and the benches find many operating points: each AC point of the
preamp bench, and 17 in one run of the model bench. So the model bench went from 84 to 141 s a run,
preamp from 70 to 173 s and linearity from 22 to 35 s. Operating points of a smaller loop gain or with
fixed nodesets gave iteration counts that moved without pattern from corner to corner, so no cut was
kept. The model bench also repeats its noise estimate, which runs on the circuit without mismatch, in
each of a corner's five samples. Those two are the next place to cut.

In the two-core run of 40a3388 the checks of `flash_adc` took 2,557 s for its rows and 1,248 s for its
three faults, most of it the ladder fault's 20 runs of the model bench. The model bench took 74 CPU-s
alone at tt (one sample, 71.3 s user and 2.7 s system), the logic bench 13.0 CPU-s and the flow 65.5
CPU-s alone (commit ae97302). The 65 CPU-minutes that CI gained over 139c3b2 go mostly to the 40 runs
of the model bench.

The same two-core run of e4bdf70 had taken 114 minutes and 206 CPU-minutes on the machine where CI ran
before (and 49 minutes and 213 CPU-minutes on 8 cores), about 2.5 times its cost here. At that rate the
two-core CI of 40a3388 would take about 160 minutes there, and that of 22d174e about 240, past CI's stop
at 120, so on such a machine the model bench and its fault are the first place to cut.

Each bench, as the mean time of its run folders in the two-core runs (deck written to last file
written, so a run that shared the cores with another configuration counts its waiting too), and its
decks at tt rerun alone under ngspice, two at a time on the idle machine (user CPU seconds; the
preamplifier array extracted, the other blocks schematic). The column alone at tt was measured before
the resistor-tracking bias for every bench but the bias bench itself:

| bench | runs in `signoff run` | two-core CI, e4bdf70 | two-core CI, 139c3b2 | two-core CI, 40a3388 | two-core CI, 22d174e | alone at tt | what changed |
|---|---|---|---|---|---|---|---|
| convert | 4 corners | 474 s | 331 s | 347 s | 423 s | 250 s | trtol back to 7 under d_cosim (`set xtrtol=7`) |
| linearity | 4 corners x 10 samples | 34.9 s | 21.0 s | 22.0 s | 34.5 s | 13.3 s | comparator offsets by a binary search of 7 decisions in place of a 24-step ramp; sweep read every 0.32 LSB; KLU and no direct Newton attempt at the operating point |
| ladder | 4 corners | 70.0 s | 62.3 s | 58.7 s | 71.8 s | 58.6 s | trtol 2 under d_cosim (`set xtrtol=2`) |
| th | 4 corners | 48.9 s | 58.6 s | 68.9 s | 68.9 s | 57.0 s | trtol 1 with a 200 ps step, for converged figures (`doc/failures/th-bench-time-step.md`) |
| comparator | 4 corners | 8.5 s | 8.8 s | 10.0 s | 11.2 s | 8.3 s | none |
| preamp | ss_hot, and again under its fault | 54.7 s | 63.2 s | 70.4 s, 104.1 s under the fault | 173 s | 66.5 s | none |
| preamp of `flash_adc_crossing` | ss, 1.71 V, 125 C, res low | | | | 249 s | 60.8 s | none |
| array of `flash_preamp_array` | tt, ss_hot, ff_cold | | | | 199 s | 24.7 s | KLU and no direct Newton attempt at the operating point |
| model | 4 corners x 5 samples, and again under its fault | | | 84.3 s, 112.2 s under the fault | 141 s | 74 CPU-s | new: block runs, noise estimate and three model records (`doc/model.md`) |
| logic | once, and again under its fault | | | 14.3 s, 11.4 s under the fault | 14.7 s | 13.0 CPU-s | new |
| flow | once | | | 74.3 s | 62.3 s | 65.5 CPU-s | new |
| bias | 4 corners, and again under its fault | | | | 52.8 s | 53.1 CPU-s (loop 6.5, start from zero current 11.9, ramps 34.6) | new: loop gain and start-up with the array as load |

In the two-core run of 139c3b2 the checks of `flash_adc` took 1,606 s for its rows and 226 s for its
fault, `flash_adc_crossing` 369 s, and `flash_preamp_array` 366 s for DRC, 262 s for LVS, 254 s for
the extraction, 422 s for its bench and 183 s for its fault, all while sharing the two cores.

Every figure of the run before the cuts was compared with the run after them. Codes and power of
convert moved by at most 0.01 %, every ladder figure by at most 0.003 LSB or 2 ps, and the array's
figures not at all. The comparator offsets moved within the 1.25 mV half step of the old ramp, so DNL
and INL moved by at most 0.021 LSB in any sample and the worst of each corner by at most 0.012 LSB. The
th figures moved on purpose and are explained in its note.

`signoff` runs its own Magic extraction of the array, about 90 s, in every configuration that holds its
layout and in each fault run of one, to check the given netlist against it. It takes no prebuilt
extraction, so sharing one between the configurations is not possible, and `make` extracts once more
for the reduced netlist (and again in the fault of `flash_adc`, whose patch moves a drain in the drawn
array). Each fault reruns only its own row: the one of `flash_adc` the preamp bench at ss_hot, after
`make layout` has redrawn the array and extracted it again, and the one of `flash_preamp_array` LVS,
after the layout script has redrawn the array.
