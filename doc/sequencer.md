# Sequencer

The sequencer is synthesisable SystemVerilog (rtl/sequencer.sv) clocked by the 50 MHz `clk`. It powers the analog blocks up while `duty` is high, holds `settle` for the settling count, blanks the first detections and raises `wake` after two consecutive detections. In the receiver transient it runs in Icarus through ngspice's d_cosim, built by `make sequencer` (`iverilog -g2012`).

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | 50 MHz clock, also gated into the comparator strobe |
| `rst_n` | in | asynchronous reset, active low |
| `duty` | in | power request, synchronised by two flip-flops |
| `det` | in | comparator output, sampled on the falling edge of `clk` |
| `pd` | out | power down of every analog block, high in sleep |
| `cmrst` | out | reset of the switched-capacitor CMFB hold capacitors |
| `settle` | out | bypass of the rectifier's AC coupling |
| `strobe_en` | out | enable of the strobe gate (`strobe = clk & strobe_en`), changed on the falling edge |
| `wake` | out | wake flag, held until `rst_n` or the next rise of `duty` |

## Sequence

Times are counted from the clock edge that releases `pd`.

| Event | Cycles | Time (ns) |
|---|---|---|
| `pd` falls | 0 | 0 |
| `cmrst` falls | 6 | 120 |
| `settle` falls, blanking starts | 15 | 300 |
| `strobe_en` rises (on the following falling edge) | 15.5 | 310 |
| first counted strobe | 23 | 460 |
| `wake` with a tone present from power-up | 25 | 500 |

`det` is sampled half a period after each strobe rises, when the StrongARM latch and its SR latch have resolved. A sample counts only in the armed state, and a low sample clears the count, so two consecutive high samples are needed. When `duty` falls, `pd` and `cmrst` rise on the next edge and the strobe stops. With `duty` asserted at 20 ns in the benches, `pd` falls on the clock edge at 73.5 ns.

## Changes from the plan

- `cmrst` is a new output. The bias forces every gate to its off rail in power-down, so `vbn` is 0 V during sleep and the hold capacitors can't be reset to `vref - vbn` then. The reset is therefore held for 6 cycles after release, by which time the bias and `vbn` are valid.
- `strobe_en` changes on the falling edge of `clk`, so the AND gate that makes the strobe never cuts a clock pulse short.

- Every output also follows the level of `rst_n` (`pd`, `cmrst` and `settle` are forced high and `strobe_en` and `wake` low while it is asserted). Icarus and d_cosim give no edge to an `rst_n` that is low from time zero, so the asynchronous clears alone left the outputs unknown until the first clock. The reset test found this.

The self-checking bench and the reset test are described in doc/sequencer_bench.md. The run through the stock flow is not built yet and is listed in signoff/pending.
