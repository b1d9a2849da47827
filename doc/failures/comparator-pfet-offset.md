# Comparator offset set by the pfet mirrors

The first comparator (input pair nfet_01v8 W 4 L 0.5 at 5 uA a side, plain diode-connected pfet_01v8 W 4 L 0.25 loads
and W 8 mirrors) had an offset sigma of 8.8 mV over 40 tt_mm samples at a 1.4 V input CM (scratch ramp deck, tt), above
the 8 mV budget. The pfets were the cause: the kit's pfet Vth mismatch coefficient is 5.9 mV um against 3.4 mV um for
nfet_01v8, and their offset reaches the input multiplied by gm_p/gm1, about 0.75 here. Longer pfets would fix the matching
but raise Vsg and push the input pair into triode at the top of the CM range. Source degeneration with res_high_po
(0.12 V drop) divides the pfet share by about 3 at no cost in Vsg headroom beyond the drop. With L 0.15 pfets the
offset is 6.2 to 6.8 mV at every corner and at both ends of the input CM range (40 samples each).
