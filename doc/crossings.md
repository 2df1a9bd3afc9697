# Crossings

The locked corners pair slow devices with the low supply, the cold and the high-resistance passives, and fast devices with the high supply, the heat and the low-resistance passives. A real part can see any mix of these. We run the whole receiver and the four core benches at seven crossed conditions, so that a margin that only the pairing of the locked corners protects shows up before sign-off.

## Conditions

| Crossing | Devices | vdda and vddd | Temperature | res and cap | How it is run |
|---|---|---|---|---|---|
| ss_1v08_85c | ss | 1.08 V | 85 C | wcs | corner slow with `--at temp=85` |
| ff_1v32_m40c | ff | 1.32 V | -40 C | bcs | corner fast with `--at temp=-40` |
| ff_1v08_85c | ff | 1.08 V | 85 C | bcs | corner fast with `--at vdd=1.08 --at vddd=1.08` |
| tt_1v08 | tt | 1.08 V | 27 C | typical | corner tt with `--at vdd=1.08 --at vddd=1.08` |
| tt_1v32 | tt | 1.32 V | 27 C | typical | corner tt with `--at vdd=1.32 --at vddd=1.32` |
| tt_passives_wcs | tt | 1.2 V | 27 C | wcs | corner tt_passives_wcs of the generated configuration |
| tt_passives_bcs | tt | 1.2 V | 27 C | bcs | corner tt_passives_bcs of the generated configuration |

The digital supply vddd always follows vdda, as in the locked corners. signoff's `--at` changes supply and temperature but not the passive corners, so scripts/crossings.py writes build/crossings/receiver_crossings.toml. It includes signoff/receiver.toml unchanged and adds the two corners, copied from tt with res and cap taken from the slow and the fast corner. Every cell, bench and row is therefore the project's own, and the extracted core will be used here as soon as signoff/receiver.toml names its layout.

Each crossing runs the wake bench (all four bursts: the early and late 2 uA bursts, the 0.5 uA burst with a crest on the fall of `settle`, and the late 0.5 uA burst after settling) and cm_settle, ota_gain, cm_loop and tia_loop. The rows are judged by signoff against the specification's limits at each crossing. The table takes the value and the verdict from signoff's own output.

## Results

Crossings on commit c92a75177b90, from `make crossings JOBS=3`:

| Figure | Limit | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C | ff, 1.08 V, 85 C | tt, 1.08 V | tt, 1.32 V | tt, passives wcs | tt, passives bcs |
|---|---|---|---|---|---|---|---|---|
| wake.t_wake_2u_ns | at most 2000 ns | 575.8 | 575.7 | 575.8 | 575.8 | 575.8 | 575.8 | 575.8 |
| wake.woke_0u5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake.i_active_ma | at most 0.46 mA at tt | 0.297 | 0.324 | 0.415 | 0.290 | 0.347 | 0.290 | 0.357 |
| cm_settle.cm_error_mv | -20 to 20 mV | -10.65 | -13.34 | -12.61 | -13.64 | -14.12 | -13.40 | -13.96 |
| cm_loop.pm_deg | at least 55 deg | 73.7 | 67.0 | 71.7 | 74.4 | 65.1 | 69.2 | 69.2 |
| ota_gain.dc_gain_db | at least 50 dB | 52.46 | 57.44 | 52.27 | 55.18 | 55.63 | 55.57 | 55.31 |
| tia_loop.pm_deg | at least 50 deg | 60.3 | 57.5 | 58.0 | 58.4 | 59.7 | 60.7 | 57.4 |

Every row is met at every crossing, so there is no miss to explain. Every figure comes from the schematic with estimated wire loads: signoff printed "Schematic of bias, tia_core_open, rectifier, threshold, comparator" for the wake bench and "Schematic of ... bias, tia_core_open" for the core benches. No block is drawn yet.

The specification states the active current at tt only, so the row is judged at tt and the other columns are given for information. All of them are below 0.46 mA anyway.

## Against the locked corners

The core benches were also run at the three locked corners on the same commit, for comparison (664 s of CPU):

```
signoff sim signoff/receiver.toml cm_settle ota_gain cm_loop tia_loop --corner tt,slow,fast -j 2 --out build/crossings/nominal
```

| Figure | tt | slow | fast | Worst crossing |
|---|---|---|---|---|
| cm_settle.cm_error_mv | -14.01 | -12.95 | -12.93 | -14.12 (tt, 1.32 V) |
| cm_loop.pm_deg | 68.9 | 87.1 | 65.2 | 65.1 (tt, 1.32 V) |
| ota_gain.dc_gain_db | 55.44 | 56.85 | 51.21 | 52.27 (ff, 1.08 V, 85 C) |
| tia_loop.pm_deg | 59.1 | 58.8 | 59.5 | 57.4 (tt, passives bcs) |

The locked fast corner stays the worst case for the OTA gain, and on the common-mode error and the common-mode margin the worst crossing lies within 0.12 mV and 0.12 deg of the worst locked corner. The differential margin is the one figure that a crossing lowers below every locked corner, by 1.4 deg, still 7.4 deg inside its row. The wake bench was not run at the locked corners on this commit.

## Margins

- The OTA gain is the closest figure, 52.3 dB at ff, 1.08 V, 85 C and 52.5 dB at ss, 1.08 V, 85 C. Temperature moves it most: it reads 57.4 dB at ff, -40 C and 55.2 to 55.6 dB at 27 C. At ss, 1.08 V, 85 C the tail keeps 241 mV of Vds against a Vdsat of 171 mV with no photocurrent (`ota_gain.tail_vds_0u_mv` and `tail_vdsat_0u_mv`), the least headroom of all crossings.
- The common-mode error lies between -10.6 and -14.1 mV, at least 5.9 mV inside its row. It is largest at tt with 1.32 V.
- The common-mode loop margin is smallest at tt, 1.32 V (65.1 deg), where the crossover moves up to 76.9 MHz from 56.0 MHz at 1.08 V. The differential margin is smallest with bcs passives (57.4 deg), where the crossover is 26.8 MHz against 22.2 MHz with wcs passives.
- The wake time is set by the sequencer (the first cycle on which `wake` may rise after the early burst), so it does not move with the conditions. The late 2 uA burst wakes the receiver 142 to 202 ns after it starts.

## Command and CPU

```
make crossings JOBS=3
```

It runs one `signoff sim` a crossing and bench group, three at a time, each on one core with the wake bench's four transients one after another (WAKE_JOBS=1), and prints the table with every figure that the benches printed. The table and the commit it ran on are written to build/crossings/table.md. The target fails when signoff reports an error, when a row has no value or when a line of its output cannot be read.

The run above took 6608 s of CPU (2284 s wall on three cores).

The core's new sizes and its layout will change these figures. The target needs no change for them, since it takes its cells, benches and rows from signoff/receiver.toml, and once that file names the core's layout every bench that uses tia_core_open simulates the extracted core. The table must then be taken again.
