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

With the code tied low, as the loop bench ties every unlisted input, the buffer still switches, and a 50 % input gives 35.2 % at tt.

The sweep steps the buffer alone through the codes in one transient, 1.2 ns a code, with a 50 % input and no mismatch (`tools/duty_code_sweep.py` on the header and netlist of the duty bench's seed-1 runs at each corner, on commit 0639e3f, schematic).

| Corner | Code 0 | Code 64 | Code 127 | Mean step | Largest step | Largest step away from codes 31, 63 and 95, output between 35 and 65 % |
|---|---|---|---|---|---|---|
| tt | 35.21 % | 53.96 % | 69.52 % | 0.270 % | 2.05 % (63 to 64) | 0.59 % |
| ss | 32.64 % | 53.65 % | 73.81 % | 0.324 % | 0.98 % (31 to 32) | 0.49 % |
| ff | 37.05 % | 54.28 % | 67.45 % | 0.239 % | 2.51 % (63 to 64) | 0.64 % |

The range reaches 37.1 and 67.5 % at ff, so it spans ±12 % about 50 % there. The step at ss is 0.32 % on average, but single steps reach 0.98 %, and the carries into bits 5 and 6 step by up to 2.5 % at ff, so the 0.4 % step of R13 is not met (note on the duty code's large steps). Hand runs of the same buffer held at one code for 3 ns gave 51.5, 51.3 and 51.5 % at code 64 at ss, tt and ff, 2 to 3 % below the sweep's figures there, so part of the large steps may be the sweep's own history of the plates rather than the buffer.

## Results

Seed 1 was run at every corner and input duty, seeds 2 to 4 at ss_wire2x, the corner farthest from 50 % with seed 1, and at ff with duty_in 40, where the flipping codes of seed 1 lay lowest in the range. Each run is `signoff sim CONFIG duty --corner CORNER --at duty_in=D --at mc_seed=S -j 1`, where CONFIG includes `signoff/pll.toml` and adds the duty_det cell and the duty bench as `signoff/pll.toml` now holds them, on commit 0639e3f, schematic. The other twelve runs of the row follow the table. Every device carries its seed's threshold offset. The trials of each search are listed in order. The last code that read low in each is its flipping code, and the applied code is their mean plus one half, rounded up.

| Corner | duty_in | Seed | Trials, chop low | Trials, chop high | duty_pct | CPU-s |
|---|---|---|---|---|---|---|
| tt | 40 | 1 | 64 32 16 8 12 14 15 | 64 32 16 8 12 14 15 | 50.11 | 155 |
| tt | 60 | 1 | 64 96 80 88 92 94 93 | 64 96 80 88 92 94 93 | 50.17 | 164 |
| ss | 40 | 1 | 64 32 16 8 12 14 15 | 64 32 16 8 12 14 15 | 49.77 | 160 |
| ss | 60 | 1 | 64 96 80 88 92 90 89 | 64 96 80 88 92 94 93 | 50.44 | 150 |
| ss_wire2x | 40 | 1 | 64 32 16 8 12 14 15 | 64 32 16 8 12 14 15 | 49.67 | 128 |
| ss_wire2x | 60 | 1 | 64 96 80 88 92 94 93 | 64 96 80 88 92 94 93 | 50.70 | 133 |
| ss_wire2x | 40 | 2 | 64 32 16 24 20 18 19 | 64 32 16 8 12 14 15 | 50.26 | 134 |
| ss_wire2x | 60 | 2 | 64 96 112 104 100 98 97 | 64 96 80 88 92 94 93 | 50.73 | 129 |
| ss_wire2x | 40 | 3 | 64 32 16 24 28 26 25 | 64 32 16 24 28 26 25 | 51.07 | 133 |
| ss_wire2x | 60 | 3 | 64 96 112 104 100 98 99 | 64 96 112 104 100 102 101 | 50.35 | 144 |
| ss_wire2x | 40 | 4 | 64 32 16 24 28 26 25 | 64 32 16 24 28 26 25 | 50.64 | 132 |
| ss_wire2x | 60 | 4 | 64 96 112 104 100 98 99 | 64 96 112 104 100 102 101 | 50.40 | 137 |
| ff | 40 | 1 | 64 32 16 8 4 6 7 | 64 32 16 8 12 10 9 | 49.53 | 154 |
| ff | 60 | 1 | 64 96 80 88 92 94 93 | 64 96 80 88 92 94 95 | 49.81 | 160 |
| ff | 40 | 2 | 64 32 16 8 12 14 13 | 64 32 16 8 4 6 7 | 50.02 | 159 |
| ff | 40 | 3 | 64 32 16 8 12 14 13 | 64 32 16 8 12 14 13 | 50.03 | 157 |
| ff | 40 | 4 | 64 32 16 8 12 14 15 | 64 32 16 8 12 14 15 | 50.14 | 159 |

The detector offset case forces the plus input device of the comparator to three sigma of the input pair's offset (3 x 20 mV x sqrt(2)/sqrt(8) = 21.2 mV) either way, with no other mismatch, and prints duty_offset_pct (`signoff sim CONFIG duty_offset --corner tt --at duty_in=D --at offset_sigma=K -j 1`, commit 0639e3f, schematic).

| duty_in | offset_sigma | Trials, chop low | Trials, chop high | duty_offset_pct | CPU-s |
|---|---|---|---|---|---|
| 40 | -3 | 64 32 16 24 28 26 25 | 64 32 16 8 12 10 9 | 50.41 | 144 |
| 40 | 3 | 64 32 16 8 4 6 7 | 64 32 16 24 28 26 25 | 50.13 | 142 |
| 60 | -3 | 64 96 112 104 100 102 103 | 64 96 80 88 84 86 87 | 49.84 | 147 |
| 60 | 3 | 64 96 80 88 84 86 87 | 64 96 112 104 100 102 103 | 49.84 | 148 |

## Power

At tt and 5.0 GHz with a 50 % input and the 100 fF load the buffer draws 0.74, 0.80 and 0.84 mA at codes 0, 64 and 127, against 0.51 mA for the former five-stage buffer (hand runs of the buffer alone, 3 ns, schematic), so the edge loads and the longer chain cost 0.16 to 0.23 mW, within the corrector's 0.5 mW. The detector's power was not measured. Its resistors carry a few µA and its comparator switches at 250 MHz.

## CPU time

A run simulates 151 ns of the buffer (88 devices), the complement and the detector (35 devices) with the loop through d_cosim, and took 128 to 164 CPU-seconds in the runs above, within the 3 CPU-minutes of R7. The deck runs trap with a current tolerance of 0.1 nA, because the default tolerances stopped it on its time step (note on the duty deck's time step).

## Limits

- The detector reads areas, not crossings. The output's own edges make its time average 0.4 to 0.7 % lower than its duty at vdd/2 (the bench's waveforms at tt, ss and ss_wire2x on commit 74afd44), and in a hand run at ss_wire2x with the code held at 96 the time averages of the output and its complement added up to 99.3 % of vdd. These set most of the remaining error, which reached +1.07 % at ss_wire2x.
- Tracking holds the code while the two chop states disagree, so it follows only a drift larger than the comparator's offset.
- The loop bench now carries the buffer's 88 devices in place of 10 (about 8 % more devices in the whole deck).

## The remaining runs of the row

Seeds 2 to 4 at tt and ss, both input duties, and at ff with duty_in 60 ran with `signoff sim signoff/pll.toml duty --corner tt,ss --at mc_seed=2,3,4` and `signoff sim signoff/pll.toml duty --corner ff --at mc_seed=2,3,4 --at duty_in=60` on commit cebb578 (schematic), so every run of the duty row has been made by hand:

| Corner | duty_in | Seed 2 | Seed 3 | Seed 4 | CPU-s |
|---|---|---|---|---|---|
| tt | 40 | 50.11 % | 49.72 % | 50.13 % | 158 to 169 |
| tt | 60 | 50.01 % | 50.35 % | 50.34 % | 147 to 158 |
| ss | 40 | 50.31 % | 50.83 % | 50.77 % | 145 to 171 |
| ss | 60 | 50.59 % | 50.59 % | 50.59 % | 136 to 140 |
| ff | 60 | 49.71 % | 49.98 % | 50.07 % | 164 to 179 |
