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

Every figure below was printed by `signoff run signoff/receiver.toml` in `bash .ci/run` on a clean clone of commit 64cba9e (bench named in the first column), on the kit's models at the corner given (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C). The TIA core (OTA, both CMFB paths, Rf, Cf and the input reset) is drawn, and the rows of the core, the whole receiver, the model and detector_mismatch simulate its extracted layout, with capacitance, through build/extracted/tia_core_open_reduced.spice (`make extract`). signoff's table calls these rows schematic, which is wrong for the core (pending row tool-extraction-label), so `make signoff` checks each such bench's netlist itself. The bias, rectifier, threshold string and comparator are schematics with junction areas and estimated wire loads, and cm_steady simulates the core's schematic, as the specification's mismatch row names it (`make steady` runs it on the extraction, the TIA core note). Every whole-receiver bench starts from a sleeping operating point. The drawn core passes signoff's drc, lvs and its cm_loop row alone in signoff/core.toml, which ends in SIGNOFF PASS. The receiver ends in SIGNOFF OPEN: every locked row is met, and two project rows are not, both listed in signoff/pending. The comparator's own 3 sigma offset of 8 mV moves the detection threshold by more than 10% at tt and fast, and the threshold's 3 sigma band over 10 samples reaches below 0.5 uA p-p at slow.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wake of a 2 uA p-p burst, worse of two timings, from burst start, from a sleeping operating point (wake.t_wake_2u_ns) | at most 2000 ns | 575.8 | 575.8 | 575.7 |
| Wake by a 0.5 uA p-p burst in either of two runs (wake.woke_0u5) | 0 | 0 | 0 | 0 |
| Active vdda current of the analog blocks (wake.i_active_ma) | at most 0.46 mA at tt | 0.315 | - | - |
| vdda current 1 us into power-down (powerdown.i_pd_ua) | at most 2 uA at fast | - | - | 0.801 |
| Output common-mode error 300 ns after release, extracted core (cm_settle.cm_error_mv) | -20 to 20 mV | -4.635 | 5.239 | -5.845 |
| Common-mode loop phase margin, SC path in hold, extracted core (cm_loop.pm_deg) | at least 55 deg | 72.0 | 66.6 | 77.8 |
| Output common-mode error under mismatch, 3 sigma band of 30 samples, extracted core (cm_mismatch.cm_error_mv) | -15 to 15 mV | -8.298 to 1.28 | - | - |
| OTA DC loop gain with clocks and photodiode, extracted core (ota_gain.dc_gain_db) | at least 50 dB | 53.9 | 56.3 | 52.2 |
| Differential TIA loop phase margin, extracted core (tia_loop.pm_deg) | at least 50 deg | 60.6 | 63.6 | 58.3 |
| Bias start-up, worst of four cases (startup.t_start_ns) | at most 100 ns | 31.8 | 48.2 | 28.6 |
| Input noise over 1 to 20 MHz, a .noise estimate with the SC path held, extracted core (noise.in_rms_na) | at most 20 nA, stretch | 4.004 | 3.371 | 4.505 |
| Model against the whole receiver's threshold on transistors (agreement.threshold_error_pct) | at most 15% at tt | 1.244 | - | - |
| Model false wakes with no light, 8 mismatch samples a corner (model.false_wakes_ppm) | at most 1 per million strobes, stretch | 0 | 0 | 0 |
| Common-mode loop margin under mismatch, 3 sigma band of 30 samples, extracted core (cm_loop.pm_deg) | at least 55 deg (project row) | - | 60.4 to 72.6 | 73.3 to 82.1 |
| Output common-mode error under mismatch, 3 sigma band of 24 samples at slow and 8 at fast, extracted core (cm_settle.cm_error_mv) | -20 to 20 mV (project row) | - | -3.587 to 13.35 | -17.49 to 5.23 |
| Output common-mode error 300 ns after the first release, 6 us after a cold power-up, extracted core (cm_powerup.cm_error_mv) | -20 to 20 mV (project row) | -2.181 | 11.96 | -4.636 |
| Dark env - env_ref at the first counted strobe after a long sleep, against 1.5 us later (wake.settle_dark_mv) | at most 5 mV (project row) | 0.904 | 2.327 | 2.330 |
| env - env_ref at the first counted strobe, 2 uA p-p from a long sleep (wake.margin_2u_mv) | at least 8 mV (project row) | 23.7 | 75.8 | 17.3 |
| Dark cycle, sleep, 2 uA p-p cycle that wakes, duty rise that clears wake (wake.cycles_ok) | 1 (project row) | 1 | 1 | 1 |
| Output common-mode error with the SC path at its own steady state, schematic core under mismatch, 3 sigma band of 8 samples at tt and slow and 30 at fast (cm_steady.cm_error_mv) | -15 to 15 mV (project rows) | -1.268 to 2.958 | -5.404 to -1.746 | 0.088 to 10.93 |
| Comparator offset alone, 3 sigma band of 30 samples (comparator_offset.offset_mv) | -8 to 8 mV (project row) | -5.568 to 5.863 | -4.964 to 5.617 | -7.044 to 7.025 |
| Threshold shift for the comparator's 3 sigma offset of 8 mV (detector.threshold_shift_pct) | at most 10% (project row, unmet) | 12.2 | 9.893 | 17.3 |
| Common mode into env - env_ref (rectifier_cm.cm_gain) | at most 0.1 (project row) | 0.0498 | 0.0712 | 0.0706 |
| Detections of a 0.5 uA p-p burst after settling, no blanking (mean_step.detections_0u5) | 0 (project row) | 0 | 0 | 0 |
| Detection threshold under mismatch through the extracted core's abs(Z_T), 3 sigma band of 10 samples (detector_mismatch.threshold_ua_pp) | 0.5 to 2 uA p-p (project row, unmet at slow) | 0.509 to 1.414 | 0.432 to 1.353 | 0.595 to 1.657 |
| Model detection threshold at the nominal code, from block runs (model.threshold_ua_pp) | 0.71 to 1.41 uA p-p (project row) | 0.978 | 0.897 | 1.141 |
| Model detection threshold under mismatch, 3 sigma band of 30 samples (model.threshold_ua_pp) | 0.5 to 2 uA p-p (project row) | 0.580 to 1.368 | 0.505 to 1.300 | 0.689 to 1.581 |
| Threshold switch error at code 0 (threshold.vt_switch_error_pct) | at most 3% (project row) | 0.776 | 1.954 | 0.113 |
| Threshold spread over string common modes (threshold.vt_cm_spread_pct) | at most 2% (project row) | 0.123 | 0.809 | 0.303 |
| Sequencer bench: checks, failures, unknown outputs after reset (sequencer) | at least 200, 0, 0 | 249290, 0, 0 | - | - |
| Sequencer through the stock flow: violations, worst setup and hold slack over slow and fast, derate (flow) | 0, at least 0 ns, at least 0 ns, at least 5% | 0, 1.645, 0.102, 5 | - | - |

