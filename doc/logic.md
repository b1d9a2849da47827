# Encoder and range logic

The encoder (`rtl/flash_encoder.sv`) and the range logic (`rtl/flash_range.sv`) are the converter's only
digital blocks. The transistor benches run them through d_cosim. Here we check them twice more: a
self-checking bench runs them inside the real-number model in Icarus, and the stock OpenROAD flow maps
them to sky130_fd_sc_hd, routes them and times the result. For the flow, `rtl/flash_logic.sv` holds both
modules as one block.

| port of flash_logic | direction | function |
|---|---|---|
| clk_logic | in | clock, 10 ns, the Gray register and code_range load on its rising edge |
| track | in | start of the track phase, rises t_d after the falling clk_logic edge |
| rst_n | in | reset, asserted at once and released through two flip-flops on clk_logic |
| range_pin | in | range select, sampled by range_q at each track edge |
| t[31:1], tb[31:1] | in | comparator SR latch outputs |
| code[4:0] | out | offset-binary code |
| code_range | out | range in which the code was converted |
| range_q | out | range of the next decision, to the ladder's range drivers |

## Logic bench

`tb/flash_adc_logic_tb.sv` clocks `flash_adc_model` at 100 MHz with its ideal parameters
(`tests/cases/model_ideal.params`) and compares code and code_range with the expected values 1 ns after
every rising edge. The expected values come from a small reference inside the testbench, which sees only
the testbench's own stimulus and follows the rules of README "Range changes":

- A sample is converted in the range that range_pin had at the track edge before it, t_d = 0.7 ns after
  the falling edge in the ideal parameters, and its code and code_range appear at the next rising edge.
- While rst_n is low, code and code_range read 0. After rst_n rises, the registers load first at the
  third rising edge. The sample they then show, taken at the second edge, is in the 0.4 Vpp range
  whatever the pin says, because range_q was still held in reset at the track edge before it.

Every input is (4m + 2) × 3.125 mV for an integer m, which is half an LSB from the nearest ideal
transition in the 0.4 Vpp range and a quarter of an LSB in the 0.8 Vpp range. In `make test-rtl` the
ideal model's transitions lie within 1/16 LSB of their ideal levels in the 0.4 Vpp range and within 3/16
LSB in the 0.8 Vpp range (`doc/model.md`), so every code is exact and the bench accepts only the exact
code. Apart from the staircases and the inputs beyond their ends, each input is drawn (with a fixed seed) so that its code is not
0, differs between the two ranges, and differs from both codes of the sample before. A code that slips
by one LSB, comes a cycle early or late, is converted in the wrong range or is shown while the register
should still be in reset is then always a mismatch. The bench ends with `$fatal` if two expected codes
in a row were ever equal.

| part of the run | stimulus |
|---|---|
| power-up | rst_n asserted at 1 ns and released 6.3 ns after a rising edge |
| staircases | the 32 codes of each range in the order 13k mod 32, then one input beyond each end |
| range changes | at 0.1, 1.5, 3.0, 4.9, 5.5, 5.6, 5.8, 5.9, 7.0, 8.5, 9.5 and 9.9 ns after the rising edge, each way |
| pulses on the pin | out and back across the track edge (one sample in the other range) and on one side of it (none), from each range |
| resets | seven asserted and released at different phases, a 0.5 ns pulse within one cycle, and one 1 ns after a range change |

An unknown (x or z) output bit at any time after the first reset, looked at 10 ps after each change,
also counts as a failure. The bench prints `failures`, the number of checks (252), range changes (42)
and resets (9).

## Reset test

`tb/flash_adc_reset_tb.sv` runs the same model and releases rst_n at every phase of the clock on a
0.1 ns grid: trial i asserts rst_n in one cycle and releases it i × 0.1 ns after the next rising edge,
for i = 0 to 99, so one release falls on the edge itself. The assertion phases cover the same grid
shifted by 0.05 ns, in the order 37i mod 100. The input moves every cycle and range_pin toggles every
third cycle, so the registers leave reset on changing data. From the first reset on, every output bit is
looked at 10 ps after each change and 1 ns after each clock edge, and each unknown bit seen counts in
`unknown_outputs`.

`benches/logic.py` builds both testbenches with `iverilog -g2012 -Wall`, runs them under vvp and reads
their output through `python/icarus_log.py`. A missing tool, a compile error, a `$fatal`, a run that
does not reach `$finish`, or any line it does not recognize makes it exit non-zero without figures.

## Planted fault

`tests/faults/code_range_from_range_q.patch` loads code_range from range_q in place of range_s, so
code_range runs one sample ahead of its code. It was applied with `patch -p1` to a copy of the tree at
commit ae97302 in /tmp, where `signoff sim signoff/flash_adc.toml logic --corner tt` gave
`row logic_bench, missed: 45 mismatches` (model, Icarus, 2026-12-21). The reset test still read 0.

## Flow

