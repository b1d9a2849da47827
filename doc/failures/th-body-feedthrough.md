# Hold feedthrough through the switch body

With the switch bodies tied straight to the input, an input step during hold reached the hold node through the drain
junctions: 1.85 to 1.94 % of the step at tt (scratch transient, 0.4 V step 1 ns after sampling), about 0.6 LSB for a
full-scale step in the convert bench. The body now joins the input only in track, through a small transmission gate,
and floats on a 0.8 pF capacitor in hold. A W 4/8 body tie left a slow body current through the 50 ohm source, so
settle_ns at ss_cold was 3.95 ns of a 4.0 ns track phase. A W 12/24 tie gives 3.24 ns, and feedthrough_pct is 0.25 to
0.41 over the four corners (benches/th.sp).
