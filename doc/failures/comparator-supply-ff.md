# Comparator supply current over 50 uA at ff_cold

benches/comparator.sp (schematic, no mismatch) gave supply_ua = 51.5 at ff_cold, against 44.0 at tt, 41.2 at ss_hot
and 37.3 at ss_cold. The vdda share is 48.3 uA there (41.1 uA at tt) and vddd adds 3.2 uA, so the excess is in the
analog path, the tail on vbc and the 1.25:1 pfet mirrors into the latch that conduct while the nodes are in reset.
The cause within that path has not been split out yet and no fix is made. A tail or mirror current that does not
rise at the fast, cold corner, or a mirror ratio nearer 1, would bring it under 50 uA.
