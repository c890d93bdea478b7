# Ring frequency drifting after the start

## What was seen

The ring bench starts every band from an initial condition and measures it over three periods. At ss and 125 °C, band 63 at vctrl = 0.2 V, the periods after the start shrank slowly (0.981, 0.987, 0.992, 0.995 and 0.997 of the final period) and settled only after about 1.5 ns. A measurement over the first periods read the band up to 2 % slow.

## Cause

The open band switches leave their capacitor plates floating. Those nodes were started at vdd, so the coupled swing lifted them above vdd at every peak, where the pMOS switch conducts in reverse. The plates were pumped down over several cycles, and the load they present changed with them.

## Fix

The bench starts each plate at vdd − 0.05 V plus 0.85 of its stage node's swing below vdd, which is where the ring's own swing leaves it. The switch then never conducts, a closed switch charges its plate to vdd within a few picoseconds, and the first period after the skipped edge is within 0.1 % of the settled one (ss, 125 °C, band 63, `benches/ring.py` deck `ring_low_probe63.sp`).

In a closed-loop run the plates settle by themselves. Start them the same way there if the loop run has to begin at a steady frequency.
