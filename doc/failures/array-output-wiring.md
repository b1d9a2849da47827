# Drawn array: output bandwidth 114 MHz against 150 MHz at ss_hot (fixed by cascodes)

The schematic gives 169 to 180 MHz at ss_hot with a 4 fF wire estimate on each output. With the array drawn
and extracted (Magic, capacitance only), the preamp bench at ss_hot gave:

| drawing | wiring on op16 | op16 to on16 | gain_min | bandwidth_min_mhz |
|---|---|---|---|---|
| first: 25 um pitch, resistors standing in one row above the bleeders, op and on 3 um apart | 33.6 fF | 6.6 fF | 8.85 | 98.4 |
| second: 30 um pitch, resistors lying along the row, op and on 12.5 um apart | 25.9 fF | 0.66 fF | 8.85 | 113.8 |

The figures are from `signoff sim signoff/flash_adc.toml preamp --corner ss_hot` on the extracted netlist; the
wiring is the sum of every capacitor on the net in Magic's netlist of the drawn array.

In the first drawing each output ran 60 um from the quad to the top edge, and the links needed a 16 um track
at the bottom of the resistor row and a 20 um track at its top to reach the next slice. The two tracks of op
and on ran 0.4 to 0.6 um apart, which gave most of the 6.6 fF between them, and that capacitance counts
twice for a differential output. In the second drawing R0 and both links lie along the row, each link spans
one pitch from one output column to the next with 2 to 2.7 um stubs, and the outputs are 35 um shorter.

About 12 fF of the 25.9 fF is inside the devices as the kit's generator draws them, and it is in any drawing of
these sizes. Each 8 um input half has 0.74 fF between its source and drain strips, 0.28 fF from drain to gate
and 0.85 fF to the substrate (Magic on the generated cell alone), and an output carries four halves and one
bleeder of 30 um.

Two tries that were undone:

- Bleeders of six 5 um fingers made the pfet row 10 um lower, but at the same vbp they carry 14 % more current
  than two 15 um fingers (scratch op at ss_hot), which moved the output common mode up 0.1 V and took the
  gain to 6.8. The bias mirror in flash_bias is drawn for 15 um fingers, so the bleeders keep them.
- A shorted dummy resistor left floating made ngspice's operating point singular, and the transient fallback
  it then took gave wrong gains from output to output. Every dummy resistor is now tied to vdda.

Three edits of the reduced extracted netlist, run through the preamp deck of the signoff run at ss_hot with
ngspice alone (scratch runs, not drawn), show how far single changes go:

| edit of the extracted array | gain_min | bandwidth_min_mhz | output CM |
|---|---|---|---|
| none | 8.85 | 113.7 | 1.31 to 1.34 V |
| hold-side neutralization caps removed | 8.85 | 120.6 | 1.31 to 1.34 V |
| R0 15 % lower | 7.76 | 126.7 | 1.36 to 1.38 V |
| tails 7 % wider, R0 10 % lower | 9.34 | 115.8 | 1.22 to 1.25 V |

The gain-bandwidth product on the extracted array is 8.85 x 114 MHz = 1.0 GHz, and the rows need 8 x 150 MHz =
1.2 GHz at least. The power row leaves 1.0 mW at tt, about 7 % more preamplifier current, which is not enough.
Closing it needs the array's current or output capacitance changed at the level of the design: fewer
dummy slices to pay for more current, shorter input devices, or smaller neutralization caps traded against
the T/H settling.

## Fix

The output capacitance that the gain-bandwidth product pays for was mostly the input devices: two drains
with their generated metal (about 7 fF each on the drawn quad, where ABBA leaves every finger its own drain),
their Cgd, 4.8 fF of drain-bar metal over the tail nodes, and the two neutralization caps that cancelled
those Cgd currents on the reference and hold gates. A cascode on each crossed drain node takes all of that
off the output. The scratch edits below put an ideal-biased cascode into the same reduced extracted netlist
and removed the four neutralization caps (preamp deck of the signoff run at ss_hot, ngspice alone; the
metal of the old drain bars still sits on the outputs there):

| edit of the extracted array | gain_min | bandwidth_min_mhz |
|---|---|---|
| none | 8.85 | 113.7 |
| neutralization caps removed, no cascode | 8.85 | 99.0 |
| cascode nfet_01v8_lvt W 8, L 0.35 at 1.45 V | 10.21 | 122.9 |
| the same with vcas = 0.92 vdda and R0 0.78 of its length, bleeders 0.953 | 9.06 | 139.4 |

The cascodes raise r_out to the bleeder's alone, so R0 went to 0.78 of its length for the same gain, and the
bleeders to 0.953 of their width so that the lower R0 carries more current and the output CM stays near
1.32 V at ss_hot. vcas comes from a divider of twelve R0-long units, 11/12 of vdda, with a 1 pF cap. In the
drawing the cascodes stand at the two ends of the input row, between the drain bars and the output columns,
and the neutralization cap row is gone; the divider and its cap sit at the right end of the block.

Drawn and extracted, `signoff sim signoff/flash_adc.toml preamp --corner ss_hot` gave gain 9.06 and 167.2 MHz.
The output clamps that the T/H settling then needed (`doc/failures/preamp-output-collapse.md`) brought it to
gain 9.03 and 154.5 MHz, which meets the row of 150 MHz with 3 % to spare.
