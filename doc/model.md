# Real-number model

`rtl/flash_adc_model.sv` models the converter block by block in SystemVerilog reals, so that records too
long for ngspice (spectra, long linearity runs) can run in Icarus. The encoder and the range logic are not
modelled. The model instantiates `flash_encoder` and `flash_range` as the transistor benches run them, and
its comparators drive their `t` and `tb` inputs. The ports are clk, rst_n, range_pin, a real
`vin` (differential input in volts), code[4:0] and code_range, with the timing of the converter itself.

## Blocks

The T/H has two hold nodes at vcm + vin/2 and vcm − vin/2. From t_d after the falling clk edge until the
rising edge each node follows its input as an RC whose time constant is read from the `th_tau` table at
the input level. The step is solved exactly for an input that moves linearly across it. At the rising
edge each node takes the pedestal of its own level, so only the spread of the pedestal table reaches the
differential held value.

Ladder tap t sits at vrefn + t·(vrefp − vrefn)/64 plus its own `tap_error`. Slot k holds preamplifier
j = k − 5 (slots 0 to 5 and 37 to 42 are dummies) and takes tap a = 16 + j in the 0.4 Vpp range and
a = 2j, clipped to 0 to 64, in the 0.8 Vpp range. Its reference is tap(a) − tap(64 − a). When range_q
changes, at the start of a track phase, every reference moves from its old value to the new one with the
time constant `ladder_tau`, and R1/R0 changes at once.

Each preamplifier is a Norton source S·tanh(A·(v_held − reference − offset)/S) into its node, so A is its
gain at its own crossing and S the swing that it saturates toward.
Conductances are in units of 1/R0, so a node has conductance 1 and capacitance 1/(2π·bandwidth). The
averaging network is solved as it is drawn: every node has R1 to each neighbour, and the link from op to on
at each end slot looks like a neighbour at −v, so an end node sees 1/r to its inner neighbour and 2/r to
ground (r = R1/R0). Implicit Euler gives a tridiagonal system each step, solved by the Thomas algorithm,
and the factorization is kept while the step and the range stay the same.

Comparator j decides at the falling edge: t[j] is 1 when the averaged output of slot j + 5, less the
comparator's own offset, plus A·σ·z is above zero. z is a Gaussian draw per comparator and decision from
`$dist_normal` with the file's seed, and σ is the input-referred noise estimate.

## Timing

| instant | model |
|---|---|
| falling edge + t_d | network stepped on the held value from the decision to here (`track_step`); range_q may change here |
| track phase | T/H and network stepped together every `track_step`, reading `vin` |
| rising edge | last partial step, pedestal added, Gray register loads |
| falling edge | network stepped from the rising edge to here in `hold_step`, comparators decide |

The network is only stepped finely between the sampling edge and the decision, because that settling is
what the comparators see. Between the decision and the next sampling edge a coarser step is enough to
bring the state to the rising edge.

## Parameter file

The file is named by `+params=PATH`. Each line is `name value` or `name index value` in volts, seconds and
hertz, and `#` starts a comment. A name without an index sets every element of its array (th_level
excepted). Every element must be given, and an unknown name, a garbled number, an index out of range or a
missing element stops the run with `$fatal`. `tests/cases/model_ideal.params` is the ideal converter.

| name | index | unit | meaning | ideal |
|---|---|---|---|---|
| vcm | | V | input common mode | 0.9 |
| vrefn, vrefp | | V | ladder ends | 0.7, 1.1 |
| tap_error | tap 0 to 64 | V | error of each tap | 0 |
| ladder_tau | | s | reference recovery after a range change | 0 |
| t_d | | s | track phase starts this long after the falling edge | 0.7e-9 |
| hold_step | | s | network step from the sampling edge to the decision | 0.05e-9 |
| track_step | | s | T/H and network step otherwise, at most 1 ns | 0.25e-9 |
| th_level | point 0 to 15 | V | hold node levels of the T/H table, rising from point 0 | 0.65, 1.15 |
| th_tau | point | s | tracking time constant at that level (0 follows exactly) | 0 |
| th_pedestal | point | V | pedestal of a hold node at that level | 0 |
| preamp_offset | slot 0 to 42 | V | input-referred offset | 0 |
| preamp_gain | slot | V/V | gm·R0 | 9 |
| preamp_bandwidth | slot | Hz | single-pole bandwidth on its own load | 160e6 |
| preamp_swing | slot | V | differential output at full steering | 1.0 |
| r1_r0 | range 0, 1 | | averaging ratio (0 selects 0.4 Vpp) | 0.5, 1.7 |
| comparator_offset | 1 to 31 | V | offset at the comparator input | 0 |
| noise_estimate | | V rms | input-referred transition noise, an estimate from .noise | 0 |
| seed | | | seed of the noise draws | 1 |

