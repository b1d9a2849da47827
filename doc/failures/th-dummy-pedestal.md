# Dummy switches that did not follow the level

Dummies with their bodies on the hold node left a pedestal of -13 to -2 mV over 0.65 to 1.15 V at tt and a gain error of
-1.7 % (scratch transient). A dummy whose body is its own source and drain acts as a MOS capacitor: the hold node supplies
the whole gate charge, which hardly depends on the level. With the dummy bodies on the switch body the spread fell to
0.6 to 1.5 mV, with about 5 mV of offset left. A 10 fF trim capacitor from phi_trk takes out the offset, and the nfet dummy
is 0.6 of its switch, since at half size the spread at ss_cold was 1.3 mV. benches/th.sp now gives pedestal_mv at most
2.25, pedestal_spread_mv at most 1.04 and gain_error_pct at most 0.25 over the four corners.
