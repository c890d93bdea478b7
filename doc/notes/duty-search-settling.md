# A duty search kept a wrong upper bit at ss_wire2x

## What was seen

The duty bench at ss_wire2x with duty_in 60 and seed 1 gave 51.90 % (`signoff sim` of the duty bench with `--corner ss_wire2x --at duty_in=60 --at mc_seed=1` on commit 74afd44, schematic), outside 48.5 to 51.5 %. Both chop states tried 64, 96, 112, 104, 100, 98 and 97, kept 96 and applied 97. Over its trial, code 96 gave 51.48 % on the output (the bench's own waveform), yet it read low.

## Cause

Two causes added up. The loop decided every two reference cycles, 6 ns after each code change, and at ss the averages' two poles (0.5 and 1 ns, times 1.44) still lagged by about a fifth of a step. After the step from 64 (43.2 %) to 96 (51.5 %) the averages still read below the balance, so bit 5 was kept, and no later trial can undo an upper bit. The complement's inverter (5 and 4 fins) also drove the detector's 10 kOhm input resistors. In a hand run of the same deck with the code held at 97 (24 ns, schematic) it swung only from 0.04 to 0.61 V, and its time average was 47.1 % of vdd against the 48.8 % that the output's own 51.2 % leaves.

## Fix

The first two trials of each search, which follow steps of up to 64 and 32 codes, wait four reference cycles and the other five wait two. The two searches take 144 ns instead of 112. The detector's first resistors are 100 kOhm with 5 fF, its second 20 kOhm with 50 fF, and the complement has 10 and 8 fins. The runs after the fix are in the note on the duty corrector.