A dash marks a corner at which the row is not judged and the bench is not run. The core's rows on the schematic beside the extraction are in the TIA core note (Results). The datasheet (doc/datasheet.md, from `make datasheet`) was last generated from CI on commit 6da650b and has not been generated again for this design. With 100 samples at slow, outside CI, the former design's threshold band reached below 0.5 uA p-p (0.485 to 1.524 uA p-p, the Mismatch note), and `make mismatch` has not been run on this design.

![Early 2 uA p-p burst at tt: TIA output, envelopes, strobe and wake](doc/datasheet_wake.png)

The plot is the early 2 uA run of the wake bench at tt in CI on commit 6da650b, with the extracted core of that commit and an awake operating point, drawn by `make datasheet`. The TIA output stays near its reset level while `cmrst` holds the inputs at `vref`, the envelopes start from vdda after power-down, and `wake` rises on the 25th clock after `pd` falls, the first cycle the sequencer allows. What is not met is listed in signoff/pending with its reason, and CI prints that list.

![Drawn TIA core](doc/core_layout.png)

## Changes from the plan

- The sinks of the folded cascode are split 75/10 uA between the switched-capacitor and continuous-time paths, not 70/30. With 70/30 the CT path (200 uS into 10 kohm) crossed near 170 MHz, beyond the folding-node and `cmc_ct` poles.
- The OTA and the CT cell take flat (PTAT plus CTAT) references, the SC sinks are L 4 um, and the common-mode sense legs are 4.4 Mohm. With PTAT references the OTA's NMOS cascode left saturation at fast, 85 C with 1 uA of mean photocurrent, and the gain fell to 50.5 dB (the TIA core note).
- The switched-capacitor path samples on 15 fF, not 500 fF, because a 500 fF capacitor refreshed at 50 MHz loads each output with 40 kohm. 15 fF holds the path's own steady-state error to about 2 mV at fast, where 5 fF left 5.2 mV and put the 3 sigma band under mismatch above the 15 mV row (the TIA core note, Switched-capacitor path steady state).
- `vbn` comes from a cascoded replica of the SC-side sink inside the OTA, and the sequencer has a new output `cmrst` that keeps the hold capacitors reset for 6 cycles after `pd` falls, while the bias comes up.
- The threshold is 27 mV at the nominal code, not the ideal 32 mV, because the soft maximum of the detector pair and the preamp's compression make a tone's envelope smaller than (2/pi) of its amplitude.
- Every sequencer output also follows the level of `rst_n`, so the outputs are known while reset is asserted even before the first clock.
- The CT sinks carry a designed 2.5 uA each. The CT drive reaches their gates through a 2 pF coupling pair, and their DC level comes from diode copies of the sinks, so the SC path alone sets the DC common mode and mismatch no longer moves the CT share (the TIA core note, Continuous-time path share).
- `pd`, `cmrst` and `settle` reach the analog blocks through kit NAND cells that also assert them while `duty` is low, so the receiver sleeps from its operating point and from the instant that `duty` falls.
- After power-up the first release of `pd` must come at least 6 us after `vdda` and `vref` reach their levels, because the CT sense node charges through its 4.4 Mohm legs from 0 V (the receiver note's port table, and the TIA core note, Power-up).
- The rectifier precharges its mean node, `vb`, each end of the threshold string and both filters from a gated second `vb` leg while `settle` is high and `pd` is low, so both chains start from their settled levels after a long sleep (the rectifier note).
- The rectifier's tail units are L 4 um in four fingers and the comparator's input pair is 1.5 um2 a side behind a narrow tail, to cut the offsets that set the detection threshold (the Mismatch note and the comparator note).

Block notes in doc/ give the operating points and the figures behind each size, the Design failures note the failures met on the way, the Design review the review findings and the runs that cover them, the Mismatch note the threshold and common-mode spread with a budget by block, the Crossings note the runs at crossed conditions, the Model of errors and noise note the model and its block runs, the Model agreement note the transistor threshold search of the model agreement bench, the CPU time note the CPU time of each bench, and the datasheet (doc/datasheet.md, generated) every row with its margin and the main curves.

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its d_cosim libraries for Icarus, Icarus Verilog 13, Verilator, KLayout with its Python module, Magic, netgen, Yosys with its built-in `read_slang`, OpenROAD, the ORFS flow under `FLOW_HOME` and `signoff`, the sign-off command installed on the machine. Python packages (gdstk among them) are in requirements.txt. `.ci/run` checks each of them.

```
make wake AMP=2u CORNER=tt      # one whole-receiver burst (AMP 2u or 0u5, CORNER tt, slow or fast)
make test                       # the project's tests, then signoff run on every configuration in signoff/
```

`make wake` draws and extracts the core (`make extract`) and simulates that extraction with the other blocks' schematics (it builds its own netlists without signoff). It prints which core netlist it ran, the wake time, whether the receiver woke and the active current, and writes a plot of the TIA output, the envelope, the strobe and `wake` to build/wake_CORNER_AMP.png. `make test` rebuilds the design tables, the sizes and the sequencer first. Only a last line of SIGNOFF PASS from `signoff` signs the design off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Other targets: `make tables` sweeps the sg13_lv devices and the kit inverter and rewrites tables/, and `make size` turns each block's targets in sizing/ into netlist/sizes.spice. Both files are generated and committed, and signoff checks that they equal a fresh build. `make gds` draws the core into build/gds/tia_core_open.gds from the current sizes, `make extract` has signoff extract it and merges the parallel fingers of each device into build/extracted/tia_core_open_reduced.spice, which the receiver's benches simulate, `make core-gds` adds the kit's DRC and LVS decks and a Magic extraction under build/core/, and `make core-png` redraws doc/core_layout.png. `make flow` runs the sequencer through the stock ORFS flow in `$FLOW_HOME` under build/flow and prints the `flow` bench's figures and its CPU time, and `make flow-png` redraws doc/sequencer_layout.png from that run. `make model` runs the model of errors and noise at tt, slow and fast without mismatch samples and prints the parameters that it took from its block runs with its figures (the Model of errors and noise note).

`make datasheet`, after `make signoff`, runs the core benches on the schematic and writes doc/datasheet.md and its curves from both runs.

Four targets run outside CI, with `JOBS` cores. `make op` prints the operating points of the core, the bias and the rectifier on the schematic. `make steady` runs cm_steady on the extracted core with the samples of its rows. `make mismatch` runs detector_mismatch at slow and at fast and cm_mismatch at tt with more samples than their rows draw, splits the threshold's spread by block and redraws the histograms in doc/. `make crossings` runs the whole receiver and the core benches at crossed supply, temperature and passive corners and writes one table to build/crossings/table.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the generated sizes.spice |
| layout/ | the core's layout script, its picture script and its Magic extraction script |
| sizing/ | each block's sizing targets for `make size` |
| scripts/ | the table and sizing scripts, the finger merge of `make extract`, the scripts of `make mismatch` and `make crossings`, and the datasheet generator |
| rtl/ | the sequencer |
| flow/ | the sequencer's ORFS configuration, constraint, hooks and picture script |
| model/ | the Python model of errors and noise, its block runs and the `model` bench's entry |
| benches/ | ngspice decks, bench parts, and the wake and agreement scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tables/ | gm/ID, resistor and inverter tables from `make tables` |
| doc/ | block notes, design review, failures and CPU times |
| tests/ | pytest tests of the measurement code, test cases and planted faults |
