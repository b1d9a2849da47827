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
                     ref_p/ref_n ▲      ▲ vbn, vbp             ▲ vbc  ▲ phi_rst          ▲ clk_logic
 vrefp ─┐ flash_ladder           │      │                      │      │                  │
 vrefn ─┴─► 64 R_u + tap TGs ────┘      └──── flash_bias ◄── ibias    └── flash_clock ◄── clk
 range ───► tap set, averaging ratio
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, sized from the gm/ID and delay
tables in `python/tables/`. The encoder is SystemVerilog in `rtl/` and runs inside the transistor
benches through ngspice's d_cosim with Verilator.

## Ports

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 0.9 V common mode, 50 ohm source | differential error input |
| vrefp, vrefn | in | 1.1 V, 0.7 V | ladder ends |
| ibias | in | 20 uA into the pin | bias reference |
| clk | in | 1.8 V CMOS, 100 MHz | samples on the rising edge |
| range | in | 1.8 V CMOS, static | 0 selects 0.4 Vpp, 1 selects 0.8 Vpp |
| rst_n | in | 1.8 V CMOS | asynchronous reset of the encoder register |
| code[4:0] | out | 1.8 V CMOS | offset binary, one cycle of latency |
| vdda, vssa | supply | 1.71 to 1.89 V | analog |
| vddd, vssd | supply | 1.71 to 1.89 V | clock, latches and logic |

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), run by
`signoff sim signoff/flash_adc.toml BENCH --corner C` or by `signoff run`, as the last column says.

RESULTS_TABLE

The rows that are not met, and every part of the specification not built yet, are listed in
`signoff/pending`. The design review of the plan and what covers each finding is in
`doc/design_review.rst`, and each failure met during the design has a short note in `doc/failures/`.

## Using it

`make` builds the d_cosim library of the encoder and runs the whole converter at the typical corner
(the `convert` bench), printing the number of wrong codes and the power.

`make test` runs the encoder's Icarus testbench, the Python measurement tests and the d_cosim smoke
test, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. CI
(`.ci/run`) installs what the build uses and calls `make test`.

## Tools

The project needs ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Python 3 with
NumPy, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
machine. `signoff run` judges the benches against the locked limits in
`signoff/flash_adc.limits.toml` and ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this
design today.

`make cosim` builds the encoder library from a copy of ngspice's Verilator shim with its input-bit
shifts widened to 64 bits, because the installed shim corrupts bits 31 to 63 of the 64-bit input
vector (`doc/failures/cosim-wide-input.md`).

## CPU time

CPU_TABLE
