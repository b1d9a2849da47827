# Output common mode below 1.25 V at ss_cold

With the bleeder line taken from a plain pfet diode (series resistor for Vsd), the unit preamplifier deck with
ideal 20 uA bias gave an output CM of 1.268 V at ss_hot but 1.220 V at ss_cold and 1.488 V at ff_cold. The bleeders
carry 86 % of each load's current, so a 7 % drift of the bleeder to tail ratio moves R0's current by 40 %. The pfet
diode's Vsg grows from 1.04 V (ss_hot) to 1.28 V (ss_cold), so its Vsd ran 0.3 to 0.45 V above the bleeders'. An nfet
level shifter between the diode's drain and gate, and a series resistor that holds the nfet input diode's drain near
the tails' Vds, bring the array to 1.334 V (ss_hot), 1.30 V (ss_cold) and 1.55 V (ff_cold).
