# Model bench stopped by its own fault

The planted ladder fault (`tests/faults/ladder_segment_length.patch`, one segment 5 um long in place of
0.5 um) is meant to lower the model's SNDR. In the first CI run with it (commit 47952fd) every one of
the 20 model runs stopped instead: the noise estimate holds its input at each transition's ideal level,
found output 1 0.60 LSB away from its crossing, and failed, because it accepted at most 0.5 LSB. A run
that stops is no catch, so the fault check failed.

The limit is there so that the noise is read where the output crosses zero. The estimate now moves the
held input onto the crossing, by the gain that its first runs read, and runs again when the ideal level
misses it by more than 0.5 LSB, and it still fails if the second pass misses too. With the fault at tt
sample 1 the second pass held transition 1 at −15.60 LSB and gave 164.88 uV against 165.22 uV without
the fault, and the model's SNDR was 26.48 dB. Without the fault the first pass is kept and nothing moves.
