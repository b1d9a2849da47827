# A second d_cosim library crashed ngspice or ran the first one's model

The first convert deck with the range logic in its own d_cosim library beside the encoder stopped with a
segmentation fault at the first time step (exit -11, after the operating point). A scratch deck with
only the two libraries and bridges did the same, and so did one with two instances of the range library.
The first two faults below were shown by that scratch deck, the third by reading the shim:

1. Every d_cosim instance registers `irreversible=1` by default, and ngspice crashes when two instances
   hold the same rank (the log first warns of a duplicate value in cm_irreversible). The second library's
   model now has `irreversible=2`.
2. d_cosim opens each library with RTLD_GLOBAL, and vlnggen names the Verilated class Vlng in every
   library. With the rank mended, the encoder's outputs stayed at zero when the range library had been
   loaded first, because its calls bound to the range library's Vlng. The Makefile now relinks each
   library with a version script that exports only Cosim_setup.
3. The shim keeps its VerilatedContext in a unique_ptr that is freed when Cosim_setup returns, so the next
   library's allocations can reuse it. The shim copy now keeps the context for the life of the run.

`tests/cases/range_smoke.sp` runs both libraries in one deck, the encoder behind the range logic's
synchronized reset, and checks the first code after release.
