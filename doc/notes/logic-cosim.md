# Co-simulated logic in ngspice

The closed-loop decks run `rtl/pll_logic_cosim.sv` inside ngspice through the XSPICE `d_cosim` model. The module holds the whole `pll_logic`, with its registers, sequencer, band search, lock detector, DTC gain calibration, spread and duty loop, and adds nothing but wiring. Its inputs form one 30-bit vector and its outputs one 43-bit vector, because Verilator reorders scalar ports. The bit assignment is given under Co-simulation top in the logic guide.

A lock run on transistors cannot afford the normal start-up, so the deck uses the manual start (logic guide, Manual start). It writes BAND and then CTRL = 0x15 through the bus bits of the input vector, starts Vctrl from an initial condition, and clears CTRL.manual to hand the loop to the sampler with G, the LMS and the lock detector running. The divider's first count after its release is short, by about 3.4 VCO periods at tt and by about 8 at ss on N = 19.1875 (the loop bench's first alignment runs, schematic). The deck measures that skew in its first alignment run and writes it to DIV_SHIFT after the divider's first count, and the logic then lengthens that many counts by one VCO period, one a cycle.

## Building

Run from the repository root:

```
make cosim
```

`tools/build_cosim.sh` verilates the sources with `ngspice vlnggen`, compiles them without `-march=native`, and leaves `build/cosim/pll_logic_cosim.so` and `build/cosim/dcc_loop_cosim.so`, each built in a folder of its own. It also writes `build/cosim/asap7sc7p5t_28_L.sp`, the kit cell library converted for the OSDI devices. It clears `build/cosim` first and stops with an error if a tool, a source or the library is missing, if Verilator reports a warning, or if the library has no `Cosim_setup`.

The installed d_cosim shim reads a port wider than 32 bits wrong, so the script builds with a copy of it whose bit masks are 64 bits wide (note on the co-simulated output above bit 31). After the build it loads `pll_logic_cosim.so` in `tools/cosim_check.c`, which drives the library through the shim's own entry points as ngspice does. It checks the port counts, div_rst after the first rising edge in reset, and a manual start on band 42, whose outputs set bits on both sides of bit 31 (HOLD, band 42, dcc_code 64, then RUN with loop_en). `make cosim` prints `0 failed` for its 12 checks.

## Vectors

`d_cosim` maps the nodes of each list from the most significant bit. The first input node is `in[29]` (bus_wdata[15]) and the last is `in[0]` (ref_clk). The first output node is `out[42]` (state[3]) and the last is `out[0]` (ratio[0]).

The host bus is taken on the rising edge of ref_clk, so the deck must hold bus_we, bus_addr and bus_wdata steady across that edge, and release bus_we before the next one. bus_rdata is not brought out.

## Bridging

Feed every input through an `adc_bridge` with its thresholds at vdd/2 and delays of 1 ps, and tie unused inputs and the bus to `d_pullup` and `d_pulldown` nodes or to a `d_source`. Set `delay=20p` on the `d_cosim` model, because its default of 1 ns would move every code and the divider release 1 ns late. Drive each output through a `dac_bridge` with `t_rise=10p` and `t_fall=10p` into a kit `INVx1_ASAP7_75t_L`. The inverter inverts, so invert the output node in the `d_cosim` port list (`~div_rst_d`) to get the true polarity at the analog net.

The smoke deck of the earlier accumulator top (`benches/dev/cosim_smoke.sp`, removed, kept in commit e99817f, schematic, tt, 25 C) measured the bridged delays: div_rst released 32 ps after the ref rising edge, and codes launched 2032 to 2033 ps after it, on the falling edge. The bridges and the model delay are the same for this top.

## Reset and start-up

Hold rst_n low from time zero over at least two rising edges of ref_clk. The first of them sets div_rst, and div_rst then stays high until the sequencer runs the divider. Before that edge div_rst reads 0 and ratio reads 0, because Verilator starts every flop at 0 and the internal reset, which also starts at 0, shows no edge. Start the reference with a rising edge within the first few ps, or hold the divider's own state at reset by an initial condition until then.

In a manual start the divider is released on the rising edge after HOLD is entered, so a falling edge has launched the ratio of the first count. While rst_n is low the codes are those of a zero residue.

## The duty loop

`rtl/dcc_loop_cosim.sv` wraps `dcc_loop` for the duty bench, with the same one-vector rule.

| Bits | Input | Meaning |
|---|---|---|
| in[3] | sign | duty detector decision |
| in[2] | enable | runs the loop while high |
| in[1] | rst_n | active-low reset |
| in[0] | ref | 250 MHz reference |

| Bits | Output | Launched on |
|---|---|---|
| out[8] | done | falling edge |
| out[7] | chop | falling edge |
| out[6:0] | code[6:0] | falling edge |
