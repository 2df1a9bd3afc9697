# Model agreement

The agreement bench finds the whole receiver's detection threshold on transistors and compares it with the threshold that the model gives at the same corner. It is a command bench in signoff/receiver.toml (`python3 benches/agreement.py`, cells bias, tia_core_open, rectifier, threshold and comparator), so every run simulates the extracted core through `$SIGNOFF_NETLIST`. The row model_agreement judges `threshold_error_pct` = 100 |model - transistor| / transistor at tt, at most 15%.

## Method

Each run is one whole-receiver transient written by the wake bench's deck writer: the shared harness, the photodiode model, the sequencer in d_cosim and a single tone burst. Only the burst start, the stop time and the saved nodes differ from the wake runs.

- The burst starts at 383.5 ns, 10 ns after the sequencer edge that drops `settle` (`settle_a` crosses half supply at 375.8 ns). We never use a burst present at power-up, because the release of `settle` freezes the tone on the coupling capacitors and adds a transient of its own. Each run checks that `settle` fell before the burst.
- The run is judged on the strobes that rise from 900 to 1020 ns after burst start, 4.5 time constants of the 200 ns averaging filter. The window holds six strobes, so every pairing of strobe phase with the 20 MHz ripple of the envelope appears. The run stops at 1423.5 ns.
- A run detects when the comparator output `det`, sampled on the falling edge of each strobe as the sequencer samples it, is high on two successive strobes. This is the sequencer's own rule for a wake. `wake` itself is not used, because it latches on the first pair while the envelope is still rising.
- The run's margin is taken from `env - env_ref` 0.3 ns before each strobe rises. For each pair of successive strobes the smaller value counts, and the margin is the largest of these over the window. The decisions turn on this figure within the comparator's offset, while the mean over the window can differ from it by about 2 mV because of the ripple.

The search starts at 1.0 uA p-p. The margin before `settle` falls (no tone yet) stands for zero amplitude, so the first run already gives a chord, and later runs refine it by a secant through the runs nearest the margin at which the decisions turn. The next amplitude is placed 0.9% past that estimate on the side not yet seen, or at the amplitude that closes the bracket from its nearer end when the estimate lies within 2% of it. A bracket within 4% is bisected, so either outcome closes it, and no step goes beyond a factor of 1.5. The search stops when a quiet run and a detected run lie within 2% of their midpoint, and the threshold is that midpoint, so it is known to within 1%. Four runs at most are allowed, which keeps the bench inside 10 CPU-minutes with the model's run.

The comparator's decisions alone define the bracket. The margins only choose where to look, so a poor estimate costs runs but never moves the result.

## Failures

The bench exits non-zero and prints no `threshold_error_pct` when:

- ngspice returns an error, or its log holds an error line or a time-step failure,
- a waveform is missing, has a short or garbled row, lacks a saved node or ends before the window closes,
- `settle` did not fall before the burst, or a strobe is missing in the window,
- a quiet run lies above a detected one,
- four runs leave no bracket within 2%,
- the `model` package cannot be imported (checked before any transistor run), `model.run` raises, or it returns no finite positive `threshold_ua_pp`.

The model is called as `model.run(workdir)` with its own folder `model/` inside the bench's run folder, and it reads the same `SIGNOFF_*` variables as the bench.

## Resolution

tests/test_agreement.py runs the search on synthetic receivers with thresholds from 0.85 to 1.15 uA p-p in 25 steps, each with 27 margin laws (three slopes, a straight and two bowed laws, and decisions turning at -0.5, 0 and +0.5 mV). Every search that ends holds the true threshold in a bracket of at most 2%, with the midpoint within 1%, in at most four runs. Two cases are listed misses. With the weakest slope, the law bowed upward and decisions turning at +0.5 mV, thresholds of 1.1375 and 1.15 uA p-p need a fifth run, and the search stops without a bracket, which the bench reports as a failure.

The window sets a second limit. In the run at 1.0 uA p-p below, the mean of `env - env_ref` over three successive 100 ns intervals from 1083.5 ns was -0.78, -0.02 and +0.50 mV, so the envelope still rose by 0.52 mV per 100 ns across the window and each step was 0.68 of the one before. If that decay continues, about 1.1 mV of rise remains after the window, which at the measured slope of 74 mV per uA p-p is 1.5% of the amplitude. The threshold found therefore reads up to about 1.5% above that of a burst watched for much longer. It is not corrected.

## Results

Command: `signoff sim signoff/receiver.toml agreement --corner tt` on commit de3a20a, which holds the model, timed with `/usr/bin/time`.

| Run | Amplitude (uA p-p) | Decision | Margin (mV) |
|---|---|---|---|
| burst_1 | 1.000 | detected | +0.051 |
| burst_2 | 0.980 | quiet | -1.394 |

| Figure | tt |
|---|---|
| threshold_transistor_ua_pp | 0.990 |
| threshold_model_ua_pp | 0.976 |
| threshold_error_pct (row model_agreement, at most 15) | 1.45 |
| bracket_width_pct | 1.98 |
| transistor_runs | 2 |
| CPU, user plus system of the whole command (s) | 201 |

The model reads 1.45% below the transistors, inside the bracket's own 1% and the window's 1.5% described above. One transient of 1.42 us takes about 90 to 105 s, so four runs take at most about 420 s and leave about 180 s for the model's run, which takes 23 to 27 s. The detector bench's threshold at tt, on the rectifier with bench stand-ins, is 0.994 uA p-p (Rectifier, Results), within 0.4% of the whole receiver's.

## Open points

- The search was run at tt only, the row's one corner.
- The whole receiver's `env - env_ref` still drifts by about 2 mV over the 1.5 us after `settle` falls with no tone, so the transistor threshold depends slightly on how long after power-up a burst arrives. The bench takes bursts 10 ns after `settle` falls.
