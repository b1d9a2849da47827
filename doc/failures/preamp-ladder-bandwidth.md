# Preamplifier bandwidth halved by the ladder taps

With ideal reference sources the array gave 172 MHz at output 16 at ss_hot (scratch AC deck, comparator loads), but with
spice/flash_ladder.spice in place of the sources the same deck gave 125 MHz, and the first run of benches/preamp.sp at
ss_hot printed bandwidth_min_mhz = 81.8. Each reference gate carries its device's Cgd from an output that swings with
the full gain, and the ladder taps sit behind some 15 kohm of selector and ladder resistance, so the reference lines
moved by 9 % of the input at 100 MHz and fed the output back into the pair. A 5.4 fF cap_mim_m3_1 from the opposite
output to each reference gate cancels that current: the reference line now moves by under 3 % and output 16 is back
at 178 MHz at ss_hot with the real ladder.
