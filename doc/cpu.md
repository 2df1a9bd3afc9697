# CPU time

Each bench was timed at the typical corner with `/usr/bin/time` around `signoff sim signoff/receiver.toml BENCH --corner tt`, one after another, while other single-thread jobs shared the eight cores (`make cpu` repeats this for the plain benches). The figures are user plus system seconds of the whole command, so they include signoff's own start-up of about a second. Rows marked 6da650b were timed on that commit and have not been timed again since. cm_steady's figure is the mean of its 46 runs' own `run cpu seconds` in `bash .ci/run` on commit 727d4bc. The others were timed on the designs that commits 3746188 (core), 734aac7 (wake) and d153cce (comparator, detector_mismatch, model) left, and the wake, model, agreement and detector_mismatch runs also write their own CPU time at the end of each ngspice log (`run cpu seconds`). Every core bench, the whole-receiver benches, the model, detector_mismatch and the agreement bench simulate the extracted core.

| Bench | CPU at tt (s) | Runs in a full sign-off | CPU in a full sign-off (s) |
|---|---|---|---|
| wake (five receiver transients from a sleeping operating point) | 886 (cycles 346, early_2u 144, late_2u 59, crest_0u5 146, late_0u5 192) | 3 corners | 2908 (886, 1066 and 952 at tt, slow and fast) |
| powerdown | 92 (6da650b) | 1 (fast) | 92 |
| detector | 125 (6da650b) | 3 | 375 |
| detector_mismatch, a sample (AC run of the core and the detector transient) | 74 (80 at slow) | 10 samples at 3 corners | about 2400 |
| comparator_offset, a sample | 11.6 | 30 samples at 3 corners | about 1040 |
| mean_step | 42 (6da650b) | 3 | 126 |
| rectifier_cm | 24 (6da650b) | 3 | 72 |
| cm_settle | 35 | 3, and 24 samples at slow and 8 at fast | about 1230 |
| cm_powerup (a 6.3 us transient from a cold start, 593b94c) | 53 | 3 | 164 (53, 111 at slow and fast together) |
| cm_loop | 2.9 | 3, and 30 samples at slow and at fast | about 180 |
| ota_gain | 152 | 3 | 456 |
| tia_loop | 4 (6da650b) | 3 | 12 |
| noise | 3 (6da650b) | 3 | 9 |
| cm_mismatch, a sample | 33 | 30 samples at tt | about 990 |
| cm_steady, a sample (two 240 ns transients of the schematic core) | 16 | 30 samples at fast, 8 at tt and 8 at slow | about 720 |
| startup | 6 (6da650b) | 3, and 3 more for the bias_startup fault | 36 |
| threshold | 8 (6da650b) | 3 | 24 |
| model, a run | 17 to 18 | 3 nominal, 30 samples at 3 corners (the false_wake row reads the same samples), and 3 more for the threshold_order fault | about 1700 |
| agreement (two transistor runs and a model run) | 200 (6da650b) | 1 | 200 |
| flow (ORFS, both Liberty corners) | 65 (6da650b) | 1 | 65 |
| sequencer (Verilator build and Icarus) | 45 (6da650b) | 1, and 1 more for the one_detection_wake fault | 90 |
| Total | | | about 12780 (213 CPU-minutes) |

The five wake transients simulate 13.1 us in all: the two-cycle run 5.26 us, the runs that start at power-up 2.07 us each, the late 0.5 uA run 2.73 us, and the late 2 uA run about 0.94 us, because it ends once `wake` is up. The sleeping operating point and the precharge cost about 8% on one run (early_2u at tt, 150.4 s against 139.3 s with the awake operating point). The model runs its law and comparator decks in two threads, so a model sample holds two ngspice processes.

## Whole runs

`bash .ci/run` on a clean clone of commit 64cba9e with an empty HOME took 40 min 50 s on 8 cores and 19075 CPU-s, 318 CPU-minutes of user and system time (`/usr/bin/time -v` around it), of which `make test` took 2445 s, and ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the receiver. Nothing else ran on the machine. It added the cm_powerup row (about 164 CPU-s), and every other figure in spec/values.csv equals the run on 727d4bc. The ngspice runs that log their own CPU time added up to 4192 s for wake, 3775 s for detector_mismatch, 2708 s for the model, 346 s for the agreement bench and 782 s for cm_steady, 4 to 20% more than on 727d4bc for the same runs; we did not find out why. At 318 CPU-minutes a 2-core machine would need about 165 minutes, and neither that nor the 30-minute aim on 8 cores is met.

`bash .ci/run` on a clean clone of commit 727d4bc with an empty HOME took 37 min 18 s on 8 cores and 17485 CPU-s, 291 CPU-minutes of user and system time (`/usr/bin/time -v` around it), of which `make test` took 2231 s, and ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the receiver. Nothing else ran on the machine. The ngspice runs that log their own CPU time added up to 4038 s for wake, 3690 s for detector_mismatch, 2265 s for the model, 312 s for the agreement bench and 721 s for cm_steady. Against the run on commit f12211e below, in which three benches stopped early, wake took 3% more, detector_mismatch 18%, the model 25% and the agreement bench 6%. We did not find out why. At 291 CPU-minutes a 2-core machine would need about 150 minutes, past CI's 120-minute limit, and the 30-minute aim on 8 cores is missed as well. Neither figure was run on 2 cores.

`bash .ci/run` on a clean clone of commit 5cacc4f with an empty HOME took 26 min 29 s on 8 cores, of which `make test` took 1586 s, and ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the receiver. Two short runs of detector_mismatch and the model at tt shared the machine for about 2 minutes of it. Its CPU time was not recorded. The run before it, on commit f12211e, took 34 min 8 s and 246 CPU-minutes of user and system time (`/usr/bin/time` around `.ci/run`), with three benches that stopped early. The ngspice runs that log their own CPU time added up there to 3933 s for wake, 3118 s for detector_mismatch, 1807 s for the model and 294 s for the agreement bench. These are higher than the table above, because eight jobs and the model's second threads shared the cores and their caches.

On those runs the 30-minute aim on 8 cores was met, with little margin, and on 2 cores we estimated about 125 minutes (about 246 CPU-minutes shared by two cores, plus the serial table build and the Verilator build). That estimate was not run. The largest shares are the wake bench, detector_mismatch and the model.

## Outside CI

These targets are run by hand and each step is timed with `/usr/bin/time` around the whole command, so the figures include signoff's own start-up. Other runs shared the machine while they ran, so the wall times are long for their CPU.

| Target and step | Runs | CPU (s) | Wall (s) |
|---|---|---|---|
| make mismatch, detector step (`JOBS=4`) | 100 detector_mismatch samples at slow | 8349 | 2142 |
| make mismatch, budget step (`JOBS=4`) | 6 blocks of 15 detector_mismatch samples at slow | 7594 | 2058 |
| make mismatch, core step (`JOBS=4`) | 200 cm_mismatch samples at tt on the extracted core (50 s a sample, before cm_mismatch printed every 0.5 ns) | 10086 | 2559 |
| make crossings (`JOBS=3`) | 7 crossings, each with the four wake transients and cm_settle, ota_gain, cm_loop and tia_loop, extracted core | 6448 | 2253 |
| make model | the model bench at tt, slow and fast, no samples | 75 | not timed |
| make datasheet (`JOBS=8`) | the core benches on the schematic at three corners and 30 cm_mismatch samples at tt | not timed | not timed |
