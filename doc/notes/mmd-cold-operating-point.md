# MMD and PFD: operating point and time step at -40 C

## What was seen

At ff and -40 C, benches/dev/mmd_ratio.sp (removed, kept in commit e99817f) and benches/dev/fll_pfd.sp (removed, kept in commit e99817f) both stopped before the first time point. ngspice tried gmin stepping, source stepping and the transient operating point, and gave up with "Timestep too small; initial timepoint" on the first internal node (clkb of the divider's clock driver, ref of the PFD). Every node voltage of the failed solution was NaN. The divider alone fails in the same way with the TT cards at -40 C, and converges at -30 C and above.

Started past the operating point, a deck of four dividers on a 10 GHz clock then stopped part way with "Timestep too small" at a time step of 2.5e-24 s, when the largest step was 2 ps. The time of the stop moved with the integration method and the solver, and each of the four dividers ran alone.

## Cause

The failures come from the solver, not from the circuits. Two checks show it:

- With a shunt of 1 nS from every node to ground (`.options rshunt=1e9`, for diagnosis only), both decks pass their operating point at ff and -40 C, the dividers give exactly 10, 16, 19 and 20 clock cycles from 4.8 to 14.3 GHz, and the PFD gives its 0.2 and 1.5 ns pulses in both directions with a reset overlap of 135 ps.
- With `igcmod = 0` in a copy of the pmos_lvt card, the same failing runs pass. The gate-current branch of the pMOS card at -40 C is what returns the NaN.

At -40 C an off fin leaks only 15 pA (nMOS) and 4 pA (pMOS) at ff. The dynamic nodes of the TSPC stages and the internal nodes of the kit flip-flops are then held by almost nothing at DC, and the Newton steps from the initial guess run far enough to reach the bias that the card cannot evaluate. In the transient, nodes that the clock couples a little beyond the rails (down to -0.13 V and up to 0.80 V in the failing run) do the same once the step is long.

## Fix

No block is changed for this. The decks start from a state that needs no search:

- benches/dev/mmd_ratio.sp (removed, kept in commit e99817f) and benches/dev/fll_pfd.sp (removed, kept in commit e99817f) ramp the supply and every source tied to it from 0 V in 100 ps, so the operating point at time zero is all nodes at 0 V, which ngspice finds at once.
- The divider bench starts the ring from its own initial state with `uic` and holds the divider in reset.
- Every run at -40 C takes a time step of at most 1 ps, as the kit notes advise for ASAP7.

You must do the same in any deck that holds the divider, the PFD or other dynamic logic at -40 C, including the whole loop at ff.

## Result

Schematic, ff, -40 C: benches/dev/mmd_ratio.sp (removed, kept in commit e99817f) now runs to its stop time and gives 10, 16, 19 and 20 cycles, and benches/dev/fll_pfd.sp (removed, kept in commit e99817f) gives up and dn pulses for both signs of both phase errors. The divider bench at ff runs every case with a 1 ps step.
