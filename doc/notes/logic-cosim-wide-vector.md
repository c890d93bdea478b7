# Co-simulated output above bit 31

## What was seen

The first build of the whole-logic co-simulation top, with its 43-bit output vector, gave wrong outputs above bit 30. After a manual start on band 42 the library reported dcc_code = 103, duty_chop = 1 and state = 4, where Icarus gives 64, 0 and 8 (HOLD) for the same RTL. Every output below bit 31 was right. The earlier accumulator top had met the same fault on a 33-bit input vector, where the top bit was read wrong, and had kept its vectors at 32 bits or fewer.

## Cause

Verilator keeps a port of 33 to 64 bits in a 64-bit word. The d_cosim shim that `ngspice vlnggen` compiles into the library (`verilator_shim.cpp` of ngspice-45) tests and sets each bit with `(1 << i)`, an int. For bit 31 the mask sign-extends to the upper half of the 64-bit word, and for bits 32 and above the shift wraps on x86, so out[31 + k] reads out[k] or a mix of bits. Inputs above bit 31 are written wrong the same way.

## Fix

`tools/build_cosim.sh` copies the installed shim into `build/cosim/shim`, widens its masks to `(1ULL << i)`, and writes a `.spiceinit` in each build folder that puts the copy first on ngspice's sourcepath, where vlnggen looks for the shim. It stops if the masks were not widened or if the compile log shows another shim. `tools/cosim_check.c` then loads the library and checks a manual start whose outputs set bits on both sides of bit 31.

## Run that showed it

`tools/cosim_check.c` against a library built with the installed shim (`ngspice vlnggen` on the sources of commit f156425) prints `FAIL dcc_code = 103, expected 64`, `FAIL duty_chop = 1, expected 0` and `FAIL state (HOLD) = 4, expected 8`. Built by `make cosim` with the widened copy, it passes every check.
