# Reference lines kept the last sample at ss_cold

The first full `signoff run` gave code_errors = 46 at ss_cold and none at the other corners
(`convert`, schematic). Every wrong code was pulled toward the previous sample, by 2 to 4 codes
after a step of most of the fine range. A probe run of the first five samples at ss_cold showed the
held input right within 2 mV, but output 12 at +243 mV where it should have been near -50 mV,
5 ns after a full-scale step. The ladder's 2:1 selectors (nfet_01v8_lvt W 1 with a regular
pfet_01v8 W 2) were 120 kohm at 0.95 V there, because both devices are near cut-off at mid-rail with
1.71 V of gate drive at -40 C. The kickback of each step through the reference-side gates and the
neutralization capacitors then decayed over several ns. The selectors are now nfet_01v8_lvt W 2 and
pfet_01v8_lvt W 4 L 0.35, 4.7 kohm worst over 0.7 to 1.1 V at ss_cold (scratch DC deck).
