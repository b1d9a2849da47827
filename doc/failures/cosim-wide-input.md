# d_cosim corrupts the upper half of a 64-bit input vector

The first build of build/cosim/flash_encoder_cosim.so with the stock `ngspice vlnggen` (ngspice 45, Verilator 5.046) failed
tests/cases/cosim_smoke.sp with 8 passed, 7 failed. Codes came out as 21 while reset was held and 21 where 31 or 30 was expected.
The shim that vlnggen compiles sets and clears input bits with `1 << (msb - index)` on a plain int, so every bit from 31 to 63
of the vector {clk, rst_n, tb[31:1], t[31:1]} lands in the wrong place, clk and rst_n included.
`make cosim` now copies the installed shim to build/cosim/src with the shifts widened to 64 bits (`(QData)1 <<`), and vlnggen
takes that copy because `.` comes first in its source path. The same deck then gave 15 passed, 0 failed. The smoke test keeps
the top bits in use, so a build that falls back to the stock shim fails it.