In the ideal file the swing of 1.0 V is an estimate from the output clamp, which holds one output near
0.8 V, and vdda, which bounds the other. The model bench measures it on the array (below).

## Testbench

`tb/flash_adc_model_tb.sv` clocks the model at 100 MHz and ramps the input slowly across the 0.4 Vpp range
upward, changes the range pin 1 ns after a rising edge, and ramps across the 0.8 Vpp range downward. Each
step is 1/8 LSB, placed halfway between ideal transitions. The 32 code centres follow in scrambled order in
the 0.8 Vpp range and again, after a change back, in the 0.4 Vpp range, so that a code shown a cycle early
or late is caught. One cycle after each sample the testbench checks code
against the ideal transfer widened by half an LSB each side, and code_range against the range of that
sample. It also brackets every transition from the codes read and prints the largest distance from the
ideal level at 1/8 LSB resolution. Any failure or unknown output after reset ends the run through `$fatal`.

    iverilog -g2012 -Wall -o build/rtl/flash_adc_model_tb tb/flash_adc_model_tb.sv rtl/flash_adc_model.sv rtl/flash_encoder.sv rtl/flash_range.sv
    vvp -n build/rtl/flash_adc_model_tb +params=tests/cases/model_ideal.params

| figure, ideal parameters (make test-rtl, 2026-12-21) | value |
|---|---|
| checks | 612 |
| failures | 0 |
| transition_error_narrow_lsb | 0.0006 |
| transition_error_wide_lsb | 0.1256 |
| CPU (vvp) | 10 s, about 17 ms a clock cycle |

The bracket is read at 1/8 LSB, so these figures only show that no transition of the ideal converter moves
by half a step. With a hard clip in place of the tanh, a bisection in a scratch bench had put transitions 1
and 31 at 0.067 LSB (0.4 Vpp) and 0.093 LSB (0.8 Vpp) from their ideal levels, pulled inward by the ends of
the network. That bisection was not repeated for the tanh.

## Parameters from the blocks

The `model` bench (`benches/model.py`) runs at every corner and mismatch sample of its rows. It simulates
the blocks through the sample's own header and netlist, writes a parameter file, runs the model on it in
Icarus and prints the figures below. Every figure it prints comes from the model with this corner's and
sample's parameters, with the preamplifier array extracted from its layout and the other blocks from their
schematics.

| run | what it gives |
|---|---|
| array sweep | the linearity sweep's circuit (ladder, bias and array from ideal hold nodes) in the 0.4 Vpp range over ±28 LSB at the same ramp slope, read every 0.32 LSB: all 43 slot outputs (the dummies' inside the array) and the 63 inner taps |
| array AC | every slot balanced at 0.9 V on ideal references, with AC on the even and then the odd slots' ref_p, at 1 MHz and 200 MHz, and once more in the 0.8 Vpp range |
| comparators | linearity's binary-search deck, each comparator at its own output's common mode at its crossing in the 0.4 Vpp range |
| noise | the estimate of `doc/noise.md` on the corner's models with mismatch off, whose input-referred total enters the model as `noise_estimate` |
| T/H | T/H, clock, ladder, bias and array at three level pairs, each from its own operating point in track: AC at 100 MHz, then a 7.5 ns transient through one sampling edge |
| ladder AC | ladder, bias and array at mid-scale with an AC current from one slot's ref_p into its ref_n (taps 24 and 40), whose impedance at 100 MHz gives `ladder_tau` |

The sweep uses the same instances in the same order as the linearity bench, so the two see the same
mismatch draw. It starts at mid-scale and moves to −28 LSB before its ramp, because its operating point
at −28 LSB failed at tt sample 1 (`doc/failures/model-sweep-operating-point.md`). A first cut of it
(±24 LSB, no lead-in) matched linearity's transitions at tt sample 1 within 0.002 LSB.

