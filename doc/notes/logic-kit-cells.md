# Kit inverters behind the co-simulation bridges

## What was seen

The first run of `benches/dev/cosim_smoke.sp` (removed, kept in commit e99817f) stopped before the transient. ngspice reported "incorrect model type" on the first transistor of `INVx1_ASAP7_75t_L` when the deck included the kit netlist `/opt/pdk/asap7/netlist/asap7sc7p5t_28_L.sp` directly.

## Cause

The kit netlist names its transistors `M0`, `M1` and gives each a width (`W=8.1e-08`). The ASAP7 models on this machine are OSDI BSIM-CMG cards (`bsimcmg_va`), which ngspice only binds to instances named `N`. BSIM-CMG also has no `W` instance parameter, so a renamed line still fails with "unknown parameter (w)". The number of fins sets the width.

## Fix

`tools/build_cosim.sh` writes a converted copy of the whole LVT cell library to `build/cosim/asap7sc7p5t_28_L.sp`. Every line that starts with `M` is renamed to start with `N` and loses its `W=` field. Nothing else changes, so the parasitic networks of the cells stay as extracted. The script fails if an `M` line is left.

The extracted networks (resistors below 1 Ohm, coupling capacitors down to 1e-19 F) stop the whole loop on its time step (see the note on stack nodes without a DC path in the loop's clocked cells), so the loop deck holds no kit cell. The code drivers behind the bridges and the PFD's flip-flops are the project's own cells, and the converted copy serves only the development decks that still use kit cells (`benches/dev/cosim_smoke.sp`).

Include the converted copy, not the kit file, in every deck that uses kit cells:

```
.include build/cosim/asap7sc7p5t_28_L.sp
```

## Run that showed it

`SPICE_USERINIT_DIR=/tmp/logic/spinit ngspice -b benches/dev/cosim_smoke.sp` (removed, kept in commit e99817f) at tt, 25 C. With the converted copy the deck completes 80 ns, and a bare `INVx1_ASAP7_75t_L` with 0.5 fF load switches in about 5 ps (schematic).
