# Mismatch

Two figures of the receiver depend mostly on device matching. The detection threshold is set by comparing the signal chain of the rectifier with its replica, so any offset between the two chains, in the threshold string or in the comparator moves it. The output common mode of the TIA core is held by the hybrid CMFB, whose offset appears directly as a common-mode error. The threshold has two rows over mismatch at every corner: detector_mismatch on the detector's transistors with 10 samples, and the model's own threshold with 30 samples (model_threshold_mismatch). The comparator's offset has its own row (comparator_offset, 30 samples, Comparator note), and cm_mismatch judges the core at tt with 30. Here we draw more samples, at slow for the threshold, where its 10-sample band reaches lowest, and split the threshold's spread by block.

Every run uses the kit's mismatch models and signoff's fixed seeds (samples 1 to N of the default draw), so each figure below repeats exactly. The threshold figures come from the schematics with estimated wire loads, since none of the blocks that set the threshold is drawn. The common-mode figures come from the extracted core.

## Detection threshold at slow

| Samples run | Runs failed | Mean | Sigma | 3 sigma band | Lowest sample | Highest sample |
|---|---|---|---|---|---|---|
| 100 | 2 | 1.004 | 0.173 | 0.485 to 1.524 | 0.560 (sample 16) | 1.340 (sample 44) |

Threshold in uA p-p. Command (the first step of `make mismatch JOBS=4`):

```
signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 100 -j 4 --out build/mismatch/detector
```

The bench and the four blocks that it simulates (bias, threshold, rectifier, comparator) are those of commit 16d16fe, unchanged through the commits of the drawn core. The run took 8349 s of CPU (2142 s wall on four cores).

![Detection threshold over 98 samples at slow](mismatch_threshold.png)

The distribution is close to normal (skewness -0.20), and the lowest sample lies 2.6 sigma below the mean. The first 10 samples give the 3 sigma band of the row, 0.58 to 1.54 uA p-p. With 98 samples the lower edge of the band is 0.485 uA p-p, below the project row's 0.5 uA p-p. The row is met with its 10 samples, but not with 100.

The same runs give `vt_mv`, the threshold string's voltage before the burst: 26.02 mV mean with a sigma of 1.84 mV (7.1%).

### The failed samples

Samples 25 and 51 did not finish. Both transients stopped on the falling half of the amplitude ramp (at 3.735 us and 4.096 us) with "doAnalyses: TRAN: Timestep too small ... trouble with node "pd"". They printed no threshold, so signoff reports the 100-sample row as not measured, and the statistics above leave both out. A copy of each sample's deck was run again in plain ngspice with the largest transient step held to 0.1 ns (`tran 0.5n 4.6u 0 0.1n`, 131 and 141 s of CPU). Both then finished, with 1.040 and 0.760 uA p-p, ordinary values, so the stops are time-step failures of the bench and not faults of the circuit. The bench itself is unchanged. An earlier stop of this kind is recorded under Testbenches in the design failures note, and `reltol=1e-4` removed it then.

The same stop came back with attempt 3's tails (sample 30 at slow, and a plain deck of the bench with those sizes, seed 30 and the slow corner's mismatch sections stopped at 4.19 us) and on the comparator alone (the comparator_offset bench, sample 9 at slow, at 1.055 us, 1 run in 90). Every stop fell in a decision on an input within a few mV of the comparator's offset, while the latch regenerated slowly. The node named is the comparator's `pd` pin, which had no capacitance to ground except the gates of its inverter and of the SR latch's third inputs, so its voltage was set by those gate capacitances as `q` and the latch's nodes moved. The comparator then got an estimated 2 fF wire load on `pd`, like its other nets, and both of those decks finished with the default step (the plain deck of attempt 3 with 0.630 uA p-p). The stop was not gone, though. A whole CI run on commit f12211e stopped twice more, detector_mismatch at slow sample 4 (3.714 us, "trouble with node xrect.rmn4") and the model's comparator deck at fast (334.5 ns, node `xbpd.net1`), each 0.1 to 1 ns after a strobe rose on an input within a fraction of a mV of balance. With the SR latch replaced by two inverters the comparator deck finished, so the cause is the latch's race: after a near-balanced decision both StrongARM outputs rise part way, both NOR inputs are high, and when the reset pulls both outputs low together the latch's two outputs, which had only gate capacitance, race from the same state. The comparator now carries 2 fF wire loads on `q` and `qb` too, and both decks finish with the default step (detector_mismatch at slow sample 4 gives 0.910 uA p-p). `signoff sim signoff/receiver.toml comparator_offset --corner fast --samples 30 -j 3` and `signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 4 -j 4` on commit 8358177 finished every run. No step cap was needed. The rate over 100 samples has not been measured again.

