# cumulus-wake

cumulus-wake is an optical signal-detect wake-up receiver for the idle mode of an optical-link transceiver, on IHP SG13G2 with the 1.2 V sg13_lv devices. A duty-cycle pulse powers it up, it settles within 300 ns, and it raises `wake` when the photodiode delivers a 10 MHz tone of 2 uA peak to peak on a mean of half that swing. A 0.5 uA tone must not wake it.

The signal path is a resistive-feedback TIA on a fully differential PMOS-input folded-cascode OTA with hybrid common-mode feedback, an AC-coupled full-wave envelope detector with a replica chain for the threshold, and a strobed StrongARM comparator. A beta-multiplier bias feeds every block, and a SystemVerilog sequencer handles power-up, settling, blanking and the wake decision.

```
 photodiode            tia_core                                 rectifier                          comparator
 Ipd || 200 fF -> inp +-----------------------+ outp -||- preamp -> full-wave pair -> RC -> env ----+-----------+
 dummy 200 fF  -> inn | ota, Rf 100k rppd, Cf | outn -||- (signal chain)                          | StrongARM | det
                      | cmfb_ct + cmfb_sc     |           replica preamp -> pair -> RC -> env_ref -+ + SR latch +----> sequencer -> wake
                      +-----------------------+                 ^ vthp - vthn = I_thr R(code)      +-----------+
 bias: beta multiplier + CTAT branch, start-up, pd          threshold: gated rppd string, pins thr0..thr2
 phi1/phi2 (50 MHz, bench) -> cmfb_sc                       pd, cmrst, settle, strobe: sequencer (d_cosim) through kit cells
```

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, on the kit's models at the corner given (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C). Each was printed by `signoff run signoff/receiver.toml` (bench named in the first column). The core is drawn and signed off alone in signoff/core.toml (doc/core.md, Layout), but the receiver's configuration does not simulate its extraction yet, so no figure below comes from an extracted layout.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wake of a 2 uA p-p burst, worse of two timings, from burst start (wake.t_wake_2u_ns) | at most 2000 ns | 575.8 | 575.8 | 575.7 |
| Wake by a 0.5 uA p-p burst in either of two runs (wake.woke_0u5) | 0 | 0 | 0 | 0 |
| Active vdda current of the analog blocks (wake.i_active_ma) | at most 0.46 mA at tt | 0.320 | 0.188 | 0.482 |
| vdda current 1 us into power-down (powerdown.i_pd_ua) | at most 2 uA at fast | - | - | 0.63 |
| Output common-mode error 300 ns after release (cm_settle.cm_error_mv) | -20 to 20 mV | -10.0 | -10.9 | -8.1 |
| Common-mode loop phase margin, SC path in hold (cm_loop.pm_deg) | at least 55 deg | 64.9 | 76.9 | 63.5 |
| Output common-mode error under mismatch, 3 sigma band of 30 samples (cm_mismatch.cm_error_mv) | -15 to 15 mV | -8.9 to 7.4 | - | - |
| OTA DC loop gain with clocks and photodiode (ota_gain.dc_gain_db) | at least 50 dB | 54.5 | 55.8 | 50.5 |
| Differential TIA loop phase margin (tia_loop.pm_deg) | at least 50 deg | 58.2 | 57.9 | 58.6 |
| Bias start-up, worst of four cases (startup.t_start_ns) | at most 100 ns | 21.7 | 41.9 | 21.8 |
| Input noise over 1 to 20 MHz, a .noise estimate with the SC path held (noise.in_rms_na) | at most 20 nA, stretch | 3.94 | 3.54 | 4.30 |
| Sequencer bench: checks, failures, unknown outputs after reset (sequencer) | at least 200, 0, 0 | 249290, 0, 0 | - | - |
| Threshold shift for a 3 mV comparator offset (detector.threshold_shift_pct) | at most 10% (project row) | 3.9 | 3.5 | 6.2 |
| Common mode into env - env_ref (rectifier_cm.cm_gain) | at most 0.1 (project row) | 0.043 | 0.040 | 0.064 |
| Detections of a 0.5 uA p-p burst after settling, no blanking (mean_step.detections_0u5) | 0 (project row) | 0 | 0 | 0 |
| Detection threshold under mismatch, 3 sigma band of 10 samples (detector_mismatch.threshold_ua_pp) | 0.5 to 2 uA p-p (project row) | 0.70 to 1.51 | 0.62 to 1.50 | 0.77 to 1.61 |

