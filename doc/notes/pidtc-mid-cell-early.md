# Mid cell crossed before the lagging input arrived

## What was seen

With the load fixed, the tap sweep at tt and 4.797 GHz (`benches/dev/pidtc_taps.py` (removed, kept in commit e99817f), schematic) still put the first stage's mid output at 0.28 of the spacing from a to b instead of 0.5. The steps of one quadrant ran from 4.8 to 10.7 ps, and the INL was 5 ps.

## Cause

The cell interpolates by charge. The mid cell starts with the drive of the leading input alone, and the lagging input adds its share only once it switches. If the output crosses mid-supply before the lagging input arrives, the mid cell is just a weaker end cell. The unloaded cells crossed about 20 ps after their input, less than half of the 52 ps spacing of the first stage. A large load helps only until the cells stop reaching the rails within half a period. At 8 fF the mid cell swung only from 0.07 to 0.49 V and crossed even earlier.

## Fix

Each stage now has an integrating capacitor on every cell output, sized for half of that stage's input spacing (3.5 fF, 1.2 fF and 0.5 fF from the first stage to the last, scaled by cscale). The branch devices are sized per stage (leading series device 4, 2 and 2 fins, lagging device one fin more), which sets the share of the lagging input. The sizes and loads were tuned on the tap sweep at 4.797 GHz for the rising output edge.

After the fix the same run gives an INL of 1.4 ps on the rising output edge and 2.1 ps on the falling one, monotonic over all 32 taps.

## Bench note

The delay is measured from the source of p0, ahead of its buffer. Measured at p0 itself, the reference moved by 2 ps whenever p0 was selected, because its buffer then carried the interpolator load through the mux. That showed up as a quadrant error that the circuit does not have.
