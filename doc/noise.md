# Transition noise estimate

A transition of the converter is not a sharp level. The T/H, the averaged preamplifier array and the
comparator all add noise, so the input at which comparator j flips spreads around its mean by an rms
voltage that we call the transition noise. `benches/noise.py` estimates it in the 0.4 Vpp range
(LSB = 12.5 mV) and gives it as an input-referred rms voltage and in LSB.

It is an estimate and not a simulation of the clocked converter. ngspice has no periodic noise analysis,
and its devices make no noise in a transient, so the noise of a sampled decision cannot be simulated
directly. Instead we run `.noise` on each block at a fixed operating point and turn each spectrum into
an rms voltage at the input through a simple model of how that block's noise reaches the decision. Each
model is an approximation, listed below with what it leaves out.

## Method

Every deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is its extracted layout as in
the other benches, and the other blocks are their schematics. There is no mismatch. The decks run on one
thread with ngspice's default solver, because KLU breaks `.noise`. Spectra run from 1 kHz to 100 GHz at
five points a decade and are integrated on a logarithmic frequency axis (`python/noise_spectra.py`). In a
scratch run at tt with ten points a decade, dropping every other point moved the figures by at most
0.3 %. Flicker noise below 1 MHz carries under 1 % of the array's noise power at tt, so the lower limit
matters little.

### T/H

The T/H tracks a mid-range input (0.9 V on both sides) from the 50 ohm sources, with its phases held at
DC and the array on its ladder as its load, as in the th bench. The noise on the hold capacitors is frozen
at the sampling edge, so the sampled noise is the whole integral of the tracking spectrum of
holdp − holdn. It is the kT/C of the switch, the body ties and the 50 ohm source together into C_H and
the 43 input gates. At tt, 56.4 uV differential is kT/C of 2.6 pF a side. The T/H's gain at low frequency
is 1, and the bench fails if it is not. Noise added while the switch turns off and during the hold phase
is not in the estimate.

### Averaged array

For the array's runs the hold nodes are forced to the held input by ideal sources, so that only the
array, its ladder and its bias make noise. Output 16 is held at its transition (0 V) and output 1 at its
own (−15 LSB). Each output is loaded with 15 fF in place of its comparator, the comparator's input
capacitance from `doc/failures/comparator-input-capacitance.md`, because the 31 comparators themselves
doubled the CPU time of the deck. The output noise is integrated through the comparator's decision window
described below, since that is the band in which the comparator sees its input, and referred to the
input by the output's low-frequency gain from the same `.noise` run. At tt and ss_hot the held level is
within 0.05 LSB of the output's zero crossing. Where a slip in the ladder or the array moves a
crossing further than 0.5 LSB from its ideal level, the runs are made once more with the input moved onto
the crossing by the gain that the first runs read, and the bench fails if it is still beyond 0.5 LSB
(`doc/failures/model-fault-noise-crossing.md`).

The device summary of the mid-range run must show the res_high_po resistors of the array and the ladder
making noise. The bench fails if fewer than 86 resistor bodies of the array (two R0 loads a slot) or
fewer than the 64 ladder segments do. At both corners 356 of the array's 368 bodies and all 64 segments
make noise. The other 12 are the dummy resistors with both ends on vdda.

### Comparator

The comparator decides by integrating. When reset opens, the mirror currents charge the latch nodes xp
and xn from ground, and their difference d grows in proportion to the time. Once the cross-coupled pair
conducts, d grows as exp(t/τ). We take both time constants from a 1.5 ns transient of one comparator with
a 0.1 mV input at the array outputs' common mode. While the nodes integrate, d / (dd/dt) equals the time
spent integrating, and it peaks where regeneration takes over, so its peak is the integration time T.
When d has grown to 5 mV, 50 times the input, the integrating current no longer counts, and d / (dd/dt)
there is the regeneration time constant τ.