A dash marks a corner at which the row is not judged and the bench is not run.

![Early 2 uA p-p burst at tt: TIA output, envelopes, strobe and wake](doc/wake_tt_2u.png)

The plot is the early 2 uA run at tt from `make wake AMP=2u CORNER=tt`. The TIA output stays at zero while `cmrst` holds the inputs at `vref`, the envelopes start from vdda after power-down, and `wake` rises on the 25th clock after `pd` falls, the first cycle the sequencer allows. The model rows and the stock-flow rows are not built yet, and the receiver's benches do not use the drawn core yet. They are listed in signoff/pending with their reasons, and CI prints that list.

## Changes from the plan

- The sinks of the folded cascode are split 90/10 between the switched-capacitor and continuous-time paths, not 70/30. With 70/30 the CT path (200 uS into 10 kohm) crossed near 170 MHz, beyond the folding-node and `cmc_ct` poles.
- The switched-capacitor path samples on 5 fF, not 500 fF, because a 500 fF capacitor refreshed at 50 MHz loads each output with 40 kohm.
- `vbn` comes from a cascoded replica of the SC-side sink inside the OTA, and the sequencer has a new output `cmrst` that keeps the hold capacitors reset for 6 cycles after `pd` falls, while the bias comes up.
- The threshold is 27 mV at the nominal code, not the ideal 32 mV, because the soft maximum of the detector pair and the preamp's compression make a tone's envelope smaller than (2/pi) of its amplitude.
- Every sequencer output also follows the level of `rst_n`, so the outputs are known while reset is asserted even before the first clock.

Block notes in doc/ give the operating points and the figures behind each size, doc/failures.md the failures met on the way, doc/design_review.rst the review findings and the runs that cover them, doc/mismatch.md the threshold and common-mode spread with a budget by block, doc/crossings.md the runs at crossed conditions, and doc/cpu.md the CPU time of each bench.

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog 13 and `signoff`, the sign-off command installed on the machine. Python packages are in requirements.txt.

```
make wake AMP=2u CORNER=tt      # one whole-receiver burst (AMP 2u or 0u5, CORNER tt, slow or fast)
make test                       # the project's tests, then signoff run on every configuration in signoff/
```

`make wake` prints the wake time, whether the receiver woke and the active current, and writes a plot of the TIA output, the envelope, the strobe and `wake` to build/wake_CORNER_AMP.png. `make test` rebuilds the design tables, the sizes and the sequencer first. Only a last line of SIGNOFF PASS from `signoff` signs the design off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Other targets: `make tables` sweeps the sg13_lv devices and the kit inverter and rewrites tables/, and `make size` turns each block's targets in sizing/ into netlist/sizes.spice. Both files are generated and committed, and signoff checks that they equal a fresh build. `make gds` draws the core into build/gds/tia_core_open.gds from the current sizes, `make core-gds` adds the kit's DRC and LVS decks and a Magic extraction under build/core/, and `make core-png` redraws doc/core_layout.png.

Two targets run outside CI, with `JOBS` cores. `make mismatch` runs detector_mismatch at slow and cm_mismatch at tt with more samples than their rows draw, splits the threshold's spread by block and redraws the histograms in doc/. `make crossings` runs the whole receiver and the core benches at crossed supply, temperature and passive corners and writes one table to build/crossings/table.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the generated sizes.spice |
| layout/ | the core's layout script, its picture script and its Magic extraction script |
| sizing/ | each block's sizing targets for `make size` |
| rtl/ | the sequencer |
| benches/ | ngspice decks, bench parts and the wake script |
| signoff/ | the configuration, the locked limits and the pending list |
| tables/ | gm/ID, resistor and inverter tables from `make tables` |
| doc/ | block notes, design review, failures and CPU times |
| tests/ | pytest tests of the measurement code, test cases and planted faults |
