# Crossing corners

The locked corners pair slow devices with high temperature and fast devices with low temperature, and they scale the passives with the devices. The crossings that the ranges also allow are run once outside CI with `make crossings`, which runs the shortest bench of each block (ring, pump, pidtc and divider, one mismatch seed) at four more corners defined in `signoff/crossings.toml`:

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 C | x1.2 |
| ff_hot_low | ff | 0.665 V | 125 C | x0.8 |
| ss_passive_low | ss | 0.665 V | 125 C | x0.8 |
| ff_passive_high | ff | 0.735 V | -40 C | x1.2 |

The ring bench keeps its own conditions of -40 and 125 C at every corner, so its figures at ss_cold are those of ss with its cold run, and at ff_hot_low those of ff at the low supply at both temperatures. The other benches run at the corner's temperature. The loop and model benches are not run at the crossings, because the blocks that they add (sampler, pump, filter, divider, PFD, helper pump and bias) are held by the pump and divider benches there.

## Results

The table gives each row's worst value at each crossing corner from `make crossings` on commit da79a2b (schematic, mismatch seed 1). It is written by `tools/crossings_table.py` from the values that `signoff sim` left in `build/signoff/crossings/spec/values.csv`.

| Row | Limit | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| range_low | at most 2.5 GHz | 1.019 | 2.099 | 1.423 | 1.739 |
| range_high | at least 5 GHz | 5.91 | 7.498 | 5.886 | 8.394 |
| band_overlap | at least 20 % | 38.69 | 60.89 | 54.09 | 58.38 |
| inl | at most 3 ps | 2.204 | 2.48 | 1.943 | 1.795 |
| dtc_range | at least 12.5 ps | 42.59 | 18.95 | 30.16 | 23.93 |
| kprime_ratio | at most 2 | 1.455 | 1.416 | 1.431 | 1.699 |
| pump_null | at most 30 mV | 9.219 | 8.758 | 11.51 | 5.495 |
| pump_gm | at least 0.7 and at most 1.3 | 0.9736 | 1.05 | 1.034 | 0.993 |
| sign_offset | at least 0 mV | 6.064 | 12.39 | 7.714 | 12.94 |
| inl_2g5 | at most 6 ps | 3.375 | 3.318 | 3.58 | 3.252 |
| pi_step | at most 15 % | 27.31 (missed) | 41.52 (missed) | 37.2 (missed) | 26.25 (missed) |
| divider_counts | at most 0 | 0 | 0 | 0 | 0 |

Missed: pi_step at ss_cold, pi_step at ff_hot_low, pi_step at ss_passive_low, pi_step at ff_passive_high.

Every block keeps working at the crossings. Every row that is met at the locked corners is met there too, with the least margin in inl at ff_hot_low (2.48 ps against 3 ps) and range_low at ff_hot_low (2.099 GHz against 2.5 GHz). pi_step misses at the crossings as it does at the locked corners (`pll:spec:pi_step` in `signoff/pending`). The run took 38 minutes of wall time on two cores.
