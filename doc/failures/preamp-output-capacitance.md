# Preamplifier output capacitance 56 fF against 35 fF

An AC current test of the array outputs (scratch deck, every output driven differentially, ideal taps) gives 56 fF per
output at tt and 60 fF at ss_hot, of which the comparator input is 12 fF and the wire estimate 4 fF. The rest is the
two input drains (about 8 fF each), the bleeder drain (about 9 fF), the 5.4 fF neutralization capacitor, the link
switch and the poly resistors. Folding the input pairs and bleeders into two fingers took the unit from 56 to 44 fF
with a 15 fF load. The bandwidth targets are still met because the pairs give 0.57 mS at ss_hot instead of the
0.51 mS the budget assumed (benches/preamp.sp: 178 MHz at ss_hot, 189 MHz at tt). The layout will add to this figure.
