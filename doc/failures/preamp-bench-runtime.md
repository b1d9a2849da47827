# preamp bench takes 8 to 10 minutes

The first benches/preamp.sp took 10 minutes at ss_hot (signoff sim). Every operating point with spice/flash_ladder.spice
in the 0.4 Vpp range needs dynamic gmin stepping, 3 to 4 s each: a 41-point DC sweep of the array with the ladder took
64 s and stepped at every point, while the same sweep on ideal taps took 3 s. In a scratch copy of the ladder, removing
the nfet half of the narrow-range selectors, or replacing the selectors by resistors, removed the stepping. The bench
now needs two or three operating points an output instead of five, which gives 8.3 minutes at ss_hot and 9.2 at tt;
the plan's 3 minutes waits on the ladder converging without gmin stepping.
