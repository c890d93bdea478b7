# MMD: false toggles from the first stage of the swallow flip-flop

## What was seen

In the first transient of the divider at ratio 20 (tt, 4.8 GHz clock, `benches/dev/mmd_ratio.sp` (removed, kept in commit e99817f)), the first 2/3 cell produced extra pulses on its output `y1` about 70 ps after a clock rising edge, and the divider never produced an output edge. The last stage showed the same fault, with `y3` falling and rising again within one clock-high phase.

## Cause

The first stage of each TSPC flip-flop holds its node (`a1`) dynamically while the clock is high. Two couplings lifted a held-low `a1` to about 0.3 V, above the threshold of the second stage's input device, which then discharged the precharged node:

- The clocked PMOS sat at the top of the pull-up stack. When `y1` fell after the edge, the charged stack nodes above `a1` shared charge with it.
- `y2` rises right after the same edge, and its NMOS sat next to `a1`, so its gate-drain capacitance kicked `a1` upwards.

## Fix

The clocked PMOS is placed next to the output node of every first stage, and the swallow stack is ordered `a1`, `p`, `mi`, `y2` from the output down, so the device whose gate moves during the clock-high phase is isolated from `a1` by devices whose gates are static there. After the change `a1` stays below 30 mV, and the same deck gives periods of exactly 10, 16, 19 and 20 clock cycles at tt (4.8 GHz) and at ss, 125 C (6 GHz).
