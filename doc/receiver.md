# Receiver top

netlist/receiver.spice connects the blocks and runs the sequencer RTL inside the transient. The bias feeds every block from one `pd`, the TIA outputs drive the rectifier's AC coupling directly, the threshold string sits across the replica chain's inputs, and the comparator reads `env` against `env_ref` on every strobe.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply, the one whose current is measured |
| `vddd` | supply | sequencer interface cells |
| `inp`, `inn` | in | photodiode cathode and its dark dummy |
| `vref` | in | 0.45 V common-mode reference from the bench |
| `phi1 phi1b phi2 phi2b` | in | 50 MHz non-overlapping bench clocks for cmfb_sc |
| `clk` | in | 50 MHz sequencer clock, gated into the strobe |
| `rst_n`, `duty` | in | sequencer reset and power request |
| `thr0 thr1 thr2` | in | threshold code, nominal 4 (`thr2` high) |
| `wake` | out | wake flag on `vddd` |

## Interface to the logic

The sequencer runs in Icarus through d_cosim. Its inputs pass through an adc_bridge with a single 0.6 V threshold, and its outputs through a dac_bridge with 200 ps edges. Each output then reaches the analog blocks through a kit cell on `vddd`: sg13g2_buf_2 for `pd`, sg13g2_buf_1 for `cmrst`, `settle` and `wake`, and sg13g2_and2_1 for `strobe = clk & strobe_en`. Estimated wire loads sit on `pd`, the strobe and the envelope nodes.

The benches must provide the model `sequencer_rtl` (`.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer"]`), so that the netlist names no path.

## Whole-receiver runs

Both receiver benches place the receiver through one bench part, benches/receiver_harness.spice. It holds the vddd source, the bench clocks, `vref`, the reset and duty pulses through kit buffers, the tie cells for code 4 and the receiver itself (instance `xharness`, so the receiver's nets are probed as `xharness.xrx.NET`). Each deck keeps the vdda source whose current it measures and the photodiode model. The harness parameters `duty_on` and `duty_off` set the duty edges (20 ns and 1 s by default).

benches/wake.py writes four decks a corner from the same netlists and models as signoff and runs them two at a time. `duty` rises at 20 ns, so `pd` falls on the clock edge at 73.5 ns, `settle` at 373.5 ns and the first counted strobe is at 533.5 ns.

| Run | Burst | Start |
|---|---|---|
| early_2u | 2 uA p-p | 0 ns, present from power-up |
| late_2u | 2 uA p-p | 733.5 ns, 200 ns after the first counted strobe |
| crest_0u5 | 0.5 uA p-p | 23.5 ns, so a tone crest falls on the fall of `settle` |
| late_0u5 | 0.5 uA p-p | 733.5 ns, with its mean step |

Each run is watched for 2 us from its burst start, or from `pd` release for the runs that start before it. `t_wake_2u_ns` is counted from burst start and is the worse of the two 2 uA runs, `woke_0u5` is 1 if either 0.5 uA run woke, and `i_active_ma` is the mean vdda current from `pd` release to the end of the early 2 uA run. `make wake AMP=2u CORNER=tt` runs the early case alone at one amplitude and corner and writes build/wake_CORNER_AMP.png.

The powerdown bench lets `duty` fall at 600 ns and averages the vdda current from 0.9 to 1.0 us after `pd` rises.
