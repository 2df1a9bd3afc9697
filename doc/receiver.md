# Receiver top

netlist/receiver.spice connects the blocks and runs the sequencer RTL inside the transient. The bias feeds every block from one `pd`, the TIA outputs drive the rectifier's AC coupling directly, the threshold string sits across the replica chain's inputs, and the comparator reads `env` against `env_ref` on every strobe.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply, the one whose current is measured |
| `vddd` | supply | sequencer interface cells |
| `inp`, `inn` | in | photodiode cathode and its dark dummy |
| `vref` | in | 0.45 V common-mode reference from the bench, driven through at most 2 kohm, with 2 pF at the pin, as in every bench. The reset switches tie the TIA to vref while `cmrst` is high. |
| `phi1 phi1b phi2 phi2b` | in | 50 MHz non-overlapping bench clocks for cmfb_sc |
| `clk` | in | 50 MHz sequencer clock, gated into the strobe |
| `rst_n`, `duty` | in | sequencer reset and power request; `pd` falls on the third rising `clk` edge after `duty` rises with `rst_n` high. After power-up the first release of `pd` must come at least 6 us after `vdda` and `vref` reach their levels. An earlier first release leaves the output common mode more than 20 mV off at slow 300 ns after it: from 5.5 us down at 3 sigma of mismatch, and from 4 us down nominally (TIA core note, Power-up) |
| `thr0 thr1 thr2` | in | threshold code, nominal 4 (`thr2` high) |
| `wake` | out | wake flag on `vddd` |

## Interface to the logic

The sequencer runs in Icarus through d_cosim. Its inputs pass through an adc_bridge with a single 0.6 V threshold, and its outputs through a dac_bridge with 200 ps edges. Each output then reaches the analog blocks through a kit cell on `vddd`: sg13g2_nand2b_2 for `pd`, sg13g2_nand2b_1 for `cmrst` and `settle`, sg13g2_buf_1 for `wake`, and sg13g2_and2_1 for `strobe = clk & strobe_en`. The three nand2b cells take the sequencer's output on their inverted input and `duty` on the other, so `pd`, `cmrst` and `settle` are also asserted whenever `duty` is low. In the silicon this only asserts them up to three clocks early when `duty` falls (the synchroniser and the output register), and the comparator's output is held low in power-down, so no strobe of those clocks can count. In simulation it makes the operating point a sleeping one, because d_cosim drives every sequencer output low at its initial step. Estimated wire loads sit on `pd`, the strobe and the envelope nodes.

The benches must provide the model `sequencer_rtl` (`.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer"]`), so that the netlist names no path.

## Whole-receiver runs

