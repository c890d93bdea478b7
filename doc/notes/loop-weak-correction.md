# Loop correcting its phase step more slowly than the model

## What was seen

With the band plates started where their holds settle them, the loop bench ran through its two alignment runs and its lock run of 32 cycles at tt, ss and ss_wire2x (`signoff sim signoff/pll.toml loop --corner X` on commit a1f19b0, schematic, with two alignment runs at tt and three at ss and ss_wire2x). At ff the second alignment run stopped on its time step at 7.59 ns, after singular-matrix warnings on the inner drain node of the mux's odd-phase dummy `npodd7`.

| Figure | tt | ss | ss_wire2x |
|---|---|---|---|
| phase_error_ps (lock window) | 4.70 | 9.65 | 10.07 |
| drift_ps_per_cycle | 0.256 | 0.844 | 0.964 |
| agree_pct | 77.1 | 52.2 | 40.3 |
| Step at the first sample (ps) | +4.40 | -14.17 | -18.29 |
| Held frequency against the channel | -12 ppm | -1 ppm | +5 ppm |
| power_mw | 4.20 | 3.05 | 3.10 |
| ref_spur_dbc | -68.0 | -44.4 | -44.1 |
| CPU of the lock run (s) | 2605 | 2384 | 2363 |

The transistor response and the model's on the same step, every fourth cycle (ps from the settled error):

| Cycle | 0 | 4 | 8 | 12 | 16 | 20 | 24 | 28 |
|---|---|---|---|---|---|---|---|---|
| tt, transistors | 4.40 | 4.23 | 3.46 | 2.64 | 1.84 | 1.08 | -0.45 | -1.65 |
| tt, model | 4.61 | 2.40 | 0.75 | 0.67 | 0.55 | -0.28 | -0.24 | 0.59 |
| ss, transistors | -14.17 | -12.07 | -11.11 | -9.52 | -7.34 | -4.06 | -0.40 | 3.24 |
| ss, model | -15.00 | -14.37 | -10.80 | -2.72 | -2.63 | -2.20 | -1.48 | 3.17 |

At tt the sampled error fell from -0.27 ps at the first sample to -6.33 ps after 28 cycles while vctrl rose by only 0.26 mV and fell back. At ss it rose from -4.78 to +12.63 ps, faster towards the end, with vctrl moving by about 0.2 mV. The model's null lies at -8.46 ps at tt and -15.90 ps at ss, so at tt the transistor loop creeps towards a null near the model's, and at ss it passes the first sample's error and keeps going.

## Cause

Not found yet. The first cycles show that the loop's proportional correction is several times weaker than the model's, which would also let the slow frequency drift that remains after the hold (note on the hold measuring the frequency too early) walk the phase. The candidates to check next are the sampled slope of the interpolator's output in the whole deck against the detector fit's deck, the pump's charge per pulse in the whole deck against the pump bench, and the ring's frequency over windows after the release, as in the note on the hold.

## Fix

None yet. lock_typical and power are met at tt, and the rows that need a settled lock at every corner stay open in `signoff/pending`.
