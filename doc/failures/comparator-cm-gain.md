# Comparator front end in triode at 1.6 V input CM, ss_cold

The first linearity bench reported 24 of 31 comparators with no transition at 1.6 V input CM at ss_cold. With the
comparator bench moved to fixed common modes of 1.25 and 1.6 V (benches/comparator.sp, ss_cold, schematic, no
mismatch), every 1 mV decision is still right at 1.6 V and regen_160_ns is 1.48 ns, so the fault only shows with
mismatch. A scratch run of 31 comparators on a ramp of plus and minus 96 mV (ss_cold, mismatch seed 3, schematic) gave
an offset sigma of 5.2 mV at 1.25 V and 45.6 mV at 1.6 V, with 8 of 31 deciding one way over the whole ramp.
The cause is drain headroom. At 1.6 V the input pair's common source sits at 0.624 V and its drains, one pfet diode
plus the 15 kohm drop below vdda, at 0.633 V, so the pair runs at a Vds of 9 mV. The reset-phase differential output
for 10 mV in falls to 2 % of its 1.25 V value there (front_gain_160_rel = 0.021), and the mirror and latch offsets
are divided by that much less. At 1.45 V the gain is already down to 41 %.
The array outputs do not reach 1.6 V at ss_cold. The linearity bench (no mismatch, schematic) puts them at 1.28 to
1.32 V in the narrow range and 1.20 to 1.41 V in the wide range there, and at 1.52 to 1.59 V at ff_cold, where
front_gain_160_rel is 0.99. The part of the window in use at ss_cold is therefore its bottom, 1.20 to 1.41 V, with
1.20 V below the 1.25 V end.
No fix is made in the comparator yet. The drains need about 0.1 V more at ss_cold, for example from pfet_01v8_lvt
diode loads and mirrors, a smaller degeneration drop, or a higher Vgs in the input pair. The other way out is an array
output CM that stays below about 1.45 V at ss_cold.
