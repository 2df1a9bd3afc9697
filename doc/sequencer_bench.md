# Sequencer verification

The sequencer RTL is checked by two simulations, which `bash benches/sequencer/run.sh` builds and runs from source. The first is a self-checking Verilator testbench (`verilator --binary --timing`) that compares the RTL with a reference model on every clock edge. The second is an Icarus reset test (`iverilog -g2012`, the simulator that runs the RTL in the receiver transient) that looks for unknown outputs around reset. The script writes into `$SIGNOFF_DIR`, or into build/sequencer_bench when that is unset, and stops with an error when a tool is missing, a build fails, a simulation exits with an error or a figure line is missing.

## Reference model

The model is written from the sequence in the Sequencer document (sections Ports and Sequence), not from the RTL's state machine. It keeps `duty` through two synchroniser stages and counts rising edges from the one that releases `pd`. Every output is then a comparison against the documented event cycles:

- `pd` is high whenever the synchronised `duty` was low on the previous edge.
- `cmrst` is high with `pd` and for the first 6 cycles after release, and `settle` for the first 15.
- `strobe_en` is set on falling edges only, while the synchronised `duty` is high and 15 or more cycles have passed.
- `det` is taken on every falling edge and counted on the next rising edge when 23 or more cycles have passed. Two consecutive high samples set `wake`, and a low sample clears the run.
- `wake` is cleared on the edge that releases `pd` and by `rst_n`, and holds through power-down.

The testbench also checks the event times of the Sequence table directly, independent of the model, in a run with the benches' clock phase (rising edges at 13.5 ns + 20 ns n) and `duty` asserted at 20 ns. It expects `pd` to fall at 73.5 ns, `cmrst` 6 cycles later, `settle` 15 cycles later, `strobe_en` half a cycle after `settle` and `wake` 25 cycles after `pd` with a tone present from power-up.

## Stimulus

Inputs change 6.5 ns after a clock edge, so the model reads them at the edge without a race. Every output is compared 1 ns after every rising and falling edge and 1 ns after every reset assertion. The directed cases are:

- power-up with a tone present, power-down with `wake` held, and the next power-up clearing it
- one isolated detection at each of strobes 23 to 42, and detections on every second and every third strobe, none of which may wake
- a pair of detections at each of strobes 23 to 42, each of which must wake two cycles after its second strobe
- detections on strobes 16 to 22 (blanked, no wake), 16 to 23 (one counted, no wake) and 22 to 24 (wake at cycle 25)
- `det` toggling on every strobe for 400 cycles
- `duty` pulses of 1 to 45 cycles, pulses falling on every cycle from 15 to 26 with `det` high, half-cycle pulses that miss or span a rising edge, and a one-cycle gap in `duty`
- `rst_n` pulses of 1 to 3 cycles at 14 points of the sequence

The random part runs 400 `duty` pulses of 1 to 90 cycles with gaps of 1 to 12 cycles. Each pulse draws `det` from one of five patterns (random at 5 to 60%, always high, toggling, sparse at 3%, dense at 90%), moves `duty` and `det` in either clock phase and asserts `rst_n` for 1 to 3 cycles with a 1% chance per cycle. The generator is a xorshift with a fixed seed, and Verilator's own randomisation of the initial state uses seed 1, so the run is the same every time.

## Reset test

A chip's power-on reset holds `rst_n` low from power-up, so the test starts `rst_n` at 0 with no edge, as d_cosim does for an input that starts low. It samples the five outputs at 1 ns, 1 ns after every clock edge for 4 cycles of reset and for 20 cycles after release with `duty` low. It then applies 6 reset pulses of 1 to 3 cycles after 5 to 44 cycles of activity with random `det`, each followed by the same 20 idle cycles. Every output bit that is x or z at a sample adds one to `unknown_outputs` (326 samples of 5 bits).

## Results

Figures from `signoff sim signoff/receiver.toml sequencer`, with the RTL as committed:

| Figure | Limit | RTL | With one_detection_wake |
|---|---|---|---|
| `sequencer.checks` | at least 200 | 249290 | 249290 |
| `sequencer.failures` | at most 0 | 0 | 4312 |
| `sequencer.unknown_outputs` | at most 0 | 0 | 0 |

The run covers 24822 cycles and takes about 30 s, most of it the Verilator build.

The first version of the RTL failed the reset test with 9 unknown output bits. With `rst_n` low from time 0, Icarus starts every flip-flop at x and sees no falling edge on `rst_n`, so the asynchronous clear never fired, and `pd`, `cmrst`, `settle` and `wake` stayed unknown until the first rising edge of `clk`. The silicon's clears act on the level, so the RTL now drives each port from its flip-flop and the level of `rst_n`:

| Output | Driven as |
|---|---|
| `pd` | `pd_q \| ~rst_n` |
| `cmrst` | `cmrst_q \| ~rst_n` |
| `settle` | `settle_q \| ~rst_n` |
| `strobe_en` | `strobe_en_q & rst_n` |
| `wake` | `wake_q & rst_n` |

This adds no new edge to `strobe_en`, because `strobe_en_q` is low when `rst_n` rises.

## Planted fault

The one_detection_wake fault changes the wake comparison from `WAKE_HITS - 1` to `WAKE_HITS - 2`, so the first counted detection sets `wake`. It was applied to a copy of rtl/ and benches/ and caught by the nominal power-up (wake at cycle 24 instead of 25), by the isolated detections, the pairs (one cycle early) and the random traffic.

## Not covered

- Metastability in the `duty` synchroniser. Inputs never move near a clock edge, so the synchroniser is simulated as ideal.
- Recovery and removal of `rst_n` near a clock edge, and `det` moving close to the falling edge. The stock flow times them (sequencer note, section Stock flow), and the worst setup path there is the recovery of `rst_n` at the falling-edge flip-flops.
- X propagation in the testbench, because Verilator has two states. The Icarus test covers unknowns only around reset.
- A reset with `clk` stopped. Flip-flops that never saw a clock edge during reset stay unknown after release in Icarus, although the outputs are known while `rst_n` is low.
- Parameter values other than the defaults, and the synthesised netlist.
- The constrained-random part runs one seed. Its coverage was not measured.
