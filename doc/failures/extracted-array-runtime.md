# Extracted preamplifier array simulated 2.4 times slower than the schematic

Magic's capacitance-only netlist of the drawn array (GDS of build/scratch/reduce, 3,464 capacitors on 441 nets)
made the preamp bench at ss_hot take 207.5 CPU-s against 72 to 88 s on the schematic, and the th bench at tt
198.2 s against 91.5 s. We reran signoff's decks directly under ngspice with its start-up file and took the user
time from /usr/bin/time. The machine was shared, and the same deck ran 10 % apart on two runs.

The capacitors were not the main cost. Magic writes each finger as its own transistor, so the array holds
1,388 MOSFETs where the schematic has 438 instances with nf. Moving every small coupling to ground saved
only 20 %, and a scratch AC deck (outputs 1 and 16, fingers grouped) took 7.8 CPU-s with every coupling grounded against 8.4 s with every one kept.

python/reduce_parasitics.py now does both jobs. With `--group-fingers` it writes the fingers that share all four
terminals, width and length as one instance with `m` and `mult`, which gave the same 31 gains, bandwidths and
crossings as Magic's netlist to every printed digit. Each finger keeps its own w. Writing them as nf with the
summed width instead raised every gain by 0.9 %, because the kit's delvto terms use the instance's w. mult
scales the mismatch draw, so a group draws like its fingers averaged, and every schematic device is still its
own instance. Couplings under 1 fF between signal nets are split into two capacitors of the same value to vssa,
one at each end. At the outputs, the hold nodes and the link midpoints (xlp5_ma) the floor is 0.1 fF.
Couplings to vdda and vssa go to ground whatever their size, since both are ideal in every bench.

Two earlier versions of the reduction lost accuracy:

- With only the outputs and hold nodes at the lower floor, every bandwidth fell by 1.1 to 1.3 % (signoff sim,
  preamp, ss_hot, 97.26 against 98.43 MHz at output 16). The 0.81 fF across each link switch joins two nets
  that move together, and grounding it at both ends loaded the outputs.
- With vbn, vbp and sel treated as AC ground, out_cm moved by up to 1.9 mV. The output common mode moves by
  0.3 V along the bench's ramp and kicks the bias lines through about 0.1 pF, so they stay signal nets.

Preamp bench at ss_hot, ngspice user CPU (extracted unless noted):

| netlist | CPU s | KLU CPU s | gain_min | bandwidth_min_mhz | worst change against Magic's netlist |
|---|---|---|---|---|---|
| schematic | 72.0 and 87.8 | 58.2 | 8.9368 | 180.14 | |
| Magic's netlist | 207.5 | 104.5 | 8.85328 | 98.4348 | |
| fingers grouped, every coupling | 107.3 | 64.7 | 8.85328 | 98.4348 | none |
| couplings reduced, Magic's devices | 165.2 | | 8.85327 | 98.4685 | out_cm 1.9 mV (bias lines grounded) |
| couplings reduced, fingers grouped | 78.7 and 84.7 | 59.1 | 8.85328 | 98.4682 | bandwidth 0.05 %, out_cm 0.15 mV |

A threshold of 0.5 fF kept 4 more couplings than 1 fF and gave the same figures. The th bench at tt:

| netlist | CPU s | KLU CPU s | settle_residual_mv |
|---|---|---|---|
| schematic | 91.5 | | 0.5977 |
| Magic's netlist | 198.2 | 115.5 | 4.6041 |
| couplings reduced, Magic's devices | 170.8 | | 4.6064 |
| couplings reduced, fingers grouped | 93.0 | 42.6 | 4.6064 |

The other th figures agreed to 0.05 % or better. `.option klu` in a scratch copy of each deck gave the same
figures to every printed digit on both benches and cut the CPU time by 30 to 55 %. It breaks `.noise`, so it
belongs in the decks that use no noise analysis.

`signoff sim` with an `extracted` key accepted the reduced netlist and spent about 85 s beyond ngspice on each
call, running Magic's extraction to compare the capacitance.

The extracted array misses two rows in these runs whichever netlist is used. bandwidth_min_mhz is 98.4 against
150 at ss_hot, and settle_residual_mv is 4.60 against 2.5 at tt. These runs used the first drawing of the array
(standing resistors at a 25 um pitch); the redrawn array and its figures are in array-output-wiring.md.
