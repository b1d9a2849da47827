# Range lines held both selector halves on for several ns

The ladder bench was run at ss_hot on the first-cut ladder (`signoff sim` with the ladder bench,
schematic), with the range pin through the range flip-flop. Its two range lines came from minimum
inverters (pfet W 1, nfet W 0.5) into the 86 selectors. The lines took 6.3 to 7.7 ns from 10 to
90 %, and after the change to the wide range the wide half started to conduct 6.6 ns before the
narrow half was off. The worst threshold error at the next decision was 1.6 LSB after the change to
the wide range and 11 LSB after the change back, and 0.20 and 0.23 LSB after the full-scale steps
of the 0.4 Vpp range.

The cause was the drive and the shared gates. Each line carries 1.3 to 1.5 pF, far beyond a minimum
inverter, and each line gated one device of each half, so the two halves could not open and close
apart. While the lines crawled through mid-rail, every selector joined its narrow tap to its wide
one. The 20 kohm ladder (314 ohm segments) then took several ns to recover from the lines' charge.

Each half now has its own nfet and pfet gate line, driven by a tapered chain, and a NAND on each
side holds a half off until both lines of the other half are off. R_u went down to 101 ohm (next
note). The same bench at ss_hot then gave 0.088 LSB worst, 0.25 ns edges and a 0.14 ns gap
between the halves (schematic).
