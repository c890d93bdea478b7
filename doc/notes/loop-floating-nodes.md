# Stack nodes without a DC path in the loop's clocked cells

## What was seen

The whole loop at tt stopped with "Timestep too small" after singular-matrix warnings on inner nodes of devices. One named node was N_11_7 of the PFD's dn flip-flop, which was the kit's DFFASRHQNx1 in its RC-extracted view (resistors below 1 Ohm, coupling capacitors down to 1e-19 F). With the kit's flip-flops and code inverters swapped for their schematic views, the same deck still stopped about 0.6 ns after the first falling reference edge (3.03 ns), where the logic launches its first codes into the divider, the mux, the interpolator and the DTC.

## Cause

A stack node that connects only to off devices has no DC path. Coupling through the device capacitances then pushes it past a rail, the matrix becomes near-singular, and at -40 C the pMOS gate-current model returns NaN at such a node. Such nodes arise where an input is static (a tied flip-flop input, a ratio bit, an enable, a held reset) or where a gate is deselected. A node that is left alone for only part of every cycle is driven again within the cycle and is less exposed. The kit flip-flop's nodes behind its tied inputs are of that kind, but they sit in the extracted network that the warnings named, so the new cells hold every node.

## Fix

The PFD's flip-flops are now the project's own cell (`pfd_flop` in the PFD's file). It is a static flip-flop of five NAND gates with its d input left out, because it is always high: a master set while the clock is low and held while it is high, an edge gate, and a slave latch, all cleared by rstn. Every NAND carries a 1-fin pMOS from its stack node to vdd, driven by the lower input of the stack, so the node is at vdd whenever the lower device is off and never sits between two off devices. The same device holds the stack node of the reset gate, which saw both up and dn low for most of every cycle. The code drivers are 3-fin inverters, the drive of the kit's INVx1, with a wire load on every net.

A node that floats for as long as a static input holds is mended with a 1-fin device to a rail, driven by the gate's own input or enable, which is on exactly when the node would float. Where the stack is the gate's only pull-down (a NAND), a pMOS to vdd gated by the lower input holds the node. Where it is the only pull-up (a NOR), an nMOS to vss gated by the upper input does. Where the stack is one branch of a complex gate, the holding device goes to the rail that the other branch cannot fight (the swallow stack of the divider).

| Cell | Node | Floats while | Fix |
|---|---|---|---|
| pfd | inner nodes of the kit flip-flops (for example pu1, behind the off pMOS of the tied d input) | clock high, half of every cycle | own static flip-flop, every stack node held |
| pfd | n1, stack of the reset gate | up and dn both low, most of every cycle | 1-fin pMOS to vdd gated by dn |
| mmd (2/3 cell) | n3, swallow stack below the ratio bit | ratio bit low, between mod pulses | 1-fin nMOS to vss gated by the inverted ratio bit (three inverters added) |
| mmd (last stage) | n2 and n3, evaluation stack | ratio4 low with the clock stopped in reset | 1-fin pMOS to vdd gated by en and by the clock |
| mmd (ratio4 latch) | n3 or n4, feedback stacks | latch open, the whole reset | 1-fin nMOS on n3 and 1-fin pMOS on n4, both gated by r4b |
| fll_pump | s2, between the two up switches | switches off, always while the helper is disabled | 1-fin nMOS to the park diode gated by gupb, as s1 already had |
| fll_pump | s5, between the two en switches of the down sink | en low | 1-fin nMOS to vss gated by the inverted en |
| fll_pump | n2 and n3, stack of the up switch's NAND | en low, and d1 low between pulses | 1-fin pMOS to vdd gated by en on both, and by d1 on n2 |
| fll_pump | s4, between the d1 and en switches of the down sink | en low and d1 low | none, see below |
| vctrl_mon | n1 and n2, stacks of the output latch | half of every cycle on the deciding side | 1-fin pMOS to vdd gated by the latch's other output |
| sample_timing | m, stack of each NOR | both inputs high, about half of every cycle | none, see below |
| bias | p3 and p4, between the stacked core pMOS | en low | none yet, see below |

s4 of the helper pump is left floating while the helper is disabled. A device from s4 to either rail would pass current from vctrl through the dn and d1 switches whenever a pulse outlasts the dead zone, and with en low the sink must stay off. s3 above it is driven from vctrl by every dn pulse.

The bias is left as it is. A 1-fin pMOS to vdd gated by en on p3 and on p4 made the pump bench's operating point fail at tt (seed 1, no solution for vmid in copy a, and the same deck without the two devices converges), and no deck runs the bias with en low yet. The cold start must mend it before its first run.

The vctrl_mon and sample_timing nodes are driven again in every cycle. They are held as well, because a device that conducts only while the node would float cannot fight the gate.

The remaining dynamic nodes of the divider's TSPC stages (n4, n5, n8, n10 of each 2/3 cell and the stack node of the clock gate's pull-up) are left alone for at most one cycle of their own clock while it runs, and for the divider's reset of about 5 ns at the start of a loop run. They are kept as they are, because the divider's speed at ff sets its margin.