## Threshold through the core's transimpedance

detector_mismatch is a command bench (benches/detector_mismatch.py). At each corner and sample it first runs the extracted core with the rectifier, threshold and comparator as its load through `.op` and `.ac` at 10 MHz, with the SC path held as in the model's front-end run, and takes `|Z_T|` from it. It then runs the detector deck (benches/detector_mismatch.spice) with the tone referred through that transimpedance instead of a fixed 100 kohm, and prints `zt_10meg_kohm` with the threshold. Each deck draws its own sample from the same seed, so the core's draw in the AC run is independent of the detector's draws, as in the model. The script fails the run when `|Z_T|` lies outside 50 to 200 kohm or no threshold is found on the ramp.

With 2 samples at tt (`signoff sim signoff/receiver.toml detector_mismatch --corner tt --samples 2 -j 2`, commit d153cce), `|Z_T|` was 103.94 and 103.95 kohm, and the run took 74 CPU-seconds a sample. The core's own mismatch moves `|Z_T|` by far less than its corner does (97 kohm at fast, 109 at slow in the model), so the transimpedance mostly shifts each corner's band as a whole.

The row's own run at slow, with the landed tails and comparator:

| Corner | Samples | Runs failed | Mean | Sigma | 3 sigma band | `zt_10meg_kohm` |
|---|---|---|---|---|---|---|
| slow | 10 | 0 | 0.955 | 0.115 | 0.611 to 1.299 | 107.98 to 109.59 |

Threshold in uA p-p. Command: `signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 10 -j 2` on commit d153cce (796 CPU-seconds, 80 s a sample). The former bench gave 0.58 to 1.54 uA p-p over the same 10 samples with the former tails and comparator and a fixed 100 kohm.

With the redrawn core and the rectifier's precharge the row is missed. CI on commit 8358177 gave 0.4998 to 1.424 (tt), 0.422 to 1.351 (slow) and 0.596 to 1.658 uA p-p (fast). The 10 samples at slow were run again with the precharge switched off (its enable gate tied off in a scratch copy, `signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 10 -j 4`), and each sample's threshold rose by 0.03 to 0.08 uA p-p, to a band of 0.508 to 1.369. The precharge leaves V_T a few percent low when settle falls, and the string relaxes to its own level through the 100 kohm ties over the bench's 4 us ramp. The precharge taps follow the PTAT `ib`, not I_thr (the rectifier note). The spread itself, a sigma of 0.14 to 0.16 uA p-p at slow, is what the tails and the comparator left, and the 10-sample band at slow of commit d153cce came from other draws. With the core's sampling capacitors at 15 fF, `signoff run signoff/receiver.toml -j 8` on the design of commit 77f0a34 gave 0.509 to 1.414 (tt), 0.432 to 1.353 (slow) and 0.595 to 1.657 uA p-p (fast). The core's abs(Z_T) and, through its new extraction, its mismatch draws changed, so the tt band now lies inside the row. signoff/pending lists the row at slow.

## Threshold from the model

The model (Model of errors and noise note) draws every block's mismatch in its own block runs, with `|Z_T|` from the extracted core, so its threshold over samples covers the core, both chains, the string, the bias and the comparator together. The project row model_threshold_mismatch holds its 3 sigma band within 0.5 to 2 uA p-p at every corner over 30 samples.

| Corner | Mean | Sigma | 3 sigma band | Lowest | Highest |
|---|---|---|---|---|---|
| tt | 0.978 | 0.156 | 0.509 to 1.447 | 0.653 | 1.300 |
| slow | 0.901 | 0.152 | 0.445 to 1.357 | 0.579 | 1.236 |
| fast | 1.152 | 0.182 | 0.607 to 1.698 | 0.776 | 1.497 |