The array's parameters come from the network equation itself. A slot's drive is what the network needs
at its node to hold the measured outputs, drive = v + L·v/r, and a tanh fit to each slot's drive against
its own input gives its offset, gain and swing (`python/model_fit.py`). An end dummy saturates
unequally on its two sides, and where its window holds only one side the fit would trade swing against
gain without end, so the swing is held to at most twice the largest drive seen. Those dummies' crossings
lie outside the input range, where only their saturated side acts. A slot whose reference is not
excited in the AC run has no drive, so its node equation gives r from its neighbours, and at 200 MHz the
same equation with the drive of the low-frequency run gives each node's time constant, which the model
takes as its single-pole bandwidth. The tap errors are the measured taps less their ideal levels.

At each T/H level pair the AC response from the source to each hold node gives the tracking time constant
of that node's level, and the pedestal is the hold node's move from the sampling edge to 4.5 ns after it.
The two nodes take complementary levels, so the three pairs give five levels from 0.65 to 1.15 V. t_d is
read from the same transient. A level that followed another in one run read 0.2 to 0.7 mV apart from
these, because the preamplifier outputs still move after the sampling edge and pull the floating hold
node through their input Cgd. The model has no such memory.

The model then runs three records side by side: coherent sines at 22.95 MHz (235 cycles) and 48.93 MHz
(501 cycles) in 1,024 samples, both at −0.5 dBFS in the 0.4 Vpp range, and a staircase of 161 levels
over ±17 LSB. At each decision of the staircase the testbench reads the held differential and each
comparator's input without noise, and the transitions are where those inputs cross zero. The
transistors' transitions come from the same sample's sweep and its comparator offsets, found as the
linearity bench finds them but at the 0.4 Vpp range's common modes, where linearity takes the mean of
both ranges'. Both leave the T/H out, since the sweep drives the array from ideal hold nodes and the
staircase is read against the held value.

| figure | meaning |
|---|---|
| sndr_db, sfdr_23m_dbc | SNDR and SFDR of the 23 MHz record |
| sndr_nyquist_db, sfdr_dbc | SNDR and SFDR of the record near Nyquist |
| transition_error_lsb, transition_error_max_lsb | mean and largest difference between the model's and the transistors' 31 transitions |
| r1_r0_narrow, r1_r0_wide | R1 over the node resistance in each range |
| preamp_offset_sigma_mv, preamp_gain_min, preamp_node_bandwidth_min_mhz, preamp_fit_rms_mv | the 43 slots' parameters and the worst rms residual of their tanh fits |
| comparator_offset_sigma_mv | the 31 comparator offsets |
| th_tau_max_ps, th_pedestal_spread_mv, td_ns | the T/H table and t_d |
| ladder_tau_ps | the lines' odd-mode time constant |
| noise_input_uv, noise_lsb | the noise estimate that the model draws from |

A record of 1,024 samples stands in for 4,096 because it agreed within 0.2 dB. The parameter files that
a first cut of the bench wrote at tt, samples 1 to 5 (before the noise estimate entered the model), were
run again by hand with 4,096-point records. Their SNDR stayed within 0.06 dB of the 1,024-point
figures at 23 MHz and near Nyquist, and their SFDR within 0.33 dB, and the 1,024-point record takes a
quarter of the time. With the parameter file of sample 1, a hold step of 0.1 ns gave the same 1,024
codes as 0.05 and 0.025 ns, and 0.2 ns changed one code.

## Limits of the model

The model is differential only. The output common mode, the comparator's common-mode window, kickback and
regeneration time are not in it, and a comparator never goes metastable. Every node has the same
conductance and every averaging link the same ratio, and a preamplifier's tanh is symmetric.
The ladder moves only after a range change, so its disturbance by a full-scale step is not modelled. The
`ladder` bench puts that disturbance at 0.0096 LSB at most at the next decision over the four corners,
and the range change's own pull on the held sample (up to 0.121 LSB at ss_hot) is not in the model
either. The noise draw uses the slot's own gain to refer it to the comparator, which holds in the middle of the array
and less so at its ends.