The sampler (sspd) and the gm pump have no node without a DC path apart from the sampling and hold capacitors, which hold by design, so they are unchanged. The reference buffer, the output buffer and the loop filter have no stacks or switches whose nodes can float.

Found but outside these cells:

| Cell | Node | Floats while |
|---|---|---|
| phase_mux | up and down of each deselected gate | phase high (up) or low (down), 14 of 16 gates |
| phase_mux | mid1 and mid2 of each decode NOR3 | the literal above is high, static while the octant code holds |
| pi | mid of each decode NOR2 | in1 high, static while the code holds |
| ring, pi | plates of the band banks | band bit high (switch open), static |
| dtc | bottom plates | code bit low (switch open), static |
| ring | pa and pb of each stage, between the stacked pMOS | input high, half of every cycle |
| pi | up of each tap, between Npgate and Nplag | both inputs high, part of every cycle |

## Result

PFD alone, with 2-fin inverter loads on up and dn, 250 MHz on both inputs with 15 ps edges, started from rest with a step of at most 0.5 ps. The pulse widths are from the fourth cycle.

| Corner | Delay, ref to up | rstn low | up and dn at zero error | up for ref leading by 20, 200, 1000 ps | dn for div leading by 20, 200, 1000 ps |
|---|---|---|---|---|---|
| tt (0.7 V, 25 C) | 23.1 ps | 73.5 ps | 160.7, 160.4 ps | 179.9, 359.8, 1159.7 ps | 175.8, 355.7, 1155.7 ps |
| ss (0.665 V, 125 C) | 30.0 ps | 100.9 ps | 234.7, 234.4 ps | 253.8, 433.6, 1233.4 ps | 248.2, 428.0, 1228.0 ps |
| ff (0.735 V, -40 C) | 18.2 ps | 52.7 ps | 108.0, 107.8 ps | 127.4, 307.3, 1107.3 ps | 124.3, 304.2, 1104.2 ps |

Each extra picosecond of phase error adds a picosecond to the leading pulse at every corner, so there is no dead zone, and both outputs pulse in every cycle.

A DC-path check was run on the transient node voltages. It joins every node to its neighbours through resistors and through each MOSFET whose gate is at least 0.2 V beyond its source side, and lists the nodes that reach no rail or driven net. On the PFD deck above at tt (ref leading by 200 ps, 17 ns) no node of the new cell floats at any time point.

The whole loop at tt was run by `signoff sim signoff/pll.toml loop --corner tt` on commit ce8ca0e, which brought in the new PFD and code drivers with every other cell as before. The model's fit completed, the first alignment run (align0, 16 ns) stopped on its time step at a largest step of 4 ps, and the bench's retry at 3 ps with the 1 TOhm shunt ran it through (divider edges 0.884 ns early, skew 4 VCO periods, held preset 1816 ppm slow). The run was stopped in align1. In that run three of the model's fitting decks (detector_coarse, detector_fine and fll_sweep) found no operating point and were run again from rest. With every cell of this note (commit 8815e74, whose cells are those of 1a40e0b) the same bench found all three operating points at once. Its align0 again stopped at 4 ps and ran through at 3 ps with the shunt, with the same divider offset, skew and preset error. Its align1, started from align0's carried plate levels, stopped at 4 ps, and its retry at 3 ps with the shunt stopped at 6.51 ns after singular-matrix warnings on the bank switch of bit 2 of ring stage a0. No stop in either run named a node of the cells of this note. The retry overwrites align0's log, so the deck was run again by hand, with its start levels, from a copy outside the repository. The table lists these runs, all at tt, schematic, trap, without the shunt. "As built" is the cells of ce8ca0e, "every cell of this note" those of 1a40e0b.

