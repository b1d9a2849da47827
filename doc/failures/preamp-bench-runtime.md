# preamp bench takes 8 to 10 minutes

The first benches/preamp.sp took 10 minutes at ss_hot (signoff sim). Every operating point with spice/flash_ladder.spice
in the 0.4 Vpp range needs dynamic gmin stepping, 3 to 4 s each: a 41-point DC sweep of the array with the ladder took
64 s and stepped at every point, while the same sweep on ideal taps took 3 s. In a scratch copy of the ladder, removing
the nfet half of the narrow-range selectors, or replacing the selectors by resistors, removed the stepping. The bench
then needed two or three operating points an output instead of five, which gave 8.3 minutes at ss_hot and 9.2 at tt.

In a scratch copy of the bench (ss_hot, schematic) the direct Newton iteration of one operating point still failed after
100 and after 500 iterations, with the comparators' SR latches in the deck as well as without them, and every analysis
ended in gmin stepping after 165 iterations. We now skip the direct attempt (`option noopiter`, 64 iterations) and find
all 31 crossings from one slow triangle on the input, up and back down in 3.4 us, so that each output needs one AC
run with its own operating point and no search. The mean of the rising and falling crossings removes the ramp lag of
0.007 to 0.023 LSB. The preamp bench at ss_hot (signoff sim, schematic) now takes 72 s, where the previous deck took
170 s on the same ladder, and gives gain_min 9.105 against 9.107 and bandwidth_min_mhz 161.82 against 161.77.
