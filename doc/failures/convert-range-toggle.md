# Range toggled before the last fine-range decision

The first `convert` run at tt (schematic) gave code_errors = 1: the last sample of the 0.4 Vpp range read
code 19 for 20. The bench changed the range pin 1 ns after that sample's rising edge, but the comparators
decide at the following falling edge, so the ladder was already moving to the wide-range taps while the
preamplifiers settled on the held sample. The range pin now changes 1.5 ns after the falling edge that
decides the last fine-range sample, which leaves 8.5 ns of settling before the first wide-range decision.
The fault was in the bench, not the circuit: the range pin is static in use.
