# Pump null under threshold mismatch

## What was seen

The first pump had 2-fin tails and mirrors at a few hundred nA and an 860 kOhm degeneration. With threshold mismatch at the stated sigma its null moved by 112 mV rms over eight seeds at tt, and gm at the null ranged from 2.5 to 8.0 uS (the design review of the first transistor loop, finding R18). The bias fed the pump from a 2-fin weak-inversion copy of its core, so gm moved with the bias current as well.

## Cause

A current error in any mirror reaches the input as that error times the standing current behind each volt of gm, I/gm. With 860 kOhm of degeneration I/gm was near 0.28 V, and a pair of 2-fin devices in weak inversion carries a current sigma of about 55 %. In the bias, the same 2-fin devices set the core current to within 20 to 30 %.

## Fix

The pump keeps its topology (a PMOS pair folded into a source and a sink, parked on vmid between pulses) and changes as follows.

| Part | First cut | Now |
|---|---|---|
| input pair | 4 fins, split tails, 860 kOhm between the sources | 16 fins in weak inversion, one tail, 170 kOhm in each leg (Rlega, Rlegb) |
| tail | 2-fin copy of the bias current | 1:1 copy (0.75 uA), two stacked 8-fin devices over 300 kOhm |
| mirrors | 2 fins, stacked pairs | side a and its fold 2 x 16 fins, side b, sink, source and its diode 4 x 4 fins, each over 270 kOhm |
| I/gm | about 0.28 V | about 0.11 V |

Every mirror drops about 0.1 V on its source resistor, several times its own 1/gm, so the mirror ratios are set by ideal resistors and only part of the device mismatch reaches the null. The input pair runs in weak inversion, where gm per ampere is highest, which keeps I/gm low. Its gm is then I/(n·kT/q), and the bias core in weak inversion sets I to n·(kT/q)·ln 8 over its resistor, so gm times the filter resistor holds over corners. gm is set by Rleg, the one element to re-tune once the new ring is measured. With the pulse held on at tt (mismatch-free, `benches/dev/pump_dc.py` (removed, kept in commit e99817f) with Rleg changed), 1/gm is about 110 kOhm plus 1.13 Rleg.

| Rleg | 80 kOhm | 170 kOhm | 300 kOhm | 500 kOhm |
|---|---|---|---|---|
| gm, pulse held on | 5.04 uS | 3.37 uS | 2.26 uS | 1.49 uS |

The pulsed gm that the bench measures is about 6 % lower (3.18 uS at 170 kOhm).

The bias core now uses a 16-fin Nn1 and a 128-fin Nn2 with 130 kOhm under Nn1 and its copies, and a PMOS mirror of stacked 8-fin devices over 200 kOhm. The pump's current is a 16-fin copy of Nn1, and the FLL's a 112-fin copy over 12.8 kOhm (5.2 uA at tt, as in the first cut).

## Result

The pump bench (`benches/pump.py`, schematic) runs each seed with a mismatch-free copy beside it. The table gives the figures per corner over seeds 1 to 8.

| Corner | gm, mismatch-free | null, mismatch-free | null, worst seed | gm ratio over seeds | seeds over 30 mV |
|---|---|---|---|---|---|
| tt, 25 C | 3.18 uS | +0.5 mV | 39.9 mV (seed 1) | 0.88 to 1.05 | seed 1 |
| ss, 125 C | 2.55 uS | +7.7 mV | 47.9 mV (seed 1) | 0.92 to 1.03 | seed 1 |
| ss_wire2x, 125 C | 2.54 uS | +8.9 mV | 54.0 mV (seed 1) | 0.92 to 1.03 | seed 1 |
| ff, -40 C | 3.99 uS | -6.3 mV | 35.3 mV (seed 1) | 0.88 to 1.07 | seed 1 |

Seeds 2 to 8 hold the null within 30 mV at every corner (28.3 mV at worst, seed 6 at ss_wire2x), and every seed holds gm within +-12 %. gm times the filter's resistor stays within 4 % of tt (3.18, 3.06, 3.05 and 3.19 uS times 10 kOhm times rscale). Seed 1 misses. Its two input devices draw -19 and +7 mV at 8 fins, which is 2.6 sigma for the pair, and the null follows that difference one to one. At 16 fins the pair's sigma is 7 mV. Meeting 30 mV with seed 1 would take about four times the input area (about 16 fF on vhold), which the hold cannot carry (see the note on the sign comparator's reference).

| Attempt | Input pair | Mirrors | Null sigma, DC sweep at tt | Seed 1 at tt (bench) |
|---|---|---|---|---|
| 1 | 16 fins | 2 x 8 fins | 10.0 mV | not run |
| 2 | 24 fins | 2 x 16 fins | 9.4 mV | not run, 6 fF on vhold |
| 3 | 8 fins | 2 x 16 fins, outputs 4 x 4 fins | 9.2 mV | over 44 mV |
| 4 | 16 fins | as 3 | not run | 40 mV |

The DC sweep is `benches/dev/pump_dc.py` (removed, kept in commit e99817f) (nine copies with the pulse held on, its own seeds), the bench runs are `benches/pump.py`. The pump draws 1.7 uA at tt (1.8 uA at ss, 1.7 uA at ff), and the bias 7.9 uA (6.7 uA at ss, 10.5 uA at ff), most of it in the vmid inverter and the window ladder.

Note that the null is measured with vctrl at vdd/2. It moves with vctrl (see the note on the pump null and vctrl).

The pump has since been changed again: its input pair is chopped inside the pump, and side a, the sink and the source path use eight stacked 4-fin devices. See the note on the pump null held by chopping for the figures that replace the table above.
