# A duty search kept a wrong upper bit at ss_wire2x

## What was seen

The duty bench at ss_wire2x with duty_in 60 and seed 1 gave 51.90 % (`signoff sim` of the duty bench with `--corner ss_wire2x --at duty_in=60 --at mc_seed=1` on commit 74afd44, schematic), outside 48.5 to 51.5 %. Both chop states tried 64, 96, 112, 104, 100, 98 and 97, kept 96 and applied 97. Over its trial, code 96 gave 51.48 % on the output (the bench's own waveform), yet it read low. With four reference cycles on the first two trials (commit 516be00) the same run gave 51.88 % with the same trials, and duty_in 40 gave 48.21 %.

## Cause

The detector's RC stages loaded each other. The first resistor charges the second capacitor as well, so the slow pole lies near R1·(C1 + C2) + R2·C2 rather than at R2·C2. At commit 74afd44 (10 kOhm with 50 fF, then 10 kOhm with 100 fF) that is 2.5 ns, 3.6 ns at ss with the passive spread, and at commit 516be00 (100 kOhm with 5 fF, then 20 kOhm with 50 fF) it is 8.6 ns there. Hand runs of the bench's deck at ss_wire2x with the code held at 96 (30 ns, schematic) showed the difference of the averages still moving by 10 mV in 4 ns after 16 ns. A trial that follows a step of 32 codes then still reads the previous code's side, so bit 5 was kept, and no later trial can undo an upper bit.

At commit 74afd44 the complement's inverter (5 and 4 fins) also drove the 10 kOhm input resistors. In a hand run with the code held at 97 (24 ns, schematic) it swung only from 0.04 to 0.61 V, and its time average was 47.1 % of vdd against the 48.8 % that the output's own 51.2 % leaves.

## Fix

The second stage has the higher impedance: 40 kOhm with 12.5 fF, then 100 kOhm with 10 fF (commit 0639e3f). In the same hand runs the difference of the averages came from 41 mV below its final value at 4.5 ns to within 0.3 mV at 16.5 ns, and at codes 96 and 97 it read 14.67 and 20.18 mV against 15.30 and 20.79 mV from the time averages of the output and its complement. The complement has 10 and 8 fins and swings from 0 to 0.666 V. The first two trials of each search keep their four cycles. The runs after the fix are in the note on the duty corrector.