| Deck | Largest step | Result | CPU-seconds a simulated ns |
|---|---|---|---|
| as built (new PFD and code drivers only) | 4 ps | stops at 0.232 ns, singular matrix at the ring bank switch of bit 4, whose plate band 51 leaves open | |
| as built | 3 ps | stops at 3.18 ns, 0.15 ns after the first falling reference edge, no node named | |
| as built | 2 ps, 12 ns | runs through | 12.8 and 16.9 (two runs) |
| every cell of this note | 2 ps, 12 ns | runs through | 21.5 and 17.6 (two runs) |
| every cell of this note | 4 ps | stops at 0.232 ns, "trouble with node ref", no singular matrix | |
| every cell of this note | 3 ps, 16 ns | runs through, no singular-matrix warning | 15.7 |
| every cell of this note, mux gates, mux decode and bank plates held | 4 ps | stops at 0.234 ns, "trouble with node ref", no singular matrix | |
| every cell of this note, mux gates, mux decode and bank plates held | 3 ps, 16 ns | runs through, no singular-matrix warning | 16.1, and 11.6 in an earlier run whose helper pump also held s4 |

At 4 ps every variant stops at the same instant, 0.232 to 0.234 ns, long before any code moves, so that stop does not follow from a floating node of these cells. At 3 ps without the shunt the deck as built stops just after the first codes are launched, and with the cells of this note it runs through, with or without the holds on the mux and the plates. The mux and plate holds exist only in that trial copy: a 1-fin pMOS to vdd on each gate's up node driven by its select, a 1-fin nMOS to vss on its down node driven by the inverted select, an nMOS to vss on each decode stack node driven by the literal above it, and 100 MOhm (ring and interpolator plates) or 1 GOhm (DTC plates) to a rail. The CPU time of one deck moved by up to 40% from run to run with the machine's load, so the two 2 ps decks were also run back to back (the second figure of each row): 16.9 and 17.6 CPU-seconds a simulated nanosecond, and both took the same 6158 time points. With the kit's extracted flip-flops the same deck took 20.4 at 2 ps over 12 ns, and 13.4 with their schematic views. The project's cells cost about what the schematic views cost, within that spread, and the added holds about 4%.

The DC-path check on the 3 ps run with every cell of this note and the holds (16 ns, a gate at least 0.05 V beyond its source side counts as on) finds no node of the PFD, the code drivers, sample_timing or the helper pump's NAND that floats for 0.3 ns or more. What it still lists in these cells is the divider's TSPC nodes during its reset (up to 5.4 ns from the start) and for at most one phase of the slowest stage's clock (1.5 ns), the helper pump's s3 and s4 (between 0 and 0.42 V, never past a rail), the dynamic outputs y2 of the divider's second and third 2/3 cells, which undershoot to -0.13 V while they hold, and the losing input node of each vctrl_mon comparator, which its clock edge lifts 49 mV above vdd for the 2 ns of every decision. That last node floats only because the loop deck starts vlo and vhi at 0 V and their ladder (0.5 pF on each tap) takes tens of nanoseconds to reach 0.2 and 0.5 V, so the input device on vlo is still off. With vlo at its level that device conducts, and the node is driven. The loop bench should start vlo and vhi at their levels, as it does vmid. Outside these cells it lists the sampler's hold nodes, which hold by design, and the nodes noted above. At the 4 ps stop the ring stage nodes between the stacked pMOS (pa and pb, up to 0.84 V) and the interpolator taps' up nodes (0.77 V) sat above vdd, both of them pMOS stack nodes whose devices are both off for part of every cycle.


## Later change

The 1-fin hold on the stack node of each NOR in the sample timing was taken out again. In the `.ci/run` on commit 5cf4ced the pump bench, which holds the sample timing, found no operating point for three of its 32 runs (tt with seed 7, ss and ss_wire2x with seed 6), with every node of its first copy at NaN, while the same bench without the hold had met its rows at every seed. The node is driven again in every cycle, so it is left as it was, and it is listed in `signoff/pending` until a hold is found that keeps the operating point.

The holds in the divider were taken out again too. In the same `.ci/run` the divider bench counted one wrong cycle at ss (divider_counts, met before at every corner), and the divider's dynamic nodes are driven again within one cycle of its running clock. Its static stack nodes (the swallow stacks below a low ratio bit, the last stage and the ratio4 latch in reset) are listed in `signoff/pending` until a hold is found that keeps the count.
