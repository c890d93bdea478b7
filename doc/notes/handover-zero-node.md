# Vctrl stepping to the zero node at the hand-over

## What was seen

`signoff sim signoff/pll.toml model --corner ss -j 1` on commit 197fc0c (model with the RTL in Icarus) gave a cold start of 3.316 µs on N = 10.0625 and 3.296 µs on N = 19.1875 + 2^-12, against 3 µs. The cold start was run again on the parameters that this run wrote, with `LOGIC_TRACE` set and the filter's zero node added to the trace, and the record of N = 10.0625 shows these events, counted in reference cycles after enable.

| Cycles | Event |
|---|---|
| 262 | FLL starts in band 47 with the ring about 1.8 % fast |
| 292 to 340 | the ring undershoots to 0.45 % slow, with every divider edge about 1.1 ns early and the zero node 24 mV above Vctrl |
| 340 to 550 | the edge creeps back towards the reference edge with a time constant of about 90 cycles, and the ring's frequency error follows it |
| 550 | hand-over with a drift of -0.037 %, the late count at 11 of 32 and the zero node about 1.7 mV above Vctrl |
| 565 | Vctrl has risen to 0.45 mV below the zero node, and the ring runs 0.037 % fast |
| 565 to 815 | the sampler sits 60 to 140 ps from its null, where its pump gives its largest charge, and Vctrl stays 0.43 mV below the zero node |
| 829 | the output is within 5 ps for good |

On N = 19.1875 + 2^-12 the hand-over at cycle 446 left the zero node 1.3 mV below Vctrl. Vctrl fell to the zero node, the ring ran 0.08 % slow, and the sampler slipped one VCO period near cycle 605 before it pulled in at cycle 824.

## Cause

After its first swing the helper loop at ss is overdamped, and its slow mode decays with about R1·C1 (0.42 µs at ss). While it decays, the ring's frequency is held close to the channel by the pump's mean current through R1, and the charge on C1 still lags. The drift test reads only the frequency, so it passed while the divider edge still sat on average 60 to 85 ps off the reference edge. With the pump off, Vctrl falls to the zero node within a few R1·C2 (10 ns), and the ring's frequency moves by K'·R1 times the pump's mean current. The saturated sampler gives at most about 43 nA, which moves the zero node by about 6 µV a cycle, so a step of 0.03 % or more takes it 250 cycles or longer to pull in.

## Fix

The sequencer now also asks that the late count of the last 32 cycles lie within 2 of 16 before it hands over on the drift test, or within 4 of 16 from N = 19. The fractional wander spreads the edges over one VCO period of T_ref/N, so the late fraction is one half plus the mean edge offset over that period, and the mean pump current is the pump current times the offset over T_ref. The step at the hand-over is then K'·R1·I·(count − 16)/(32·N), about 0.03 % at N = 10 with 2 counts and at N = 19 with 4, for K' = 0.6 /V and 8 µA. The still-edge test of the channels near an integer is unchanged. `sequencer_tb` refuses a still edge 0.3 of a period early and takes it once it is centred, and takes a still edge 0.15 of a period early (12 late edges in 32) from N = 19 only.

## Result

The cold start was run with `benches/logic_bench.py --module cold_start` and `LOGIC_PARAMETERS` set to the parameters that `signoff sim signoff/pll.toml model --corner C -j 1` wrote (model with the RTL in Icarus). The fits do not depend on the RTL, and the model bench runs the same cases on the same parameters. The ss parameters come from the run on commit 197fc0c, and those of ss_wire2x from the run on commit c6a0928.

| Channel | ss, commit 197fc0c | ss, count within 2 | ss, within 2 or 4 | ss_wire2x, commit 197fc0c | ss_wire2x, within 2 | ss_wire2x, within 2 or 4 |
|---|---|---|---|---|---|---|
| N = 10.0625 | 3.316 µs | 2.848 µs | 2.848 µs | 2.336 µs | 2.720 µs | 2.720 µs |
| N = 19.1875 | 2.700 µs | 2.624 µs | 2.492 µs | never within 5 ps in 4 µs | 3.160 µs | 3.200 µs |
| N = 19.9375 | 2.692 µs | 2.700 µs | 2.508 µs | 3.456 µs | 3.152 µs | 2.960 µs |
| N = 19.1875 + 2^-12 | 3.296 µs | 2.624 µs | 2.560 µs | 3.496 µs | 3.200 µs | 3.212 µs |

The count within 2 is commit c6a0928 and the count within 2 or 4 commit 1dd8ee9. At ss a count within 1 of 16 gave 2.880 to 3.168 µs and within 3 of 16 gave 2.560 to 2.784 µs, with the same parameters. With the count within 2 the output came within 5 ps exactly 82 cycles after the hand-over at ss and tt on every channel, the 18 cycles of centring and the lock detector's 64.

## What is left

At ss_wire2x on N = 19.1875 and 19.1875 + 2^-12 the hand-over comes at cycle 658, with Vctrl 0.6 mV above the zero node and the sampler 58.6 ps from its null. The sampler's pump is saturated there, and the output takes 142 cycles to come within 5 ps. The balance centres the mean divider edge on the reference edge, and the tap offset then starts the sampler about (F − 1/32) of a VCO period from its null (note on the sampler's phase at the hand-over), 0.16 of a period on these channels. Three attempts are recorded:

| Attempt | N = 19.1875 at ss_wire2x | N = 19.1875 + 2^-12 |
|---|---|---|
| count within 2 of 16 | 3.160 µs | 3.200 µs |
| within 4 of 16 from N = 19 | 3.200 µs | 3.212 µs |
| within 2 of 16, and RUN straight after a balanced hand-over without CENTRE | 3.160 µs | 3.200 µs |

The third saved the 18 cycles of centring at ss (2.776 µs on N = 10.0625) but nothing on these channels, where the sampler's pull-in and not the lock detector sets the time, and it was not kept because the centring cases of `sequencer_tb` reach CENTRE through that hand-over. Codes taken from the accumulator before its addition, with 17 taps of offset, were proposed to start the sampler near its null on every fraction (note on the sampler's phase at the hand-over). A copy of frac_acc patched that way, with the count within 2 or 4 and run on the same ss_wire2x parameters, gave 3.020 µs on N = 19.1875, 3.112 µs on N = 19.9375 and 3.040 µs on N = 19.1875 + 2^-12, so it gains 172 to 180 ns on two channels, loses 152 ns on the third and meets the row on none of them. It was not kept. It would also change frac_acc, which the transistor loop deck co-simulates, the model's phase codes and dtc_lms's pairing together. What is left at ss_wire2x is the helper loop's slow mode, which puts the balanced hand-over 400 cycles after the FLL's start, and the saturated sampler's pull-in from 40 to 60 ps.