Threshold in uA p-p, with the landed tails and comparator. Command: `signoff sim signoff/receiver.toml model --corner CORNER --samples 30 -j 1` on commit d153cce, with CORNER slow, fast and tt (547, 534 and 539 CPU-seconds for the nominal run and the 30 samples, 17 to 18 s a run). The model runs its law and comparator decks in two threads, so `-j 1` keeps two ngspice processes.

Over these samples the chain offset has a sigma of 3.4 mV at slow and 3.8 mV at fast, and the comparator's offset one of 2.1 and 2.4 mV. The row is met at tt (by 9 nA) and fast and missed at slow, and no corner keeps the band within 0.6 to 1.6 uA p-p. What is left follows the preamp gain that the model fits from the replica preamp's output at V_T (sigma 14%, correlation 0.82 with the threshold) and the tone gain fitted on the signal preamp (correlation -0.84). An input offset of the replica preamp moves its output as a gain would, so the preamps' input offset against a V_T of 25 mV still sets most of the spread. The band's lower edge at slow also sits low because the model's mean there is 0.90 uA p-p, against 1.00 on the detector bench with its stand-in V_T.

In CI on commit 8358177, with the redrawn core and the rectifier's precharge, the same row gave 0.578 to 1.371 (tt), 0.504 to 1.302 (slow) and 0.686 to 1.585 uA p-p (fast), so it is met at every corner, by 4 nA at slow. The samples are not the same draws as above, because every added device moves the draws of the devices after it in the netlist.

## Budget by block

scripts/mismatch_budget.py writes build copies of the receiver's cells, of the detector_mismatch deck and of the kit's standard cells, with `mm_ok=0` on every device that has a mismatch draw except those of one block, and a configuration (build/mismatch/budget/BLOCK/budget_BLOCK.toml) that points signoff at them. It then runs that block's samples through `signoff sim`. The blocks are:

| Block | Devices with mismatch on |
|---|---|
| comparator | every device of the comparator (11) |
| preamps | both preamps of the rectifier: input pairs, tails and rppd loads (24) |
| detector_pairs | both maximum detectors with their tails, the averaging filters and their bypass switches (22) |
| threshold_string | every device of the threshold block, and the rectifier's 100 kohm ties from `vthp` and `vthn` (36) |
| bias | every device of the bias block, and the rectifier's own mirrors and `vb` network (57) |
| rest | the rectifier's coupling, mean-node and settle devices, its power-down switches, the bench's two stand-in diodes, and every kit cell (30, kit cells not counted) |

Every device of the bench falls into exactly one block, so with independent blocks the variances add up to the whole circuit's.

| Block | Samples run | Runs failed | Mean | Sigma | Share of the summed variance |
|---|---|---|---|---|---|
| comparator | 15 | 0 | 1.015 | 0.055 | 7% |
| preamps | 15 | 1 | 0.982 | 0.173 | 72% |
| detector_pairs | 15 | 0 | 1.058 | 0.066 | 10% |
| threshold_string | 15 | 0 | 1.023 | 0.029 | 2% |
| bias | 15 | 0 | 1.036 | 0.060 | 9% |
| rest | 15 | 0 | 1.034 | 0.005 | 0% |
| root-sum-square of the blocks | | | | 0.204 | |
| whole circuit | 100 | 2 | 1.004 | 0.173 | |

Threshold in uA p-p, at slow. Command (`make mismatch-budget JOBS=4`, after the whole-circuit run above, 7594 s of CPU and 2058 s wall on four cores):

```
python3 scripts/mismatch_budget.py --samples 15 --corner slow --jobs 4 --whole build/mismatch/detector --out build/mismatch/budget
```

which ran, for each block,

```
signoff sim build/mismatch/budget/BLOCK/budget_BLOCK.toml detector_mismatch --corner slow --samples 15 -j 4 --out build/mismatch/budget/BLOCK/runs
```

Sample 15 of the preamps stopped at 1.775 us with the same time-step failure as the two whole-circuit samples above and is left out. The script lists it and exits with an error, so `make mismatch` fails on this run. Run again in the same way with the step held to 0.1 ns (148 s of CPU), it finished with 0.990 uA p-p.

