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

Each preamplifier is a Norton source A·(v_held − reference − offset), clipped to ±swing, into its node.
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

The swing of 1.0 V is an estimate from the output clamp, which holds one output near 0.8 V, and vdda, which
bounds the other. It has not been measured on the array yet.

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

| figure, ideal parameters | value |
|---|---|
| checks | 612 |
| failures | 0 |
| transition_error_narrow_lsb | 0.1256 |
| transition_error_wide_lsb | 0.1256 |
| CPU (vvp) | 13 s, about 22 ms a clock cycle |

The transitions that move are the outer ones, pulled inward by the ends of the network. A bisection at
1/65536 LSB in a scratch bench put transitions 1 and 31 at 0.067 LSB in the 0.4 Vpp range and 0.093 LSB in
the 0.8 Vpp range from their ideal levels, and transition 2 at 0.038 and 0.026 LSB. A DC solve of the same
network in a scratch NumPy script gives the same four figures. About 70 % of the CPU is the hold phase, and a
`hold_step` of 0.1 ns cut the ramps alone from 12 s to 8 s.

## Limits of the model

The model is differential only. The output common mode, the comparator's common-mode window, kickback and
regeneration time are not in it, and a comparator never goes metastable. The preamplifier clips hard
instead of following a tanh, R0 is the same in every slot, and every averaging link has the same ratio.
The ladder moves only after a range change, so its disturbance by a full-scale step is not modelled. The
noise draw uses the slot's own gain to refer it to the comparator, which holds in the middle of the array
and less so at its ends.