Every receiver bench places the receiver through one bench part, benches/receiver_harness.spice. It holds the vddd source, the bench clocks, `vref`, the reset and duty pulses through kit buffers, the tie cells for code 4 and the receiver itself (instance `xharness`, so the receiver's nets are probed as `xharness.xrx.NET`). Each deck keeps the vdda source whose current it measures and the photodiode model. The harness parameters `duty_on`, `duty_off`, `duty_on2`, `duty_off2` and `duty_on3` set up to three duty pulses (by default one rise at 20 ns). `duty` is low in the operating point, so every run starts from the state of a long sleep: the bias off, the coupled nodes, the mean node and the threshold string near vssa, the envelopes at vdda. This costs nothing in the transient. A 10 us transient sleep before the duty pulse would cost about 10 CPU-minutes a run.

benches/wake.py writes five decks a corner from the same netlists and models as signoff and runs them two at a time. `duty` rises at 20 ns, so `pd` falls on the clock edge at 73.5 ns, `settle` at 373.5 ns and the first counted strobe is at 533.5 ns.

| Run | Burst | Start |
|---|---|---|
| early_2u | 2 uA p-p | 0 ns, present from power-up |
| late_2u | 2 uA p-p | 733.5 ns, 200 ns after the first counted strobe |
| crest_0u5 | 0.5 uA p-p | 23.5 ns, so a tone crest falls on the fall of `settle` |
| late_0u5 | 0.5 uA p-p | 733.5 ns, with its mean step |
| cycles | none, then 2 uA p-p | 3060 ns, 20 ns before the second duty rise |

The cycles run has three duty rises. The first cycle (20 to 2060 ns) is dark. `pd` is then high for 1.08 us, the second cycle runs from 3080 to 5060 ns with the burst, and `duty` rises a third time at 5160 ns. The run stops at 5260 ns.

Each run is watched for 2 us from its burst start, or from `pd` release for the runs that start before it. `t_wake_2u_ns` is counted from burst start and is the worse of the two 2 uA runs, `woke_0u5` is 1 if either 0.5 uA run woke, and `i_active_ma` is the mean vdda current from `pd` release to the end of the early 2 uA run. The first counted strobe of a cycle is the eighth strobe after `settle` falls, and `env - env_ref` is read 0.3 ns before it rises. The bench prints these figures besides the four above:

| Figure | Run | Definition |
|---|---|---|
| `margin_2u_mv` | early_2u | `env - env_ref` at the first counted strobe |
| `settle_dark_mv` | cycles | magnitude of the change in `env - env_ref` from the first counted strobe of the dark cycle to 1.5 us later |
| `cycles_ok` | cycles | 1 when the dark cycle gave no wake, `pd` was high for at least 1 us between the cycles, the second cycle woke within 2 us of burst start, and `wake`, still high at the third duty rise, fell after it and stayed low |
| `margin_dark_first_mv`, `margin_dark_settled_mv` | cycles | the two readings behind `settle_dark_mv` |
| `sleep_ns`, `t_wake_second_ns`, `margin_second_mv` | cycles | length of the sleep, wake time of the second cycle from burst start, `env - env_ref` at its first counted strobe |

The project rows settle_dark (at most 5 mV), first_strobe_margin_2u (at least 8 mV, above the comparator's 3 sigma offset) and two_duty_cycles (exactly 1) judge them at every corner. The averaging filter takes about 200 ns, so with a burst present `env - env_ref` has reached only about half of its settled value at the first counted strobe, which is why the 5 mV row is a dark one.

Results from a sleeping operating point, with the extracted core (`signoff sim signoff/receiver.toml wake --corner tt` at commit 90f486a, and `--corner slow` and `--corner fast` at commit 734aac7, which only reorders the runs):

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `t_wake_2u_ns` | 575.8 | 575.8 | 575.7 | at most 2000 |
| `woke_0u5` | 0 | 0 | 0 | 0 |
| `i_active_ma` | 0.309 | 0.237 | 0.399 | at most 0.46 at tt |
| `margin_2u_mv` | 23.0 | 66.7 | 17.3 | at least 8 |
| `settle_dark_mv` | 0.74 | 1.85 | 2.65 | at most 5 |
| `cycles_ok` | 1 | 1 | 1 | 1 |
| `sleep_ns` | 1075.9 | 1076.3 | 1075.9 | |
| `t_wake_second_ns` | 575.8 | 575.8 | 575.7 | |
| `margin_second_mv` | 23.5 | 67.1 | 17.5 | |

The wake times equal those of the earlier benches, which started awake, to within 0.1 ns. After its 1.08 us sleep the second cycle wakes at the same time as the early_2u run. The agreement bench at tt (`signoff sim signoff/receiver.toml agreement --corner tt`, commit 734aac7) gave a transistor threshold of 0.990 uA p-p and `threshold_error_pct` = 1.46, and the powerdown bench at fast (`signoff sim signoff/receiver.toml powerdown --corner fast`, commit 734aac7) gave `i_pd_ua` = 0.670.

CPU time of each wake run at tt, from the line that the bench writes at the end of each run's log (commit 90f486a, other workers' jobs sharing the machine): cycles 346 s, early_2u 144 s, late_2u 59 s, crest_0u5 146 s, late_0u5 192 s, 886 s for the whole command. The four older runs took 539 s together, against 477 s when they started awake (the CPU time note), and part of that difference is the load of the shared machine.

`make wake AMP=2u CORNER=tt` runs the early case alone at one amplitude and corner and writes build/wake_CORNER_AMP.png.

The powerdown bench lets `duty` fall at 600 ns, which raises `pd` at once, and averages the vdda current from 0.9 to 1.0 us after `pd` rises. The agreement bench writes its decks with the wake bench's deck writer, so it also starts asleep.