The root-sum-square of the blocks is 1.18 times the whole circuit's sigma. With 15 samples a block's sigma is known only to about -27% and +58% (95% interval), and the preamps' share alone covers the difference, so the budget agrees with the whole circuit within its sampling error. The block means differ by up to 0.076 uA p-p. With 15 samples the standard error of a mean is 0.01 to 0.05 uA p-p, and the kit's resistor models move every resistor whose draw is switched off by one standard deviation (see below), so the means are not compared.

The preamps set nearly three quarters of the variance. An offset at either preamp's input reaches `env - env_ref` through the same gain as the tone and V_T, and V_T is only 26 mV at slow. The detector pairs and the bias block come next. The bias block acts through the flat current `ib_thr` that sets I_thr and so V_T, which matches the 7.1% spread of `vt_mv`. The comparator gives 7%. For the 3 sigma band to stay above 0.5 uA p-p at slow with the other blocks as they are, the preamps' sigma would have to fall to between 0.13 and 0.17 uA p-p (the range comes from taking the other blocks from the budget or from the whole circuit). That estimate was not simulated.

### Attempt 1: a larger preamp pair

The preamp pairs and the `vb` diodes that copy their density were moved from L 0.5 um, W 8.84 um in 4 fingers to L 1 um, W 15.68 um in 8 fingers at the same gm/ID of 24 (sizing/rectifier.toml, then `make size`), which gives each pair device 3.5 times the area and should halve its threshold-voltage mismatch. The change was run on a branch and not landed.

| Run | Result |
|---|---|
| `signoff sim signoff/receiver.toml detector --corner tt,slow,fast` | threshold 1.095, 1.233 and 0.978 uA p-p, against 0.994, 1.106 and 0.900 |
| `signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 100 -j 3` (7733 s of CPU) | 99 of 100 finished (sample 27 stopped on a time step), mean 1.076, sigma 0.170, 3 sigma band 0.568 to 1.585 uA p-p |

The sigma fell by only 2%, so the pair's threshold voltage is not what sets the preamps' share. The band's lower edge rose above 0.5 uA p-p only because the larger gates load the coupled nodes and lift the nominal threshold by 7 to 11%, and retuning V_T to bring the threshold back to 1 uA p-p would put the edge back near 0.5. The preamp block also holds the tails and the 80 kohm rppd loads, and those are the next candidates. The row stays unmet outside CI, with this attempt recorded.

### Attempt 2: larger preamp loads

The 80 kohm rppd loads of both preamps were drawn at W 1 um and L 78.36 um a segment instead of W 0.5 um and L 39.11 um, four times the area at about the same resistance (a hand edit of netlist/sizes.spice on a branch, because the sizer's resistor table holds W 0.5 um only). It was not landed.

| Run | Result |
|---|---|
| `signoff sim signoff/receiver.toml detector --corner tt,slow,fast` | threshold 1.006, 1.122 and 0.911 uA p-p |
| `signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 100 -j 8` (7458 s of CPU) | 99 of 100 finished (sample 42 stopped on a time step), mean 1.011, sigma 0.174, 3 sigma band 0.488 to 1.533 uA p-p |

The sigma did not move, and the lowest and highest samples are the same ones as before (16 and 44). Neither the pair's threshold voltage nor the loads' match sets the preamps' share. What is left in that block are the two 5 uA tail units of each preamp (L 1 um, gm/ID 15). A tail current that differs between the signal and the replica preamp shifts their output common modes against each other by that fraction of the 0.4 V load drop, and the detector pairs pass the shift straight into `env - env_ref`.

### Attempt 3: larger preamp tails

The rectifier's tail units (`rect_tail`, which also feed the detector pairs and the `nb` mirror) were moved from L 1 um, W 2.80 um in 2 fingers to L 4 um, W 10.52 um in 4 fingers at the same gm/ID of 15 (sizing/rectifier.toml, then `make size`, on the branch tail-area), 15 times the area.

| Run | Result |
|---|---|
| `signoff sim signoff/receiver.toml detector --corner tt,slow,fast` | threshold 0.994, 1.106 and 0.900 uA p-p, the same as before |
| `signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples 100 -j 6` (7646 s of CPU) | 99 of 100 finished (sample 30 stopped on a time step), mean 1.001, sigma 0.124, 3 sigma band 0.628 to 1.374 uA p-p |

This meets the row with 100 samples and leaves the nominal threshold where it was, which confirms the tail mismatch as the cause. The tails are now landed (commit f0524a3). The larger tails add gate and drain capacitance to the bias mirror and the tail nodes, so the rectifier's settling after `settle` falls was run again with them and with the resized comparator (commit c0a7cc6):

| Run | tt | slow | fast |
|---|---|---|---|
| `detector.threshold_ua_pp`, tails alone | 0.994 | 1.106 | 0.900 |
| `detector.threshold_ua_pp`, tails and comparator | 1.006 | 1.122 | 0.911 |
| `mean_step.detections_0u5` (row 0) | 0 | 0 | 0 |
| `mean_step.detections_2u` | 74 | 70 | 76 |
| `rectifier_cm.cm_gain` (row at most 0.1) | 0.050 | 0.072 | 0.071 |

Commands: `signoff sim signoff/receiver.toml detector --corner tt,slow,fast -j 1` on commit f0524a3, and `signoff sim signoff/receiver.toml detector rectifier_cm mean_step --corner tt,slow,fast -j 2` on commit c0a7cc6. The 0.5 uA burst that arrives 700 ns after `settle` falls is never detected, so the chains still settle in time. The whole receiver's rows (wake, reject and the model's agreement) have not been run with the new tails.

