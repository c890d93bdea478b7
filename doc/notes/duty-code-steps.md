# Large steps of the duty code at its carries

## What was seen

Stepping the buffer through every code with a 50 % input (`tools/duty_code_sweep.py` on the header and netlist of the duty bench's seed-1 runs, commit 0639e3f, schematic) gave a mean step of 0.32 % at ss, within the 0.4 % of R13, but single steps of 0.98 % at ss (code 31 to 32), 2.05 % at tt and 2.51 % at ff (code 63 to 64), and 0.7 to 0.9 % from code 95 to 96. Away from those carries the largest step with the output between 35 and 65 % was 0.49 % at ss, 0.59 % at tt and 0.64 % at ff.

## Cause

Not found. The upper bits move the duty by more than their binary share. Two causes are open. The plates of the low bits carry a fixed wire load and switch junction beside a plate of only 7 or 4 fins, which changes their share. The sweep holds each code for only 1.2 ns and measures after 0.4 ns, while a plate that has just opened keeps its charge and a plate that has just closed starts from vss, and hand runs of the buffer held at code 64 for 3 ns read 2 to 3 % lower than the sweep.

## Fix

None yet. The duty row is met with the present code (note on the duty corrector), because the mean of the two flipping codes lands within one step of the balance. The next step is to measure each bit's weight from runs held at one code, then scale the plates of bits 5 and 6 to their binary share.
