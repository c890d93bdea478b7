# Pump null held by chopping the input pair

## What was seen

The sign-off run before this change (pump bench, schematic, mismatch seeds 1 to 8) put the null of seed 1 44 to 61 mV from vmid at tt, ss and ss_wire2x, and seed 6 at 30.9 mV at ss_wire2x, against the project's own limit of 30 mV. A DC split of seed 1 at tt, with the pulse held on and the mismatch applied to one group of devices at a time, gave +18 mV from the input pair, +19 mV from the mirrors and none from the bias. Four times the pair's area would have cut only the first part, and the hold cannot carry it (see the note on the pump null under threshold mismatch).

## Cause

Both parts are threshold offsets. The pair's offset reaches the null one to one. A mirror's ratio error reaches it times the standing current behind each volt of gm (I/gm, about 0.15 V), so a 4 x 4-fin mirror pair with about 5 % ratio sigma adds about 7 mV sigma. On top of that the mismatch-free null sat at +8.9 to +13.7 mV at ss_wire2x, because side a (2 x 16 fins) and side b (4 x 4 fins) put the pair's drains at 0.20 and 0.30 V at ss, and the pair's drain conductance turned that into a null offset.

## Fix

The pump chops its own input pair. A static master-slave toggle, clocked from the pump pulse through its own two inverters, changes state when each pulse ends. The state swaps the pair's gates between vhold and vmid and its drains between the two sides, so the device whose gate is on vhold always feeds side a. The pair's offset then changes sign every reference cycle, and the loop, whose bandwidth is far below half the reference, integrates the mean. The toggle needs no port, because its state only has to alternate. It is independent of the comparator's chop, which the logic drives.

The master samples chop, four inverters after the slave, rather than the slave's own node. With the slave's node, seed 2 at ss_wire2x raced round both latches while the clock and its complement overlapped, and the pump stayed in one state.

The mirrors are not chopped. Side a and its fold now use four stacked 4-fin devices over 270 kOhm, as side b, the sink and the source path already did, so the two pair drains sit at the same voltage. Larger stacks would match better, but eight stacked 4-fin devices left the source path no headroom at the top of the vctrl window at ss, and four stacked 8-fin devices settled too slowly (see the attempts).

The output nodes xn and xp are parked between pulses on vpark, the middle of the vctrl window from two 50 kOhm resistors with 20 fF, instead of on vmid. Each pulse moves them to vctrl and draws their charge from it, so the null follows vctrl - vpark (see the note on the pump null and vctrl). vmid lies 5 to 19 mV below the middle of the window (ss to ff), which the short pulse at ff turned into a null of -18 mV with vctrl at the middle.

| Run (DC, pulse held on, mismatch-free) | vctrl | Null, first cut | Null, now |
|---|---|---|---|
| ss, 125 C | 0.200 V | +10.9 mV | +5.1 mV |
| ss, 125 C | 0.333 V | not run | +1.7 mV |
| ss, 125 C | 0.439 V | +5.3 mV | -0.8 mV |
| tt, 25 C | 0.420 V | not run | -0.1 mV |
| ff, -40 C | 0.268 V | not run | +1.6 mV |
| ff, -40 C | 0.367 V | not run | +0.6 mV |

Both pair drains sit at 0.270 V at ss (0.282 V at tt, 0.291 V at ff). The DC runs are `benches/dev/pump_stacks.py` (removed, kept in commit e99817f).

## What the loop sees

The loop integrates the charge of both states, so the null that the loop holds is the one where the sum of the two states' charge is zero. The pump bench holds every hold level for three reference cycles and measures the last two, one in each state, fits a line to each state and reports the null of their sum (`null_offset_mv`). It also prints each state's null and the charge that alternates between the states at the loop's null, referred back to a hold voltage (`chop_ripple_mv`) and to a sampled error at the 5.0 GHz slope (`chop_ripple_ps`).

That alternating charge is the residue of chopping. It is a ripple at half the reference, outside the loop's bandwidth, so the loop does not correct it. The largest over the runs below is at ss_wire2x, seed 7 (pump bench, schematic): 12.7 mV referred to the hold, about 0.024 fC a cycle, which is the charge that 1.4 ps of sampled error at 5.0 GHz draws and about 14 % of the pump's largest charge in one cycle at ss_wire2x (0.17 fC, model fit). On C2 (1.2 pF at ss) it moves vctrl by about 20 uV and the ring by about 0.04 ps in one cycle, and the pulse current through R1 adds about 0.16 ps, so the phase ripple at half the reference is about 0.2 ps peak to peak.

