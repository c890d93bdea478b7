# Duty-cycle corrector

The output buffer (`cells/outbuf.sp`) is a nine-stage inverter chain from ring phase p4 into the 100 fF clock load, so out is in inverted. Its seven-bit code dcc[6:0] moves switched edge loads between four nodes of the chain. Each bit switches an nMOS onto a pMOS-gate plate, and because an nMOS passes a rising node only up to about vdd - vt, the plate loads the rising edge of its node far more than the falling one. While a bit is high its plates hang on n4 and n6, where a late rise delays the fall of out. While it is low they hang on n3 and n5, where a late rise delays the rise of out. A higher code therefore gives a higher duty, the total load does not change with the code, and the middle code balances the two sides. The bits are binary, 7 fins of plate a unit on the rising side and 4 on the falling side.

The duty detector (`cells/duty_det.sp`) averages out and its complement in two RC stages each (40 kOhm with 12.5 fF, then 100 kOhm with 10 fF) and compares the averages with a StrongARM comparator on the rising reference edge. A set-reset latch holds the decision for the logic. chop swaps the two averages at the comparator's inputs through transmission gates. Every stack node has a DC path in every state: the comparator's inner nodes are reset to vdd while the clock is low, and each NAND of the latch holds its stack node through a 1-fin pMOS on its lower input. The complement comes from an inverter of 10 and 8 fins on out, whose threshold lies within 10 mV of vdd/2 at every corner.

The loop (`rtl/dcc_loop.sv`, described in the logic guide under Duty correction) searches the code in seven decisions in each chop state and applies the mean of the two flipping codes plus one half, then tracks one step at a time. Its register DCC (0x8) holds the enable, the code and done.

## Ports

| Cell | Ports |
|---|---|
| outbuf | vdd, vss, in, dcc0 to dcc6, out |
| duty_det | vdd, vss, out, outb, clk, chop, sign |
| pll (top) | the former ports, then dcc0 to dcc6 |

The pll top passes dcc0 to dcc6 to the buffer. The detector and the complement's inverter are not placed in the top yet, because the loop bench ties every top port that it does not list as an output to vss through 1 kOhm, which would load the detector's sign. A top with the detector needs the loop bench to list the sign as an output.

## Code range

With the code tied low, as the loop bench ties every unlisted input, the buffer still switches, and a 50 % input gives DUTY_CODE0_TT % at tt.

| Corner | Input duty | Code 0 | Code 64 | Code 127 | Largest step between 35 and 65 % | Largest step anywhere |
|---|---|---|---|---|---|---|
SWEEP_ROWS

These come from `tools/duty_code_sweep.py` on the header and netlist of the duty bench's runs at each corner (commit COMMIT_SWEEP, schematic, no mismatch). The step at ss stays within 0.4 % while the output lies between 35 and 65 %. Beyond that the loaded nodes begin to swallow the narrow half of the clock, and single steps grow larger (R13 is met only over that middle part).

## Results

Each run is `signoff sim CONFIG duty --corner CORNER --at duty_in=D --at mc_seed=S -j 1`, where CONFIG includes `signoff/pll.toml` and adds the duty_det cell and the duty bench (the entries are in the open list's reason for the duty row), on commit 0639e3f, schematic. Every device carries its seed's threshold offset. The flipping codes are the last trials of each search, and the applied code is the mean plus one half.

| Corner | duty_in | Seed | Trials, chop low | Trials, chop high | duty_pct | CPU-s |
|---|---|---|---|---|---|---|
RESULT_ROWS

The detector offset case forces the plus input device of the comparator to three sigma of the input pair's offset (3 x 20 mV x sqrt(2)/sqrt(8) = 21.2 mV) either way, with no other mismatch, and prints duty_offset_pct (`signoff sim CONFIG duty_offset --corner tt --at duty_in=D --at offset_sigma=K -j 1`, commit 0639e3f, schematic).

| duty_in | offset_sigma | Trials, chop low | Trials, chop high | duty_offset_pct | CPU-s |
|---|---|---|---|---|---|
OFFSET_ROWS

## CPU time

A run simulates 151 ns of the buffer (88 devices), the complement and the detector (35 devices) with the loop through d_cosim, and took CPU_RANGE CPU-seconds in the runs above, within the 3 CPU-minutes of R7. The deck runs trap with a current tolerance of 0.1 nA, because the default tolerances stopped it on its time step (note on the duty deck's time step).

## Limits

- The detector reads areas, not crossings. The output's own edges make its time average about 0.7 % lower than its duty at vdd/2, and the complement's area falls short of the output's by a few tenths of a percent. These set most of the remaining error.
- Tracking holds the code while the two chop states disagree, so it follows only a drift larger than the comparator's offset.
- The loop bench now carries the buffer's 88 devices in place of 10 (about 8 % more devices in the whole deck).
