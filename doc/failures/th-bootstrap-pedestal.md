# Bootstrapped switch pedestal 6 mV

The first bootstrapped switch gave pedestal_mv = 6.2 at tt (benches/th.sp) against the 3 mV budget. A probe of the input
pin showed a 33 mV dip at the sampling instant: the boost pfet still connected the top plate to the switch gate while the
gate was pulled down, so the bottom plate fell and drew current from the input through the still-conducting bottom-plate
switch. A capacitor from phi_trk_b now kicks the boost pfet's gate up before the gate is pulled down, the bottom plate
is cleared only once the gate is low, and a 7 fF capacitor from that late signal returns most of the channel charge.
The pedestal is 0.8 to 2.3 mV over the four corners and its spread over 0.65 to 1.15 V at most 0.34 mV.
The bootstrapped switch was later replaced by the specified transmission gate, whose body-tied lvt devices reach 126 ohm at ss_cold without a boosted gate.
