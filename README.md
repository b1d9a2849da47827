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
| ibias | in | 20 uA into the pin | bias reference |
| clk | in | 1.8 V CMOS, 100 MHz, 45 to 55 % duty | samples on the rising edge |
| range | in | 1.8 V CMOS, may change at any time | 0 selects 0.4 Vpp, 1 selects 0.8 Vpp |
| rst_n | in | 1.8 V CMOS | reset of the encoder and range registers, asserted at once, released on the second rising clk edge |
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
0.21 LSB of extra error at ss_hot (the `ladder` bench's range_hold_error_lsb), and every later sample none.

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), from one
`signoff run signoff/flash_adc.toml` of this tree on 2026-12-21 (the worst of the ten mismatch samples
where a row has them). The first eight rows are the specification's, the rest are the project's own
rows on the block benches, each guarding a finding of the design review.

| row | limit | unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | at most 0 | codes | 0 |  |  |  |
| function | at most 0 | codes | 0 | 0 | 0 | 0 |
| power | at most 18 | mW | 16.99 |  |  |  |
| missing_codes_narrow | at most 0 | codes | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) |
| missing_codes_wide | at most 0 | codes | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) | 0 (worst of 10) |
| dnl | at most 0.75 | LSB | 0.3608 (worst of 10) | 0.3888 (worst of 10) | 0.3686 (worst of 10) | 0.3764 (worst of 10) |
| inl | at most 1 | LSB | 0.4363 (worst of 10) | 0.4583 (worst of 10) | 0.4543 (worst of 10) | 0.4515 (worst of 10) |
| dnl_stretch | at most 0.5 | LSB | 0.3608 (worst of 10) | 0.3888 (worst of 10) | 0.3686 (worst of 10) | 0.3764 (worst of 10) |
| preamp_gain | at least 8 | V/V |  | 8.937 |  |  |
| preamp_bandwidth | at least 150 | MHz |  | 169.3 |  |  |
| comparator_regeneration | at most 1.5 | ns | 1.037 | 1.238 | 1.481 | 0.8324 |
| comparator_kickback | at most 20 | mV | 3.915 | 5.705 | 7.508 | 2.574 |
| comparator_dr11 | at most 0 | decisions | 0 | 0 | 0 | 0 |
| comparator_cm | at most 0 | decisions | 0 | 0 | 0 | 0 |
| th_settling | at most 2.5 | mV | 0.7252 | 2.082 | 1.425 | 0.859 |
| th_pedestal | at most 3 | mV | 0.4073 | 1.85 | 1.758 | 1.898 |
| th_pedestal_spread | at most 1.25 | mV | 0.6363 | 1.103 | 0.8482 | 0.6906 |
| th_on_resistance | at most 150 | ohm | 88.25 | 117.6 | 124.3 | 61.85 |
| th_track_delay | at least 0.5, at most 1 | ns | 0.7339 | 0.9551 | 0.9126 | 0.5753 |
| th_phase_edge | at most 100 | ps | 62.25 | 78.67 | 73.3 | 57.52 |
| th_phase_skew | at most 20 | ps | 5.008 | 6.797 | 13.1 | 4.119 |
| ladder_recovery | at most 0.1 | LSB | 0.006615 | 0.01176 | 0.0128 | 0.002111 |
| ladder_range_hold | at most 0.25 | LSB | 0.02526 | 0.2103 | 0.1764 | 0.02112 |
| ladder_range_edge | at most 0.5 | ns | 0.2127 | 0.2533 | 0.2435 | 0.1783 |
| ladder_break_before_make | at least 0 | ns | 0.1124 | 0.1428 | 0.1477 | 0.08393 |

The preamplifier's gain at ss, 1.71 V, 125 C with low resistors is held to 8 by the row
`preamp_gain_res_low` of `signoff/flash_adc_crossing.toml`; the same run gave 6.82, which is not met.
`make crossings` runs each block bench at the crossings of the supply, temperature and process ranges
and writes `doc/crossings.md`. Power at ff_cold is 18.03 mW, outside the specification's typical
conditions.

The rows that are not met, and every part of the specification not built yet, are listed in
`signoff/pending`. The design review of the plan and what covers each finding is in
`doc/design_review.rst`, and each failure met during the design has a short note in `doc/failures/`.

## Using it

`make` builds the d_cosim libraries of the encoder and the range logic and runs the whole converter at
the typical corner (the `convert` bench), printing the number of wrong codes and the power.

`make test` runs the Icarus testbenches of the encoder and the range logic, the Python measurement
tests and the d_cosim smoke tests, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. CI (`.ci/run`) installs what the build uses and calls `make test`.

`make crossings` runs the block benches at the crossings of the ranges, outside CI, and writes
`doc/crossings.md`.

## Tools

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Python 3 with
NumPy, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff run` judges the benches against the locked limits in
`signoff/flash_adc.limits.toml` and ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this
design today.

`make cosim` builds both libraries from a copy of ngspice's Verilator shim with its input-bit shifts
widened to 64 bits, because the installed shim corrupts bits 31 to 63 of the 64-bit input vector
(`doc/failures/cosim-wide-input.md`), and with its Verilator context kept for the whole run. Each
library is relinked to export only its entry point, and the second d_cosim instance of a deck takes
`irreversible=2`, because two libraries side by side otherwise crash ngspice or run each other's model
(`doc/failures/cosim-two-libraries.md`).

## CPU time

Each bench alone at tt, `signoff sim signoff/flash_adc.toml BENCH --corner tt` on this tree on
2026-12-21 (user CPU seconds of the bench's ngspice runs, schematic):

| bench | runs in `signoff run` | CPU at tt |
|---|---|---|
| convert | 4 corners | 859 s |
| linearity | 4 corners x 10 samples | 46 s a sample |
| preamp | ss_hot (71 s there), and again under its fault | 74 s |
| comparator | 4 corners | 11 s |
| th | 4 corners | 86 s |
| ladder | 4 corners | 72 s |
| preamp of `flash_adc_crossing` | ss, 1.71 V, 125 C, res low | 100 s there, from `signoff run` |

The whole `signoff run signoff/flash_adc.toml` took 7,610 CPU-seconds (127 CPU-minutes) and 25 minutes
on 8 cores, while `make crossings` ran beside it on three.
CI (`.ci/run` on a clean clone of this tree's code, 2026-12-21) took 1,240 s, about 21 minutes, on 8 cores.
