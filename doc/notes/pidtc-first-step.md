# Band search stopped at its first time step at ff

## What was seen

In the sign-off run of the pidtc bench at ff (-40 C), seeds 5, 6 and 7 stopped in the band search with a time step too small, and so gave no figure for any row. The ring-only search deck at ff with seed 5 (`benches/dev/pidtc_search.py ff 5` (removed, kept in commit e99817f), schematic) fails in every one of its transients with "Timestep too small; initial timepoint: trouble with node vctrl". The operating point converges after dynamic gmin stepping, so the failure is at the first step out of it. Neither a charge tolerance of 1e-16 C, nor gear in place of trap, nor vctrl held by `.ic` gets the run through.

## Cause

With the ring's stage nodes held by `.ic`, the operating point at -40 C and with these threshold draws lands where the kit's gate-current model cannot take the first step on the starved devices that vctrl drives. This is the same trap as the cold start of dynamic logic at -40 C. A run started from its initial conditions never visits that point.

## Fix

A run whose first time point fails is run again from rest (uic), with the ring's stage nodes, the band switch nodes, the starved rail and vctrl at their start levels. The search deck then runs one transient a deck, because vctrl must start at the level of each point and `.ic` holds one level a deck. The tap sweep gets the same fallback, with vctrl, vmid and clk_s in its `.ic`. A search that stops later with a time step too small still runs again with the tighter charge tolerance, which the sweeps now use from the start (CPU and accuracy note of the pidtc bench).

Note that vctrl must be in the `.ic` of a run from rest. Started at zero behind its 10 kOhm and 1 pF, it takes about 10 ns to settle, and the ring's frequency drifted by 6 % over the ten cycles of the first try.

## Result

At ff with seed 5 the search runs from rest in 47 CPU-seconds and finds the same bands as seeds 1 and 2 (band 32 at 4.388 GHz and band 63 at 10.02 GHz, band 39 for 5.0 GHz and band 0 for 2.5 GHz). The run at tt, ss and ss_wire2x never takes the fallback.
