# Transmission-gate on-resistance at ss_cold

A transmission gate of nfet_01v8_lvt W 40 with pfet_01v8 W 80 (L 0.15), bodies at the rails, had an on-resistance of
1.44 kohm at a 0.95 V input at ss_cold (scratch DC deck, 1.71 V, -40 C, 100 uA through the switch), and an all-lvt gate
(pfet_01v8_lvt W 60 L 0.35, nfet W 30) with bodies at the rails still had 269 ohm at 0.95 V. At mid-range both devices
lose most of their drive to body effect. With the body of each device on the input side (an isolated pwell for the nfet,
the nwell for the pfet) the same W 30/60 lvt gate gave 148 ohm worst at 1.05 V, and W 28/72 gives 126 ohm. flash_th now
uses that gate, and benches/th.sp reads ron_max_ohm = 126.7 at ss_cold over 0.65 to 1.15 V.
