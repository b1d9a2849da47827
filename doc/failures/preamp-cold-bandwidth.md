# Preamplifier bandwidth at -40 C with the resistor-tracking bias

With the tails from the constant-gm cell, `make crossings` on the extracted array gives the preamplifier
145.6 MHz at ss_cold and 148.0 MHz at ff, 1.89 V, -40 C with high resistors, against the 150 MHz that
the specification asks at 1.71 V, 125 C. With the tails fixed by ibias the same runs gave 161.3 and
167 MHz.

The cell holds gm R0, so the tail current falls where gm/ID rises, about 30 % at -40 C (66 uA a tail
at ss_cold against 93 uA at tt). The bleeders follow the tails, and their r_out rises as their
current falls, which raises R0 || r_out. At ss_cold the gain fell from 11.75 to 10.21, less than gm
did, and gain times bandwidth fell with gm from 1.90 to 1.49 GHz. The gain there is well above the 8
needed, so the bandwidth is what the cold corners give up.

Not fixed yet. Ways to weigh: bleeders with a shorter channel, whose r_out is lower at every corner,
or a cell whose current falls less at low temperature, at the cost of some gain at 125 C with low
resistors, where the margin is 0.3 (8.32 against 8). The locked rows at ss_hot are met, and the
function, linearity and model rows judge the converter at ss_cold.
