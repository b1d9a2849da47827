# Drawn array: T/H settling 3.2 mV against 2.5 mV at tt

With the extracted array in place of the schematic, the th bench at tt left 3.37 mV of a full-scale step at
the sampling edge (`signoff sim signoff/flash_adc.toml th --corner tt`), against 0.60 mV on the schematic.

The holdp and holdn lines ran 0.5 um apart along the whole row, 1.4 mm of metal 4, and coupled 134 fF to each
other in Magic's netlist. The T/H sees that as a differential load on top of the 43 gates. holdn now runs 2.8
um below holdp, over the quad, which brought the coupling to 54 fF and the residual to 3.23 mV.

The rest comes through the outputs. The hold-side caps were sized on the schematic to cancel the hold gates'
Cgd, and the drawn quad adds 1.15 fF from holdp to on against 0.77 fF to op in each slice (gate stubs and
the strips inside the devices), so the cancellation is 0.4 fF short per slice on that side. The outputs also
settle slower than on the schematic (114 MHz against 169 MHz at ss_hot), and their swing reaches the hold
nodes through that difference for longer. The row `th_settling` stays in signoff/pending with its extracted
figures until the output bandwidth is mended (array-output-wiring.md), when the hold caps are trimmed on the
extracted netlist.
