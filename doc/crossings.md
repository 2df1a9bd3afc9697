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

The digital supply vddd always follows vdda, as in the locked corners. signoff's `--at` changes supply and temperature but not the passive corners, so scripts/crossings.py writes build/crossings/receiver_crossings.toml. It includes signoff/receiver.toml unchanged and adds the two corners, copied from tt with res and cap taken from the slow and the fast corner. Every cell, bench and row is therefore the project's own, and every bench that uses tia_core_open simulates the extracted core, as signoff/receiver.toml names its layout.

Each crossing runs the wake bench (all four bursts: the early and late 2 uA bursts, the 0.5 uA burst with a crest on the fall of `settle`, and the late 0.5 uA burst after settling) and cm_settle, ota_gain, cm_loop and tia_loop. The rows are judged by signoff against the specification's limits at each crossing. The table takes the value and the verdict from signoff's own output.

## Results

Crossings on commit 5b5ad76, from `make crossings JOBS=3`:

| Figure | Limit | ss, 1.08 V, 85 C | ff, 1.32 V, -40 C | ff, 1.08 V, 85 C | tt, 1.08 V | tt, 1.32 V | tt, passives wcs | tt, passives bcs |
|---|---|---|---|---|---|---|---|---|
| wake.t_wake_2u_ns | at most 2000 ns | 575.8 | 575.7 | 575.8 | 575.8 | 575.7 | 575.8 | 575.8 |
| wake.woke_0u5 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake.i_active_ma | at most 0.46 mA at tt | 0.265 | 0.355 | 0.342 | 0.281 | 0.332 | 0.279 | 0.343 |
| cm_settle.cm_error_mv | -20 to 20 mV | 11.96 | -2.90 | 5.64 | 4.80 | 1.62 | 3.74 | 2.16 |
| cm_loop.pm_deg | at least 55 deg | 75.6 | 62.0 | 74.4 | 74.2 | 64.8 | 70.0 | 68.3 |
| ota_gain.dc_gain_db | at least 50 dB | 53.40 | 57.78 | 53.21 | 55.30 | 55.80 | 55.63 | 55.57 |
| tia_loop.pm_deg | at least 50 deg | 60.4 | 60.5 | 56.9 | 59.6 | 61.0 | 62.1 | 58.6 |

Every row is met at every crossing, so there is no miss to explain. The core benches and the wake bench simulate the extracted core (build/extracted/tia_core_open_reduced.spice from `make extract`). signoff printed "Schematic of bias, rectifier, threshold, comparator" for the wake bench, so every other block is the schematic with estimated wire loads.

The specification states the active current at tt only, so the row is judged at tt and the other columns are given for information. All of them are below 0.46 mA anyway.

The design targets that the core was sized for before it was drawn (OTA DC loop gain of at least 53 dB, common-mode margin of at least 60 deg, TIA margin of at least 55 deg and a common-mode error within 15 mV) also hold at every crossing. The closest are the OTA gain at ff, 1.08 V, 85 C (53.21 dB) and the common-mode error at ss, 1.08 V, 85 C (11.96 mV).

## Against the locked corners

The same rows at the three locked corners come from `bash .ci/run` on commit f34dfee, whose core benches simulate the same extraction (no core file changed between the two commits):

| Figure | tt | slow | fast | Worst crossing |
|---|---|---|---|---|
| cm_settle.cm_error_mv | 3.07 | 7.50 | 3.41 | 11.96 (ss, 1.08 V, 85 C) |
| cm_loop.pm_deg | 68.8 | 87.1 | 68.1 | 62.0 (ff, 1.32 V, -40 C) |
| ota_gain.dc_gain_db | 55.60 | 57.69 | 53.48 | 53.21 (ff, 1.08 V, 85 C) |
| tia_loop.pm_deg | 60.4 | 63.3 | 58.1 | 56.9 (ff, 1.08 V, 85 C) |

Every core figure is worst at some crossing rather than at a locked corner. The common-mode margin loses most, 6.1 deg below the locked fast corner at ff with the high supply and the cold, where the loop crosses over at 53.6 MHz. The common-mode error grows by 4.5 mV at ss with the low supply and the heat, the TIA margin falls 1.2 deg and the OTA gain 0.3 dB. Each of them still meets its row and the design target of the core.

## Margins

- The OTA gain is the closest figure, 53.2 dB at ff, 1.08 V, 85 C and 53.4 dB at ss, 1.08 V, 85 C. Heat and the low supply move it most: it reads 57.8 dB at ff, -40 C and 55.3 to 55.8 dB at 27 C. At ss, 1.08 V, 85 C and at tt, 1.08 V the tail keeps 274 to 275 mV of Vds with no photocurrent (`ota_gain.tail_vds_0u_mv`), the least of all crossings.
- The common-mode error lies between -2.9 and 12.0 mV. It is largest at ss, 1.08 V, 85 C, 8 mV inside its row.
- The common-mode loop margin is smallest at ff, 1.32 V, -40 C (62.0 deg), where the crossover moves up to 53.6 MHz, against 24.7 MHz at ss, 1.08 V, 85 C. The differential margin is smallest at ff, 1.08 V, 85 C (56.9 deg, crossover 20.4 MHz).
- The wake time is set by the sequencer (the first cycle on which `wake` may rise after the early burst), so it does not move with the conditions. The late 2 uA burst wakes the receiver 142 to 202 ns after it starts.

## Command and CPU

```
make crossings JOBS=3
```

It runs one `signoff sim` a crossing and bench group, three at a time, each on one core with the wake bench's four transients one after another (WAKE_JOBS=1), and prints the table with every figure that the benches printed. The table and the commit it ran on are written to build/crossings/table.md. The target fails when signoff reports an error, when a row has no value or when a line of its output cannot be read.

The run above took 6448 s of CPU (2253 s wall on three cores, with other runs on the machine).