### Kit resistors under mismatch

In the kit's resistors_mod_mismatch.lib the rppd, rhigh and rsil subcircuits draw the number of standard deviations as `nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'` (and the same for `nsmm_w` and `nsmm_l`), with the mismatch switch `sw_mman=1`. The draw has a mean of 1, not 0, and with `mm_ok=0` it is exactly 1. A two-resistor deck at tt with the section res_typ_mismatch (rppd, W 0.5 um, L 10 um, 1 V across both) gave the same current for seeds 7 and 123 with `mm_ok=0`, 0.19% below the value with res_typ. Every resistor in a mismatch run therefore sits, on average, one standard deviation of its own mismatch off its nominal value, all in the same direction, and only the spread about that is random. This shifts means slightly and leaves the sigmas above as they are.

## Output common-mode error at tt

| Samples run | Runs failed | Mean | Sigma | 3 sigma band | Lowest sample | Highest sample |
|---|---|---|---|---|---|---|
| 200 | 0 | -1.69 | 2.62 | -9.53 to 6.16 | -8.63 (sample 169) | 4.87 (sample 155) |

Output common-mode error in mV, on the extracted core (build/extracted/tia_core_open_reduced.spice from `make extract`, which signoff's table calls schematic, see signoff/pending). Command (the third step of `make mismatch JOBS=4`, run on commit 5b5ad76, 10086 s of CPU and 2559 s wall on four cores):

```
signoff sim signoff/receiver.toml cm_mismatch --corner tt --samples 200 -j 4 --out build/mismatch/core
```

![Output common-mode error over 200 samples at tt](mismatch_cm_error.png)

The distribution is close to normal (skewness -0.08), and both extreme samples lie within 2.7 sigma of the mean. The first 30 samples, which are the row's, give -9.64 to 6.31 mV, so the row's 30 samples already describe the spread well. With 200 samples the band stays 5.5 mV inside the row's -15 mV and 8.8 mV inside its 15 mV. The mean of -1.7 mV is the core's systematic error in this bench, where each sample starts from the settled nominal state and the error is averaged over the last 200 ns.

## Running it again

`make mismatch JOBS=4` runs the whole-circuit threshold run, the budget, the core run and the histograms in that order. Since detector_mismatch takes the core's `|Z_T|` in each run, the budget's copies hold the extracted core too, quieted like the other cells, and its devices count under rest. The budget above was run before that change. Each step runs even when an earlier one fails, and the target then fails. A run that stops on an ngspice error is named in the budget table and in the histogram's title and left out of the statistics. `DETECTOR_SAMPLES`, `BUDGET_SAMPLES` and `CORE_SAMPLES` set the sample counts (100, 15 and 200). scripts/mismatch_plot.py draws both histograms, and `make mismatch-plots` copies them to doc/.