`flow/run.py` runs OpenROAD-flow-scripts from `$FLOW_HOME` up to detailed routing (`make route`) with
`flow/config.mk`, on two threads, under `build/flow`. `flow/report.tcl` then loads the routed block in
OpenROAD, extracts it with the platform's RCX rules, reads `flow/flash_logic.sdc` again and reports the
worst slack of each check at each corner, the ROM line arrivals below and the cell count.
`python/flow_report.py` reads those lines, the route step's metrics and its DRC report. The script exits
non-zero if a step fails, a report is missing or garbled, the two violation counts disagree or
`check_setup` warns.

| setting | value |
|---|---|
| synthesis | Yosys with read_slang, ABC aimed at 3.5 ns (the window from the latches to the register) |
| slow corner | sky130_fd_sc_hd ss, 100 C, 1.60 V |
| fast corner | sky130_fd_sc_hd ff, −40 C, 1.95 V |
| derate | 5 % early and late on cell and net delays |
| clk_logic | 10 ns |
| track | 10 ns, rising 5.5 to 6 ns (0.5 to 1 ns of source latency on a 5 ns edge), falling at 10 ns |
| t, tb | 0.1 to 1.5 ns after the falling clk_logic edge |
| code, code_range | output delay of 2 ns max and 0 min against clk_logic |
| range_q | output delay of 2 ns max against track, no hold bound |
| rst_n, range_pin | launched by a virtual clock, 2 ns max delay, no hold check |
| floorplan | 30 % core utilization, placement density 0.6 |
| repair | hold margin 0.1 ns, timing repaired after the clock tree by `flow/post_cts.tcl` |

The kit has no 125 C view, so the slow corner runs at 100 C and at 1.60 V, below the 1.71 V supply
minimum. Port delays count from the registers' mean clock arrival (`at_mean_arrival` of
`/opt/signoff/sdc.tcl`), as signoff times a block's ports. That arrival exists only once the tree is
built, so the stock repair after the tree is switched off (`SKIP_CTS_REPAIR_TIMING`), and
`flow/post_cts.tcl` reads the SDC again before it repairs. The tie cell (conb_1) is padded by one site on
each side before every legalisation, because it breaks npc.2 beside some cells. Note that the stock flow
buffers every port with `clkdlybuf4s15_1`, about 0.4 ns at the slow corner, and those 70 buffers are
half of the cells.

### ROM line skew

DR18 counts on the overlap of t and tb (t = tb = 1 for about one NAND delay, near 0.1 ns) to keep a
Gray bit shared by two adjacent ROM lines set while a comparator changes. Comparator k moves the code
between lines k − 1 and k. Turning on, t[k] rises and lights line k, then tb[k] falls and clears line
k − 1. Turning off, tb[k] rises first and t[k] falls after it. Synthesis merges the lines into
AND-OR gates, so we time from the ports: for each Gray bit set by both lines, the skew is the latest
arrival at that bit's D pin from the input that lights the new line, less that from the input that
clears the old one. `rom_line_skew_ps` is the largest over every comparator from 2 to 31, both
directions and both corners. A negative value would mean that the new line always arrives first.

### Results

From `signoff sim signoff/flash_adc.toml flow --corner tt` at commit ae97302 on 2026-12-21 (routed
layout, extracted by RCX with the platform's one set of rules at both corners):

| figure | value |
|---|---|
| setup_slack_ns | 1.2472 (slow, t[17] to Gray bit 4), 1.8050 at fast |
| hold_slack_ns | 0.2062 (fast, range_s to code_range), 0.6811 at slow |
| route_violations | 0 |
| antenna_nets | 0 |
| rom_line_skew_ps | 148.6 (slow, comparator 6 turning off, Gray bit 2) |
| cells | 133 standard cells, 10 of them flip-flops (fill and taps not counted) |

The skew is larger than the overlap DR18 counts on. It comes from logic depth, not from wires: on its way
to bit 2, tb[6] passes an a22o, an a22oi and a nand4, while t[6] passes only the a22oi and the nand4. A
comparator still resolving at the register edge can then drop bit 2, which DR18 puts near once a month
with the input parked on a threshold. It stands in `signoff/pending` as rom_line_skew.

The flow stops at detailed routing. No GDS is written, and neither DRC nor LVS is run on the block.

## Running it

    make logic        # both testbenches; logs in build/logic
    make flow         # the flow and its report; everything in build/flow
    signoff sim signoff/flash_adc.toml logic --corner tt
    signoff sim signoff/flash_adc.toml flow --corner tt

Both are command benches of `signoff/flash_adc.toml` with `no_corners`. Timed alone on 2026-12-21 at
commit ae97302 (user and system CPU of `signoff sim`), the logic bench took 13.0 CPU-s (about 4 s for
the bench and 8 s for the reset test) and the flow 65.5 CPU-s. At twice that in CI, the two come to
about 2.6 CPU-minutes of their budget of 5.
