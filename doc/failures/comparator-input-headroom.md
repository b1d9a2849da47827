# Comparator input pair in triode at high input CM

With L 0.25 diode loads the input pair's drains sit one pfet Vsg below vdda, 0.56 V at ss_cold. A DC sweep of the mirrored
current difference per mV of input (scratch sweep deck, ss_cold) fell to half at a 1.30 V input CM, while the preamplifier
output CM at ss_cold is expected near 1.3 V. The gain cliff is where the drain drops below the gate by one nfet Vth.
Moving the pfets to L 0.15 (0.2 V lower Vth), the input pair to L 0.25 (0.05 V higher Vth) and the degeneration drop to
0.12 V moved the half-gain point to 1.45 V at ss_cold, and the pair keeps full gain at 1.6 V at ff_cold. The comparator
bench runs a high CM of vdd - 0.29 V (1.42 V at ss corners, 1.60 V at ff_cold) for this reason.
