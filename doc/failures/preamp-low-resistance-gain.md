# Gain below 8 at 125 C with low resistors

The crossing runs asked for by the design review (1.71 V, 125 C, res low; scratch AC deck at the zero crossings of
outputs 1, 16 and 31 with ideal reference taps and the comparator loads) give a lowest gain of 6.93 (ss), 7.26 (tt) and
7.57 (ff), against 9.11 at ss_hot. R0 is 25 % lower there, so the output CM rises to 1.40 V and leaves the bleeders
(Vdsat 0.21 V) only 0.31 V; their drain conductance takes r_out from about 30 kohm down to about 22 kohm. Three
attempts, each moving ss_hot bandwidth below its 170 MHz target:
1. R0 of l = 34 instead of 27.2 (before the neutralization capacitors): 7.75 here, 10.0 and 153 MHz at ss_hot.
2. Bleeders of L 0.75, W 36: 7.16 here, 133 MHz at ss_hot.
3. Input pairs of W 20 (unit deck, 19 fF load): 8.67 here, 173 MHz at ss_hot before any array or wire load.
Not met; the best figure kept is 6.93 at ss with low resistors, which is not one of the four sign-off corners.
