# CPU time

Each bench was timed at the typical corner with `/usr/bin/time` around `signoff sim signoff/receiver.toml BENCH --corner tt`, one ngspice thread a run (`make cpu` repeats this for the plain benches). The figures are user plus system seconds of the whole command, so they include signoff's own start-up of about a second. The wake bench runs its four transients two at a time, and its figure is the sum of the four.

| Bench | CPU at tt (s) | Runs in a full sign-off | CPU in a full sign-off (s) |
|---|---|---|---|
| wake (four receiver transients) | 464 | 3 corners | about 1390 |
| powerdown | 65 | 3 | 195 |
| detector | 107 | 3 | 320 |
| detector_mismatch, a sample | 65 | 10 samples at 3 corners | about 1950 |
| mean_step | 38 | 3 | 115 |
| rectifier_cm | 21 | 3 | 63 |
| cm_settle | 24 | 3 | 72 |
| cm_loop | 3 | 3 | 9 |
| ota_gain | 137 | 3 | 410 |
| tia_loop | 2 | 3 | 6 |
| noise | 2 | 3 | 6 |
| cm_mismatch, a sample | 26 | 30 samples at tt | 790 |
| startup | 5 | 3, and 3 more for the bias_startup fault | 30 |
| threshold | 4 | 3 | 12 |
| sequencer (Verilator build and Icarus) | 53 | 1, and 1 more for the one_detection_wake fault | 105 |
| Total | | | about 5470 (91 CPU-minutes) |

One receiver transient takes 100 to 130 s: the runs that start at power-up simulate 2.07 us, and the late-burst runs 2.73 us, because their bursts start 200 ns after the first counted strobe and are watched for 2 us. Scaled to 2.4 us this is about 115 s, inside the 3 CPU-minute budget, and the wake bench takes about 8 CPU-minutes a corner against the budget of 12.

## Whole runs

`bash .ci/run` on a clean clone with an empty HOME took 12 min 12 s on 8 cores, of which `make test` took 728 s, with 92 CPU-minutes of user time in all. The longest single job is a wake corner (about 4.5 minutes with its runs two at a time), so more cores would gain little. On 2 cores we estimate about 50 minutes (the 92 CPU-minutes shared by two cores, plus the serial table build and the Verilator build), inside the 90-minute budget. That estimate was not run.

## Outside CI

These targets are run by hand with `JOBS=3`, and each step is timed with `/usr/bin/time` around the whole command, so the figures include signoff's own start-up. The machine was shared with other work while they ran, so the wall times are long for their CPU.

| Target and step | Runs | CPU (s) | Wall (s) |
|---|---|---|---|
| make mismatch, detector step | 100 detector_mismatch samples at slow (98 s a sample) | 9830 | 3320 |
| make mismatch, budget step | 6 blocks of 15 detector_mismatch samples at slow | 9782 | 3316 |
| make mismatch, core step | 3 cm_mismatch samples at tt (40 s a sample) | 121 | 45 |
| make crossings | 7 crossings, each with the four wake transients and cm_settle, ota_gain, cm_loop and tia_loop | 6608 | 2284 |
| make wake AMP=2u CORNER=tt | one receiver transient, for the plot | 134 | 133 |

The core step with its 200 samples will take about 8000 s of CPU at 40 s a sample, so `make mismatch` as a whole takes about 27600 s (7.7 CPU-hours), or about 2.6 hours on three cores.
