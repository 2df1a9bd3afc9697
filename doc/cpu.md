# CPU time

Each bench was timed at the typical corner with `/usr/bin/time` around `signoff sim signoff/receiver.toml BENCH --corner tt`, one after another on the benches and circuits of commit 6da650b, while at most three other single-thread jobs ran on the eight cores (`make cpu` repeats this for the plain benches). The figures are user plus system seconds of the whole command, so they include signoff's own start-up of about a second. The wake bench ran its four transients one at a time (`WAKE_JOBS=1`), and its figure is the sum of the four. Every core bench, the wake and powerdown benches, the model and the agreement bench simulate the extracted core.

| Bench | CPU at tt (s) | Runs in a full sign-off | CPU in a full sign-off (s) |
|---|---|---|---|
| wake (four receiver transients) | 477 | 3 corners | about 1431 |
| powerdown | 92 | 1 (fast) | 92 |
| detector | 125 | 3 | 375 |
| detector_mismatch, a sample | 75 | 10 samples at 3 corners | about 2250 |
| mean_step | 42 | 3 | 126 |
| rectifier_cm | 24 | 3 | 72 |
| cm_settle | 34 | 3 | 102 |
| cm_loop | 6 | 3 | 18 |
| ota_gain | 134 | 3 | 402 |
| tia_loop | 4 | 3 | 12 |
| noise | 3 | 3 | 9 |
| cm_mismatch, a sample | 33 | 30 samples at tt | about 990 |
| startup | 6 | 3, and 3 more for the bias_startup fault | 36 |
| threshold | 8 | 3 | 24 |
| model, a run | 18 | 3 nominal, 8 samples at 3 corners, and 3 more for the threshold_order fault | 540 |
| agreement (two transistor runs and a model run) | 200 | 1 | 200 |
| flow (ORFS, both Liberty corners) | 65 | 1 | 65 |
| sequencer (Verilator build and Icarus) | 45 | 1, and 1 more for the one_detection_wake fault | 90 |
| Total | | | about 6834 (114 CPU-minutes) |

The four wake transients simulate 7.8 us in all: the runs that start at power-up 2.07 us each, the late 0.5 uA run 2.73 us, and the late 2 uA run about 0.94 us, because it now ends once `wake` is up. That is 61 s of CPU per simulated microsecond with the extracted core, or 147 s for 2.4 us, inside the 3 CPU-minute budget, and the wake bench takes about 8 CPU-minutes a corner against the budget of 12. The model ran its nominal run and the false_wake row's 8 samples at tt in parallel, 159 s in all, or about 18 s a run (23 to 27 s a run alone, Model of errors and noise note). The agreement bench stays inside its 10 CPU-minutes with two transistor runs, and four runs, its limit, would take about 7 minutes.

## Whole runs

`bash .ci/run` on a clean clone of commit 6da650b with an empty HOME took 17 min 9 s on 8 cores, of which `make test` took 1024 s, with 131.5 CPU-minutes of user and system time in all. Both configurations ended in SIGNOFF PASS. The machine ran nothing else during that run. The sum of the table above is below the whole, because the whole also holds the table sweeps, the sizing, the Verilator build, the core's drawing, extraction, DRC and LVS, the model's fault reruns, and the contention of eight jobs on a machine whose cores share their caches.

On 2 cores we estimate about 70 minutes (131.5 CPU-minutes shared by two cores, plus the serial table build and the Verilator build), inside the 90-minute budget. That estimate was not run.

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
