# flash_adc: 5-bit, 100 MS/s flash ADC in SKY130

flash_adc digitizes the output-voltage error of a digital buck controller in a window around the loop
reference. The `range` pin selects a fine 0.4 Vpp or a wide 0.8 Vpp differential full scale, and the
converter gives an offset-binary code one clock cycle after its sample, with `code_range` telling the
range in which that code was converted. Its preamplifier array averages neighbouring outputs through
resistors, with six dummy preamplifiers a side and a cross-connected termination at each end, so that
each transition sees the offsets of several preamplifiers averaged down. The IP is one analog macro
(the blocks in `spice/`, the preamplifier array drawn) with its encoder and range logic in
SystemVerilog for the digital flow.

```
 vinp ─┐   flash_th        flash_preamp_array           flash_comparator x31     flash_encoder (SV)
 vinn ─┴─► TG + C_H  ──►  31 + 12 averaged preamps ──►  latch + NAND SR (t, tb) ──► AND3 ► Gray ROM ► reg ► G2B ─► code[4:0]
                     ref_p/ref_n ▲      ▲ vbn, vbp             ▲ vbc  ▲ phi_rst          ▲ clk_logic, rst_sync_n
 vrefp ─┐ flash_ladder           │      │                      │      │                  │
 vrefn ─┴─► 64 R_u + tap TGs ────┘      └──── flash_bias ◄── ibias    └── flash_clock ◄── clk

 range ─► flash_range (SV): range_q at the start of each track phase ─► ladder taps and averaging links
 rst_n ─► released on the second clk_logic edge (rst_sync_n) ─► encoder;  code_range registered with the code
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 50 ohm source | differential input |
| vrefp, vrefn | in | 1.1 V, 0.7 V | ladder ends |
| ibias | in | 20 uA into the pin | comparator tails and the bias loop's amplifier; the preamplifier currents follow the resistors instead |
| clk | in | 1.8 V CMOS, 100 MHz, 45 to 55 % duty, 100 ps edges | samples on the rising edge |
| range | in | 1.8 V CMOS, may change at any time | 0 selects 0.4 Vpp, 1 selects 0.8 Vpp |
| rst_n | in | 1.8 V CMOS | reset of the encoder and range registers, asserted at once, released on the second rising clk edge |
| code[4:0] | out | 1.8 V CMOS | offset binary, one cycle of latency |
| code_range | out | 1.8 V CMOS | the range in which code[4:0] was converted |
| vdda, vssa | supply | 1.71 to 1.89 V | analog |
| vddd, vssd | supply | 1.71 to 1.89 V | clock, latches and logic |

## Operating conditions

| condition | value |
|---|---|
| supplies vdda, vddd | 1.71 to 1.89 V, 1.8 V typical |
| temperature | −40 to 125 C |
| clock | 100 MHz, 45 to 55 % duty |
| input common mode | 0.9 V |
| references | vrefp 1.1 V, vrefn 0.7 V |
| bias | 20 uA into ibias |

The figures below are taken at the four locked corners: tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, high
resistors and capacitors), ss_cold (ss, 1.71 V, −40 C, high) and ff_cold (ff, 1.89 V, −40 C, low).
Crossings of these ranges outside the four corners are recorded in `doc/crossings.md`, and the ones that
miss stand in `signoff/pending`.

## Transfer and timing

Ladder tap t sits at vrefn + t·6.25 mV. The code is the number of the 31 thresholds, at (j − 16)·LSB for
j = 1 to 31, that lie below the differential input, with an LSB of 12.5 mV in the 0.4 Vpp range and
25 mV in the 0.8 Vpp range. Code 16 therefore covers 0 to +1 LSB.

The T/H holds from the rising clk edge. The comparators decide at the falling edge, the T/H tracks
again t_d later (0.55 to 0.94 ns over the corners), and the Gray register loads at the next rising edge.
code[4:0] and code_range are valid 1 ns after that edge and stay until the edge after it.
Codes are valid only once the bias has settled after power-up, which the `bias` bench checks 20 us
after the supplies reach their range. Codes in the first microseconds after power-up are wrong, even
with rst_n released.

The range pin is sampled once a conversion, when the track phase starts. A pin change that comes before
the track phase preceding a sampling edge puts that sample, and every later one, in the new range, and
the rising edge after that sampling edge loads the first code of the new range with code_range
changed. For example, with clk rising at 0 ns and falling at 5 ns, a change at 3 ns puts the sample
taken at 10 ns in the new range, and its code appears at 20 ns. A change at 8 ns misses the track phase
that began near 5.7 ns, so the sample at 10 ns is still in the old range, the sample at 20 ns is the
first in the new range, and its code appears at 30 ns. Read code_range with each code rather than count
cycles, since t_d moves with the corner. The first sample in a new range carries up to 0.118 LSB of
extra error at ss_hot from the references still settling, and every later one none.

## Electrical characteristics

Every figure comes from the CI run of commit fcf7a63 on 2026-12-22 (`.ci/run` on a clean clone,
8 cores, which runs `signoff run` on each configuration of `signoff/`), with the preamplifier array
extracted from its drawn layout and the other blocks from their schematics, unless the source says
otherwise. Typical is tt, as the mean over its mismatch samples where the row has them. Min and max
are the extremes over the four corners and every sample. "Model" figures come from the real-number
model with each corner's and sample's block parameters (`doc/model.md`), and "estimate" marks the
noise and error-rate figures.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| resolution | | | 5 | | bits | design |
| sample rate | | | 100 | | MS/s | design; every bench clocks at 100 MHz |
| latency | | | 1 | | clock cycle | design; `convert` checks it |
| wrong output codes | 64 code centres of both ranges, range toggled at three phases | | 0 | 0 | codes | `convert`, every corner |
| power | tt, 1.8 V, 27 C | | 17.40 | | mW | `convert`; limit 18 |
| power from vdda / vddd | tt | | 16.73 / 0.59 | | mW | `convert` |
| power in the ladder / the bias input | tt | | 0.049 / 0.036 | | mW | `convert` |
| missing codes | both ranges | | 0 | 0 | codes | `linearity`, 40 samples |
| DNL | 0.4 Vpp range, peak | | 0.282 | 0.3554 | LSB | `linearity`, 10 samples a corner |
| INL | 0.4 Vpp range, end-point, peak | | 0.409 | 0.6095 | LSB | `linearity`, 10 samples a corner |
| SNDR | 22.95 MHz, −0.5 dBFS, 0.4 Vpp | 29.58 | 29.99 | 30.58 | dB | model, 5 samples a corner |
| ENOB | 22.95 MHz, from SNDR | 4.62 | 4.69 | 4.79 | bits | model |
| SNDR | 48.93 MHz, −0.5 dBFS, 0.4 Vpp | 29.14 | 29.94 | 30.46 | dB | model |
| SFDR | 48.93 MHz, −0.5 dBFS, 0.4 Vpp | 34.44 | 40.41 | 44.77 | dBc | model; the stretch row of 40 dBc is not met |
| SFDR | 22.95 MHz | 37.05 | 40.45 | 45.17 | dBc | model |
| model against transistors | 31 transitions, 0.4 Vpp, mean absolute | | 0.0155 | 0.0286 | LSB | model and `linearity` sweep of the same sample; limit 0.2 at tt, where the worst is 0.0211 |
| transition noise | input-referred, 0.4 Vpp | 129 (ss_cold) | 161 | 195 (ss_hot) | uV rms | estimate from `.noise`, nominal circuit (`doc/noise.md`) |
| transition noise | in LSB of 0.4 Vpp | 0.0104 | 0.0129 | 0.0156 | LSB rms | estimate |
| preamplifier gain | lowest of 31 outputs at their crossings | 9.45 (ss_hot) | | | V/V | `preamp`, ss_hot; limit 8 |
| preamplifier bandwidth | lowest of 31 outputs, into their comparators | 156.9 (ss_hot) | | | MHz | `preamp`, ss_hot; limit 150 |
| array bandwidth, array alone | | 157.9 (ss_hot) | 175.8 | 204.8 (ff_cold) | MHz | `signoff/flash_preamp_array.toml` |
| preamplifier output common mode | at the crossings, both ranges | 1.276 (ss_hot) | 1.400 | 1.515 (ff_cold) | V | `linearity`, 10 samples a corner, typical from `bias` with no mismatch; rows 1.25 to 1.6 V |
| bleeder Vsd | at the outputs' common mode, nominal | 0.385 (ss_cold) | 0.400 | 0.417 (ff_cold) | V | `bias`; row 0.35 V, 0.323 V over mismatch (`signoff/pending`) |
| bias loop gain / phase margin | bleeder loop, array as load | 58.2 / 78.6 | 58.5 / 79.0 | | dB / deg | `bias`; rows 40 dB and 60 deg |
| bias start-up | supply current 20 us after a start from zero current and after ramps of 1 and 100 us | | 0.003 | 0.021 | % from the operating point | `bias`; row 1 % |
| comparator regeneration | 1 mV at 1.25 and 1.6 V common mode | 0.832 | 1.037 | 1.481 | ns | `comparator`; limit 1.5 |
| comparator kickback | at the preamplifier output, peak to peak | 2.57 | 3.92 | 7.51 | mV | `comparator` |
| T/H on-resistance | 0.65 to 1.15 V | 48.6 | 84.0 | 123.7 | ohm | `th` |
| T/H held error after a full-scale step | 0.8 Vpp range | 0.328 | 0.343 | 0.681 | mV | `th` |
| T/H pedestal / its spread | 0.65 to 1.15 V | | 0.95 / 0.93 | 2.66 / 1.250 | mV | `th`; the spread's limit is 1.25 |
| T/H tracking time constant | worst level, source 50 ohm | 0.30 (ff_cold) | 0.41 | 0.70 (ss_hot) | ns | model bench's T/H runs |
| t_d, falling clk edge to tracking | | 0.553 | 0.725 | 0.944 | ns | `th` |
| reference error at the next decision | after a full-scale step or a range change | | 0.0040 | 0.0097 | LSB | `ladder` |
| first sample after a range change, extra error | | | 0.088 | 0.118 | LSB | `ladder` |
| range line edges | 10 to 90 % | 0.179 | 0.213 | 0.253 | ns | `ladder` |
| logic setup slack | routed, sky130_fd_sc_hd slow and fast, 5 % derate | 1.247 | | | ns | `flow` |
| logic hold slack | routed, slow and fast, 5 % derate | 0.206 | | | ns | `flow` |
| logic route violations, cells | | | 0, 133 | | | `flow` |
| ROM line skew into a shared Gray bit | routed, slow and fast | | | 148.6 | ps | `flow` |
| logic bench mismatches, unknown bits after reset | ideal model parameters | | 0, 0 | | | `logic` |

## Plots

![DNL and INL of both ranges](linearity.png)

![spectrum of the model at 23 MHz](spectrum_23mhz.png)

![gain and bandwidth of the 31 averaged outputs](preamp_gain_bandwidth.png)

![power by block](power.png)

![two slices of the drawn preamplifier array](flash_preamp_array.png)

`make plots` draws the first four from the run folders of a `signoff run signoff/flash_adc.toml`
(`python/plots.py`), and `make layout-plot` the last from the drawn array. Each plot names its source.

## Sparkle codes

A comparator that is still resolving when the Gray register loads costs one LSB, as in any flash
converter with a Gray register. A larger error can come from the encoder: the routed skew between two
adjacent ROM lines into a Gray bit they share is 148.6 ps (`flow`, `rom_line_skew_ps`), above the
0.1 ns by which t and tb overlap, so that bit can drop for about 50 ps while one line goes out and the
next comes on. A register edge inside that gap loads a code several LSB low, for example code 0 to 2
for 5 or 6.

For that to happen a comparator must still be changing about 3.3 ns after the falling edge, because its
output needs about 1.7 ns to reach the register through that path at the flow's slow corner. The
latch's delay table at ss_hot (`python/tables/delay_latch.csv`: 1.276 ns from 1 mV and 93 ps a time
constant) puts that within 2.6e-13 V of the trip at the comparator's input, and only the part that
lands inside the 50 ps gap counts. With the preamplifier gain of 9.03 at ss_hot and 198 uV of noise
(the run of 40a3388) this gives, as an estimate of the order, the rates below. The present 9.45 and
195 uV lower them by under 10 %, well inside the estimate's reach.

| input | rate of such errors at 100 MS/s, ss_hot |
|---|---|
| spread evenly over the range | about one in 1.5 hours |
| parked on a threshold, spread by the estimated 198 uV rms of transition noise | about one in 4 minutes |

Each 0.15 ns more or less on that path moves the rate by a factor of 5, and the delay table and the
flow's slow library (1.60 V, 100 C) are not the same corner. The design review had put this near once a
month, from a comparator still resolving 4.5 ns after the falling edge with no logic path
(`doc/failures/encoder-rom-line-skew.md`). The fix is open (`rom_line_skew` in `signoff/pending`).

## Unmet and estimated

What this datasheet gives but the specification or the design plan does not accept:

- SFDR near Nyquist is 34.4 to 44.8 dBc over the corners and samples against the stretch row's 40 dBc,
  which gates nothing, and 11 of the 20 samples fall below 40. An ideal 5-bit quantizer gives about
  42 dBc there, so the mismatch spurs of a DNL near 0.3 LSB take about half the samples below 40.
- At the crossings outside the four corners (`doc/crossings.md`), the preamplifier gain is at least
  8.32, but at -40 C its bandwidth is 145.6 MHz at ss and 148.0 MHz at ff with high resistors, against
  the 150 MHz that the specification holds at 1.71 V, 125 C. The T/H pedestal spread there is up to
  2.05 mV against 1.25 mV, and the largest pedestal 3.05 mV against 3 mV at ff, 1.71 V, 125 C with low
  resistors.
- The sparkle-code rate above is far higher than the design review had put it, and its fix is open.
- Block budgets of the design plan that the rows do not hold are listed in `signoff/pending`: the edge
  of the comparators' input common-mode window at ss_cold, one comparator's current at ff_cold (51.5 uA
  against 50), the tails' headroom in the 0.8 Vpp range, the bleeders' Vsd over mismatch (0.323 V at
  ss_hot against 0.35 V), the array's 170 MHz block budget and each preamplifier's 185 uA against
  160 uA, and the T/H pedestal spread at ff_cold, which is exactly its limit of 1.25 mV.

Estimated rather than simulated: the transition noise (`.noise` at one operating point of each block,
since ngspice has no periodic noise analysis and its devices are silent in transient), the sparkle-code
rate, and every model figure, which comes from block parameters fitted as `doc/model.md` describes.
The encoder's power (about 0.3 mW planned) is not in the `convert` power, which runs the logic in
d_cosim.