A decision then weighs its input by w(t) = 1 during T and exp(−(t − T)/τ) after it. Noise reaches the
decision through |W(f)|², normalized to 1 at DC, and a white density through it gives the noise bandwidth

    B = (T + τ/2) / (2 (T + τ)²)

which is 1/(2T) for pure integration and 1/(4τ) for pure regeneration. At tt, T = 254 ps and τ = 34 ps
give B = 1.64 GHz.

The input stage's noise comes from `.noise` of the same comparator with reset open and xp and xn held by
ideal sources at their level halfway through the integration (0.17 V at tt, 0.21 V at ss_hot). The output
is the difference of the currents into the two sources. It is weighed by |W(f)|² and referred to the input
by the stage's transconductance at low frequency. This covers the input pair, the pfet loads and mirrors
with their source resistors, and the tail. The comparator's figure is then divided by the preamplifier
gain at each transition.

### Total

The three parts are independent and add as a root sum of squares at each transition, and `noise_input_uv`
is the larger of the two. At both corners that is the end transition, where the array has fewer
neighbours to average with.

## Results

Both runs were made on 2026-12-21 from commit 8fb4286 by `make noise`, that is
`signoff sim signoff/flash_adc.toml noise --corner tt` and the same with `--corner ss_hot`, with the
preamplifier array from its extracted layout.

| figure | tt | ss_hot | unit |
|---|---|---|---|
| T/H, sampled (`th_noise_uv`) | 56.40 | 63.36 | uV rms |
| array at transition 16 (`array_noise_mid_uv`) | 133.95 | 165.13 | uV rms |
| array at transition 1 (`array_noise_end_uv`) | 143.84 | 174.84 | uV rms |
| comparator at its own input (`comparator_noise_uv`) | 579.63 | 607.80 | uV rms |
| comparator over the gain, transition 16 | 58.21 | 66.60 | uV rms |
| comparator over the gain, transition 1 | 58.55 | 67.32 | uV rms |
| preamplifier gain, transition 16 and 1 | 9.957, 9.899 | 9.126, 9.029 | V/V |
| integration time T | 253.8 | 389.0 | ps |
| regeneration time constant τ | 33.7 | 61.2 | ps |
| noise bandwidth B | 1637 | 1035 | MHz |
| total at transition 16 | 156.56 | 188.99 | uV rms |
| total at transition 1 (`noise_input_uv`) | 165.22 | 197.78 | uV rms |
| `noise_lsb` | 0.0132 | 0.0158 | LSB rms |

The array's part dominates. Integrated flat to 100 GHz instead of through the window it would read
154.7 uV at transition 16 at tt and 196.6 uV at ss_hot. Even so, the transition noise is under 0.02 LSB,
well below the 0.17 LSB of offset that the architecture budgets for each transition.

The model bench (`doc/model.md`) runs the same estimate in each of its runs, at every corner, on the
corner's models with mismatch off, and passes `noise_input_uv` to the real-number model as its
`noise_estimate`. It prints `noise_input_uv` and `noise_lsb` with its own figures. With mismatch on, a
sample's comparator offset of several mV swamps the 0.1 mV decision from which the window is read, so
the estimate is of the nominal circuit.

The estimate at one corner costs about 9.5 CPU-seconds alone at tt (8.7 s user and 0.8 s system for
`python3 benches/noise.py` on the run's own header and netlist, the Python included), 80 % of it in the
array's deck. A `signoff sim` run adds signoff's own extraction of the array, about 90 s.

## What the estimate leaves out

- Each block is simulated at one operating point. In a real cycle the array's outputs are still settling
  when the comparator decides, and the comparator's bias moves as its nodes ramp.
- The T/H's noise from the switch turning off and during the hold phase.
- The comparator's latch devices while they regenerate. Their noise is divided by the gain of the
  integration, about 4 at tt and 5 at ss_hot.
- The comparators on the array's outputs, which are 15 fF capacitors here.
- Mismatch and the 0.8 Vpp range. `make noise` runs tt and ss_hot, and the model bench every corner.
- Noise on the supplies, the references and the clock.
