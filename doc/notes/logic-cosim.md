# Co-simulated logic in ngspice

The closed-loop decks run `rtl/pll_logic_cosim.sv` inside ngspice through the XSPICE `d_cosim` model. The module wraps `frac_acc` and the divider reset, and it has exactly one input vector and one output vector, because Verilator reorders scalar ports.

## Building

Run from the repository root:

```
bash tools/build_cosim.sh
```

The script verilates the sources with `ngspice vlnggen`, compiles them without `-march=native`, and leaves `build/cosim/pll_logic_cosim.so` and `build/cosim/dcc_loop_cosim.so`, each built in a folder of its own. It also writes `build/cosim/asap7sc7p5t_28_L.sp`, the kit cell library converted for the OSDI devices. It clears `build/cosim` first and stops with an error if a tool, a source or the library is missing, or if Verilator reports a warning.

## Vectors

`d_cosim` maps the nodes of each list from the most significant bit. The first input node is `in[26]` and the last is `in[0]`, so list the inputs as `skew[3]` down to `skew[0]`, `fcw[20]` down to `fcw[0]`, then `rst_n`, then `ref`. The same holds for the outputs, which start with `chop` and end with `ratio[0]`.

Keep each vector at 32 bits or fewer. With a 33-bit input vector (a 4-bit skew beside the band code that the logic then took), the top bit was read wrong in ngspice: a skew of 4 and a skew of -4 both shortened the counts, while the same RTL in Icarus gave the right ratios.

| Bits | Input | Meaning |
|---|---|---|
| in[26:23] | skew[3:0] | VCO periods added to the divider's counts after its first, one a count |
| in[22:18] | n_int[4:0] | integer part of N, 10 to 20 |
| in[17:2] | frac[15:0] | fraction of N in units of 2^-16 |
| in[1] | rst_n | active-low reset |
| in[0] | ref | 250 MHz reference |

| Bits | Output | Launched on |
|---|---|---|
| out[17] | chop | falling edge of ref |
| out[16] | div_rst | rising edge of ref |
| out[15:10] | dtc_code[5:0] | falling edge of ref |
| out[9:7] | pi_code[2:0] | falling edge of ref |
| out[6:5] | quad[1:0] | falling edge of ref |
| out[4:0] | ratio[4:0] | falling edge of ref |

The DTC gain is fixed at its reset code of 14 inside the module.

## Bridging

Feed `ref` and `rst_n` through an `adc_bridge` with its thresholds at vdd/2 and delays of 1 ps. Tie the channel word to `d_pullup` and `d_pulldown` nodes. Set `delay=20p` on the `d_cosim` model, because its default of 1 ns would move every code and the divider release 1 ns late. Drive each output through a `dac_bridge` with `t_rise=10p` and `t_fall=10p` into a kit `INVx1_ASAP7_75t_L`. The inverter inverts, so invert the output node in the `d_cosim` port list (`~div_rst_d`) to get the true polarity at the analog net. `benches/dev/cosim_smoke.sp` (removed, kept in commit e99817f) shows the complete set-up.

## Reset and start-up

`div_rst` is high from the first time step. It is released at the first rising edge of `ref` that follows a falling edge after `rst_n` goes high, so the divider never starts on a ratio that no falling edge has loaded. While `rst_n` is low, the codes are those of a zero residue. The ratio has no reset and is zero before the first falling edge, which does no harm because the divider is held in reset until then.

The divider's first count after its release is short, by about 3.4 VCO periods at tt and by about 8 at ss on N = 19.1875, so its edges lead the reference by 0.7 to 1.7 ns (the loop bench's first alignment runs, schematic). The logic adds one VCO period to each of the `skew` counts that follow the first, up to 15. The ratio that the divider reads at the end of a count sets the next count, so the ratio launched on the falling edge after the release lengthens the second count. The loop bench measures the divider's offset in its first alignment run and sets `skew` for the later runs.

The smoke deck gives these figures on N = 19.1875 (schematic, `benches/dev/cosim_smoke.sp` (removed, kept in commit e99817f), tt, 25 C).

| Quantity | Value |
|---|---|
| div_rst high after time zero | 31 ps |
| div_rst release after the ref rising edge | 32 ps |
| code launch after the ref rising edge | 2032 to 2033 ps |
| tap sequence from reset | 0, 6, 12, 18, 24, 30, 4, ... |
| ratio | 20 in 3 of 16 cycles, 19 otherwise |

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