Each toggle also shares the gate charge of the pair between vhold and vmid, which moves vhold about 17 % of the way towards vmid once a cycle (tt, from the null deck's waveforms). This is a leak on the hold, not an offset. The loop model does not carry it yet, so its settled detector gain is a few percent high.

## Attempts

| Attempt | Run (pump bench, schematic) | Null |
|---|---|---|
| 1. Pair and all three mirrors chopped, each mirror trading its diode and output stacks | tt, ss and ff, seed 1 | 19.2, 30.1 and 11.3 mV (mismatch-free -0.3, +15.9 and -20.0 mV): the mirror nodes moved by up to 60 mV at each toggle and had not settled 3 ns later |
| 2. Pair chopped, mirrors as before | ss_wire2x, seeds 1 to 3 | 27.1, 44.4 and 34.9 mV, mismatch-free +13.7 mV |
| 3. As 2, with the pulse's end sharpened and 8 x 4-fin sink and source paths | ss_wire2x, seeds 2 and 3 | 31.6 and 12.9 mV, mismatch-free +13.3 mV |
| 4. As 3, with side a matched to side b | ss_wire2x, seeds 2 and 3 | 26.7 mV (the toggle stuck, see above) and 3.9 mV, mismatch-free -3.4 mV |
| 5. As 4, with the master sampling chop | ff, seed 1 | 1.1 mV, mismatch-free -18.1 mV with the nodes parked on vmid |
| 6. As 5, model bench | ss (model, schematic block runs) | detector charge -0.204 to +0.025 fC and 2.1 MHz on N = 19.1875: the 8-stack source path left triode at vctrl = 0.438 V |
| 7. Four stacked 8-fin devices, nodes parked on vpark (200 kOhm divider, 0.5 pF) | tt and ff (model) | detector charge shifted by up to 0.25 fC, because the divider took 50 ns to charge in decks started from rest, and the 8-fin stacks slowed the source path (see the note on the loop bandwidth over corners) |
| 8. Four stacked 4-fin devices on both sides, park divider of 50 kOhm and 20 fF | every corner, seeds 1 to 8 | see the result |

## Result

The pump bench (`signoff sim signoff/pll.toml pump --corner CORNER --at mc_seed=1,...,8`, schematic) with the pump as it now stands. The null is the one that the loop sees, the mean of the two chop states.

| Corner | Mismatch-free null | Null, worst seed | gm ratio over seeds | Alternating charge, worst seed | Sign margin, least | CPU a run |
|---|---|---|---|---|---|---|
| tt, 25 C | -1.4 mV | 13.3 mV (seed 4) | 0.947 to 1.034 | 13.3 mV, 0.75 ps (seed 7) | 8.70 mV (seed 4) | 122 to 159 s |
| ss, 125 C | +0.4 mV | 14.5 mV (seed 4) | 0.943 to 1.039 | 12.6 mV, 1.42 ps (seed 7) | 4.55 mV (seed 1) | 121 to 160 s |
| ss_wire2x, 125 C | +1.9 mV | 16.7 mV (seed 4) | 0.946 to 1.036 | 12.7 mV, 1.42 ps (seed 7) | 4.53 mV (seed 2) | 94 to 157 s |
| ff, -40 C | -5.2 to -7.9 mV | 11.5 mV (seed 5) | 0.910 to 1.023 | 13.8 mV, 0.46 ps (seed 7) | 17.1 mV (seed 2) | 140 to 373 s |

The ff row covers seeds 1 to 3 and 5 to 8. ff seed 4 stops in its comparator search, also when the search repeats its last stage (see the note on the comparator's memory), so it gives no figure. Its null run had put the two states at +11.2 and +7.3 mV.

What is left of the null is the mirrors' mismatch, which chopping does not reach. Seeds 1 and 5 draw almost no pair offset (0.3 and 0.05 mV), so their two states agree, and seed 4's null of 13 to 17 mV is all mirror. The worst null over the runs is 16.7 mV, 13 mV inside the limit. The pump and its park divider draw about 9 uA at tt, of which 7 uA is the divider.
