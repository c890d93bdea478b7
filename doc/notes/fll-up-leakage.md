# Helper pump: leakage of the up switches

## What was seen

With the pump idle (up, dn low) the up source pushed current into vctrl through its two series switches. In benches/dev/fll_leak.sp (removed, kept in commit e99817f) at ss, 125 C (schematic, 5 uA bias), the first pump put 1.75 nA into vctrl at vctrl = 0.2 V and 1.52 nA at vdd - 0.2 V with en low, the state it stays in once the sampling loop runs. With en high the net figure was 1.37 to 1.10 nA, because the idle down path then pulls the other way.

## Cause

The switch gate (gupb) sits at vdd while the pump is off, and the up mirror, which carries no current then, lets its output node s1 float up to vdd. Both pMOS switches therefore sit at Vgs = 0 with the whole of vdd - vctrl across the pair, which is the case described for the sampler's pump in the note on pump and preset switch leakage at 125 C.

## Fix

While the up switch is off, the mirror current is steered through a 2-fin nMOS gated by gupb into a diode of two 2-fin nMOS in series. The diode sits at about 0.34 V and holds s1 near 0.41 V, inside the vctrl window, so the gates of both off switches sit 0.2 V or more above both of their terminals. The steering switch is off while the pump pulses, because its gate is then low and its source sits at the diode voltage. The port list is unchanged. The mirror now draws its 5 uA all the time, which costs 3.3 uW.

## Result

The same deck at ss, 125 C, leakage into vctrl (a negative figure flows out of vctrl):

| vctrl | en low, before | en low, after | en high, before | en high, after |
|---|---|---|---|---|
| 0.200 V | +1.75 nA | -0.36 nA | +1.37 nA | -0.74 nA |
| 0.333 V | +1.64 nA | -0.37 nA | +1.24 nA | -0.77 nA |
| 0.465 V | +1.52 nA | -0.38 nA | +1.10 nA | -0.81 nA |

What is left is the down path, which sinks about 0.37 nA with en low (four series nMOS, three of them off at Vgs = 0 or below) and 0.74 to 0.81 nA with en high (two off). Steering the sink current onto a pMOS diode in the same way would remove it, at the cost of a NAND of dn, d1 and en.

## Run

Run `ngspice -b benches/dev/fll_leak.sp` (removed, kept in commit e99817f) from the repository root with the kit's model file loaded. It prints the current into vctrl over the window with en low, then with en high.
