Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run). Findings R1 to R9 came from that round. C1 to C4 came from a second reading of the revised plan, in which nothing was simulated, and each was then run here on the shortest bench that shows it. L1 to L5 came from a reading of the plan for the drawn core, the model and the flow against the first cut, and V1 to V7 from a review of the first cut itself. M1 to M4 came from runs of the landed receiver over mismatch, from a real sleep and under steady light, with fixed seeds on the extracted core. Each row names the run that covers it and what that run gave. Figures in rows R1 to C4 come from the schematic with estimated wire loads unless a row says otherwise, and those in rows L and V say whether they come from the schematic or the extracted core, and each names its command (``signoff sim signoff/receiver.toml BENCH --corner CORNER``, shortened here to the bench and corner).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R1
     - Read as the voltage-driven gain, with Rf, a 500 kohm rhigh sense and 500 fF sampling capacitors loading each output, the OTA gain falls to 30 to 49 dB.
     - high
     - The row's figure is the DC loop gain of the TIA with both CMFB paths running and the photodiode model attached. Rsense 2.2 Mohm, Cs 5 fF, gm about 1.4 mS per input device.
     - ota_gain with clocks running: DC loop gain 54.5, 55.8 and 50.5 dB at tt, slow and fast, with the bias block's currents. The row (50 dB) is met, the 56 dB budget at fast is not. Voltage-driven gain, for information: 41.0, 40.1 and 41.1 dB.
   * - R2
     - With photocurrent pushed into ``inp`` the input common mode rises to about 0.56 V and the tail leaves saturation at slow.
     - high
     - The photodiode model draws its current out of ``inp``, so the inputs sit between 0.34 and 0.45 V.
     - ota_gain prints the tail's Vds and Vdsat at 0, 1 and 2 uA: tail Vds against Vdsat at 0, 1 and 2 uA is 363, 412, 461 against 151 mV at tt, 177, 229, 281 against 111 mV at slow and 553, 598, 643 against 187 mV at fast. The dark case is the tightest, because the photocurrent lowers the input common mode.
   * - R3
     - A PTAT threshold current through an rppd string gives 0.71 uA at -40 C and 1.31 uA at 85 C.
     - high
     - ``ib_thr`` is the sum of a PTAT and a CTAT current, and the threshold is a DC offset at the replica chain's input, so R(code)/Rf tracks.
     - startup with ``--at temp``: ``ib_thr`` within 1.2% over -40 to 85 C at each corner. The model's ``threshold_ua_pp`` row and the transistor bisection at slow and fast are not built yet (pending). detector gives 0.994, 1.106 and 0.900 uA p-p at tt, slow and fast with the threshold stand-in.
   * - R4
     - The full-wave pair driven by tens of millivolts acts as a soft maximum, so a 3 mV comparator offset moves the threshold by more than the window.
     - high
     - A resistively loaded preamp of at least 15 dB before each pair.
     - detector (rectifier, threshold stand-in, comparator, amplitude ramp, then a 3 mV offset at the comparator): threshold moves by 3.9%, 3.5% and 6.2% at tt, slow and fast, against the project row of 10%. Preamp gain 16.7, 18.1 and 15.6 dB.
   * - R5
     - A 0.5 uA burst arriving after settling brings its 0.25 uA mean step, which the AC coupling passes as a decaying offset.
     - high
     - AC coupling corner 3 MHz and a 200 ns averaging filter, 3.8 times the coupling time constant.
     - wake, run ``late_0u5`` (burst 200 ns after the first counted strobe): no wake at tt, slow or fast. mean_step (no blanking): no detection at any corner, worst margin -33.5, -51.1 and -20.1 mV at tt, slow and fast.
   * - R6
     - A tone present at power-up is frozen on the coupling capacitors when ``settle`` falls, an offset of up to 1.72 times the amplitude.
     - high
     - Averaging filter and 8 cycles of blanking after ``settle``.
     - wake, run ``crest_0u5`` (0.5 uA present from power-up, a crest on the fall of ``settle``): no wake at tt, slow or fast. The burst-phase sweep is not built yet.
   * - R7
     - A full-wave pair follows the larger input, so a common-mode step or a 50 MHz kick appears on ``env``.
     - medium
     - The replica chain's input common mode is tied to the mean of the coupled signal nodes.
     - rectifier_cm: common mode to ``env - env_ref`` 0.043, 0.040 and 0.064 at tt, slow and fast, against the project row of 0.1.
   * - R8
     - A 10 kohm resistor in series with the gm cell's output adds no zero, and the common-mode margin is 30 to 48 deg.
     - high
     - The 10 kohm resistor is in series with a capacitor from ``cmc_ct`` to vssa.
     - cm_loop at every corner, and with the SC path disconnected: 64.9, 76.9 and 63.5 deg at tt, slow and fast, crossing at 69, 42 and 85 MHz. Without the SC path 61.9, 76.8 and 59.1 deg (information). The first cut had 23.6 deg at tt and led to the 90/10 split and a 2 pF zero capacitor (the Design failures note).
   * - R9
     - Timed from an early supply edge a working bias can fail the 100 ns row, and a dead bias can print a small time and pass. The first bench list needed about 180 CPU-minutes.
     - medium
     - ``t_start`` is timed from vdda at 95% and from pd release, printed only inside an absolute current window, and a planted fault removes the start-up branch. Four wake runs a corner, mismatch from the settled state, CPU table in the CPU time note.
     - startup: 21.7, 41.9 and 21.8 ns at tt, slow and fast. With the fault patch no figure is printed at tt and slow, and 126 ns at fast, so the row fails. CPU times in the CPU time note.
   * - C1
     - ``vbn`` had no source. From the bias, it is 0 V in power-down, so hold capacitors reset to it during sleep are 0.3 V off at release and the 30% sinks must carry the error.
     - high
     - ``vbn`` is generated in the ota by a diode replica of the 70% sink. The sequencer holds the new ``cmrst`` for 6 cycles after ``pd`` falls, by which time the bias and ``vbn`` are valid, and the reset drives both plates of each capacitor to its nominal level.
     - cm_settle: with the bias block released by the same ``pd``, -10.0, -10.9 and -8.1 mV at tt, slow and fast (row 20 mV). In the receiver (wake, real bias released by the same ``pd``) the early 2 uA run wakes at the first possible cycle.
   * - C2
     - Late bursts that start inside the blanking time hide the mean-step transient they are meant to test, and the filter may depend on blanking.
     - high
     - Both late bursts start 200 ns after the first counted strobe and are watched for 2 us. The filter alone must reject the mean step.
     - wake runs ``late_2u`` and ``late_0u5`` start at 733.5 ns. mean_step counts detections with no blanking: 0 at every corner (project row).
   * - C3
     - No row holds the detection threshold under mismatch, and comparator, preamp and pair offsets together can lower it to about 0.42 uA p-p at 3 sigma.
     - high
     - A project row on the threshold under mismatch of both rectifier chains, the string and the comparator, 3 sigma inside 0.5 to 2 uA p-p at every corner.
     - detector_mismatch (the receiver's own bias, threshold string, rectifier and comparator, 10 mismatch samples a corner): 3 sigma band 0.65 to 1.55, 0.58 to 1.54 and 0.71 to 1.67 uA p-p at tt, slow and fast in ``bash .ci/run``, against the project row of 0.5 to 2 uA p-p. With 100 samples at slow (98 finished) the 3 sigma band is 0.485 to 1.524 uA p-p, below the row at its lower edge, and the preamps set 72% of the variance (mismatch note).
   * - C4
     - ``threshold_error_pct`` has a maximum and no minimum, so a model 40% below the transistors passes.
     - medium
     - The figure is 100 |model - transistor| / transistor, and its script is tested with the model above and below.
     - tests/test_agreement.py (in ``make test``): the error is 10% for models of 0.9 and 1.1 against 1.0 uA p-p and 12.5% for 0.7 and 0.9 against 0.8, and the whole bench on a synthetic receiver prints 100 |model - transistor| / transistor for models above and below it. In ``bash .ci/run`` on commit 6da650b the row reads 1.45% (model 0.976 against the transistors' 0.990 uA p-p).
   * - L1
     - The ota_gain bench read the tail's Vds and Vdsat from ``@n.xdut.x1.xm5...``. An extracted cell's devices are renumbered, so the run would be void on the drawn core.
     - high
     - ota_gain takes the tail's Vds from node voltages (``v(vdda) - v(xdut.x1.src)``) and prints Vdsat only with ``--schematic --at probe=1``.
     - ota_gain on the extracted core at every corner in ``bash .ci/run`` on commit 6da650b: 55.60, 57.70 and 53.49 dB, tail Vds dark 390, 197 and 592 mV. ``--schematic --at probe=1`` at slow: Vdsat 119.8 mV.
   * - L2
     - R(code) is the sum of the open segments, so reordering the string's segments changes V_T at no code, and swapping the 2- and 4-unit segments gives about 0.78 uA p-p at the nominal code, inside the 0.71 to 1.41 row. A model that takes V_T from a stand-in or a constant misses any fault in the string.
     - high
     - The planted fault tests/faults/threshold_order.patch wires ``thr0``'s gate across the 4-unit segment and ``thr2``'s across the 1-unit one, so 5 units stay open at code 4 instead of 8. The model reads V_T from a run of the threshold block inside the rectifier's 100 kohm ties, so the fault reaches its figure.
     - The model on a copy with the patch applied (``make model``): threshold 0.617, 0.565 and 0.716 uA p-p at tt, slow and fast (V_T 17.8, 17.1 and 19.3 mV), against 0.976, 0.894 and 1.146 clean. The row fails at tt and slow, and signoff's faults check in ``bash .ci/run`` on commit 6da650b reports the fault caught. At fast the threshold stays 6 nA inside the row, because the clean figure sits high there.
   * - L3
     - A layout fault planted by a patch leaves the clean GDS in place unless something redraws it, and the core's cm_loop deck used the bias block, which a configuration of the core alone does not hold.
     - medium
     - signoff/core.toml carries the fault input_nwell_tie with ``build = "make gds"``, and its cm_loop deck (benches/core_cm_loop.spice) feeds the core from bench sources at the bias block's flat currents.
     - ``signoff run signoff/core.toml`` in ``bash .ci/run``: SIGNOFF PASS, drc clean, lvs match, cm_loop_pm 69.3, 87.9 and 68.4 deg on the extracted cell, and the fault fails lvs.
   * - L4
     - At 10 MHz the TIA's transimpedance and the coupling differ from Rf and from the bare RC, so a model referred through Rf alone reads 7 to 11% off, and a bisection adds about 2%. A burst present at power-up also moves the transistor figure through the frozen-crest transient.
     - medium
     - The model takes |Z_T(10 MHz)| from an AC run of the extracted core with its rectifier load and the coupling from its multi-amplitude law run. The agreement bench takes its bursts 10 ns after ``settle`` falls and brackets the threshold to within 2% from the comparator's decisions.
     - Model bench at tt in ``bash .ci/run`` on commit 6da650b: |Z_T(10 MHz)| 104.0 kohm, 1.048 times its 100 kHz value rather than the 0.93 Rf that the plan estimated, and a coupling gain of 0.824 rather than 0.958. The agreement bench in the same run: transistor threshold 0.990 uA p-p from two runs (bracket 1.98%), model 0.976 uA p-p, ``threshold_error_pct`` 1.45 against a row of 15.
   * - L5
     - The first cut took 91 CPU-minutes, and the model's 24 false_wake runs, the fault's reruns, the agreement bench, the flow and the drawn core's checks could add 55 to 100 more, past 90 minutes on two cores.
     - medium
     - One model run takes 23 to 27 CPU-seconds (offsets from a short comparator ramp, the law from one 2.2 us transient of the rectifier). The agreement bench needs two to four short whole-receiver runs. The late 2 uA wake run ends at wake, and ota_gain, cm_settle and cm_mismatch print every 0.5 ns instead of 0.1 ns, which moved their figures by less than 0.01 dB and 0.03 mV.
     - ``bash .ci/run`` on a clean clone of commit 6da650b: 17 min 9 s on 8 cores and 131.5 CPU-minutes in all, with both configurations at SIGNOFF PASS. Shared by two cores that is about 66 minutes, plus the serial table build, inside 90 minutes. The two-core run itself was not made. Per-bench figures are in the CPU time note.
   * - V1
     - With 1 uA of mean photocurrent at fast the low output put the NMOS cascode 30 mV below its Vdsat, and the OTA gain read 50.5 dB against a row of 50, with nothing left for the extraction. The PTAT reference also took the active current at fast to 0.48 mA.
     - high
     - The OTA and the CT cell take the flat (PTAT plus CTAT) references, the SC sinks are L 4 um with a replica of the same finger width, the sense legs are 4.4 Mohm and Cf is 66 fF. Targets before drawing: gain at least 53 dB, common-mode margin at least 60 deg, TIA margin at least 55 deg, output common-mode error within 15 mV.
     - Schematic (``signoff sim ... --schematic``) and extracted core (``bash .ci/run`` on commit 6da650b) at tt, slow and fast: ota_gain 56.1, 58.2, 53.9 and 55.6, 57.7, 53.5 dB; cm_loop 68.3, 90.4, 67.1 and 68.8, 87.1, 68.1 deg; tia_loop 61.2, 64.0, 59.1 and 60.4, 63.3, 58.1 deg; cm_settle -2.7, 2.4, -1.2 and 3.1, 7.6, 3.4 mV. Every target holds on the extraction. Active current 0.308 mA at tt and 0.396 mA at fast (wake).
   * - V2
     - The receiver's logic bridges drove 1.2 V and switched at 0.6 V at every corner, while vddd runs from 1.08 to 1.32 V.
     - medium
     - The dac_bridge drives ``{vddd}`` and the adc_bridge switches at ``{vddd/2}``.
     - wake at slow and fast in ``bash .ci/run`` (vddd 1.08 and 1.32 V): 575.8 and 575.7 ns, no wake by 0.5 uA.
   * - V3
     - Operating-point tables in the bias, rectifier and core notes came from sweep decks that were never committed.
     - medium
     - benches/op/ holds the decks, and ``make op`` runs them at tt, slow and fast on the schematic through a configuration under build/ that includes signoff/receiver.toml. The notes' tables now come from it, and the figures with no committed run were taken out.
     - ``make op``: 14 s of wall time on three cores.
   * - V4
     - CI checked ngspice, iverilog and signoff, but the sequencer bench needs Verilator and the drawn core needs the klayout module, gdstk, Magic and netgen.
     - medium
     - .ci/run checks every tool and module that the build and the benches use, d_cosim's Icarus libraries among them, and stops with a message that names the missing one.
     - ``bash .ci/run`` on a clean clone with an empty HOME.
   * - V5
     - benches/wake.py wrote the receiver harness that benches/powerdown.spice spelled out again by hand.
     - low
     - One bench part, benches/receiver_harness.spice, serves both.
     - powerdown at fast 0.6356 uA and wake at tt 575.767 ns, the same before and after the change.
   * - V6
     - The threshold-under-mismatch row takes its 3 sigma from 10 samples a corner, and the threshold's spread had not been budgeted by block.
     - medium
     - ``make mismatch`` runs 100 samples of detector_mismatch at slow, 200 of cm_mismatch at tt and a block-by-block budget (the Mismatch note).
     - With 100 samples at slow the threshold's 3 sigma band reaches below the project row's 0.5 uA p-p (0.485 to 1.524 uA p-p from 98 samples), with the preamps carrying 72% of the variance. This is listed in signoff/pending.
   * - V7
     - The locked corners pair slow devices with the low supply and the cold, and fast ones with the high supply and the heat, so a margin that only that pairing protects would go unseen.
     - medium
     - ``make crossings`` runs the whole receiver and the core benches at seven crossed conditions (the Crossings note).
     - ``make crossings`` on commit 5b5ad76, extracted core: every row is met at all seven crossings. The worst figures are the OTA gain 53.21 dB (ff, 1.08 V, 85 C), the common-mode margin 62.0 deg (ff, 1.32 V, -40 C), the TIA margin 56.9 deg (ff, 1.08 V, 85 C) and the common-mode error 11.96 mV (ss, 1.08 V, 85 C), so the design targets of V1 hold at every crossing too (Crossings note).
   * - M1
     - The CT sinks carried whatever the SC sinks and their vbn replica left of the folding current (3.9, 0.4 and 7.2 uA of a nominal 10 uA at tt, slow and fast), so mismatch of the replica moved that share by about 1 uA at one sigma. Over 30 samples the common-mode margin at fast was 53.7 deg at 3 sigma, at slow 8 of 30 copies without the SC path never crossed 0 dB, and cm_settle at slow reached about 19.5 mV at 3 sigma.
     - high
     - The CT drive reaches the CT sink gates through a mirrored pair of 1 pF capacitors, and their DC level comes through 4.4 Mohm from diode copies of the sinks, so each sink carries a designed 2.5 uA and the SC path alone sets the DC common mode (TIA core note, Continuous-time path share). ``cmrst`` shorts the coupling pair. The core was redrawn. Project rows cm_loop_mismatch (slow and fast, 30 samples) and cm_settle_mismatch_slow and _fast.
     - Extracted core, ``cm_loop --corner slow,fast --samples 30``: 3 sigma margin 60.6 and 74.2 deg, and the copy without the SC path crosses 0 dB in every sample (lowest 17.3 and 14.8 MHz). ``cm_settle --corner slow --samples 24``: -2.5 to 14.3 mV, and 8 samples at fast: -10.3 to -1.6 mV. ``cm_mismatch --corner tt --samples 30``: -8.0 to 1.0 mV. ``signoff run signoff/core.toml``: SIGNOFF PASS with the layout fault caught. ``bash .ci/run`` on a clean clone of commit 5cacc4f: cm_loop_mismatch 60.6 to 73.6 deg (slow) and 74.1 to 81.8 deg (fast), cm_settle_mismatch -2.5 to 14.3 mV (slow) and -10.3 to -1.6 mV (fast), cm_loop 72.0, 66.6 and 77.8 deg, cm_settle -4.1, 5.5 and -5.2 mV, ota_gain 55.6, 57.7 and 53.4 dB at tt, slow and fast, cm_mismatch -8.0 to 1.0 mV, and signoff/core.toml at SIGNOFF PASS.
   * - M2
     - The model's own mismatch samples put the detection threshold's 3 sigma band at 0.36 to 1.94 uA p-p at fast and 0.37 to 1.42 at slow. The CI row drove the rectifier through a fixed 100 kohm with 10 samples, and the offset row injected 3 mV where the comparator's own sigma was 4.5 to 6.6 mV.
     - high
     - The rectifier's tail units are 15 times larger (L 4 um in four fingers), the comparator's pair is 1.5 um2 a side behind a narrow tail, and a comparator_offset row holds its 3 sigma offset to 8 mV. detector_mismatch takes the extracted core's abs(Z_T) at 10 MHz from an AC run of the same sample. detector_offset_shift injects 8 mV. The model's threshold is judged over 30 samples at every corner (model_threshold_mismatch).
     - ``comparator_offset --samples 30``: 3 sigma within 5.6, 5.6 and 7.0 mV at tt, slow and fast. ``detector_mismatch --corner slow --samples 10``: 0.611 to 1.299 uA p-p. ``model --samples 30`` on commit d153cce, before the core's redraw and the precharge: 0.509 to 1.447, 0.445 to 1.357 and 0.607 to 1.698 uA p-p at tt, slow and fast. ``bash .ci/run`` on a clean clone of commit 5cacc4f: comparator_offset -5.6 to 5.9, -5.0 to 5.6 and -7.0 to 7.0 mV, model_threshold_mismatch 0.578 to 1.371, 0.504 to 1.302 and 0.686 to 1.585 uA p-p, so the model row is met at every corner. detector_offset_shift 12.2, 9.9 and 17.3%, and threshold_mismatch 0.4998 to 1.424, 0.422 to 1.351 and 0.596 to 1.658 uA p-p, which misses at tt and slow since the precharge (the Mismatch note). Both stay in signoff/pending.
   * - M3
     - Every whole-receiver bench solved its operating point awake and slept 73 ns. From a 10 us sleep at tt the dark env - env_ref was -176 mV at the first counted strobe instead of -56 mV, and the 2 uA burst woke 800 ns after release instead of 502 ns.
     - high
     - The receiver holds ``pd``, ``cmrst`` and ``settle`` high while ``duty`` is low, through kit cells, so every bench starts from a sleeping operating point. The rectifier precharges ``mid``, ``vb``, each end of the threshold string to its own tap and both filters from a gated second ``vb`` leg while ``settle`` is high and ``pd`` low (the rectifier note). The wake bench gains a dark two-cycle run. Project rows settle_dark, first_strobe_margin_2u and two_duty_cycles.
     - Extracted core, ``wake`` at tt, slow and fast: settle_dark 0.74, 1.85 and 2.65 mV (at most 5), margin_2u 23.0, 66.7 and 17.3 mV (at least 8, the comparator's 3 sigma), cycles_ok 1 at every corner, wake_2u 575.8 ns, no wake by 0.5 uA. Without the precharge the dark first-strobe reading was -183 mV against -62 mV 1.5 us later. ``bash .ci/run`` on a clean clone of commit 5cacc4f: settle_dark 0.89, 2.30 and 2.34 mV, margin_2u 23.7, 75.9 and 17.5 mV, cycles_ok 1, wake_2u 575.8, 575.8 and 575.7 ns, no wake by 0.5 uA, active current 0.315 mA at tt, power-down current 0.80 uA at fast.
   * - M4
     - With steady light besides the tone, 100 kohm turns 11 uA into 1.1 V of differential output and the TIA rails. A 2 uA p-p burst on 10 or 20 uA of steady light did not wake the receiver at tt.
     - medium
     - Not built yet: a DC-restore block at the TIA input with its own loop-margin and settling rows, drawn as its own block, after every analog block is drawn.
     - None yet. signoff/pending lists it (steady-light).
   * - S1
     - At fast the SC path settled up to 16.5 mV above vref at 3 sigma (row 15 mV).
     - high
     - Sampling capacitors of 15 fF, not 5 fF. Project rows cm_steady_mismatch.
     - ``cm_steady --corner fast --samples 30``: 0.1 to 10.9 mV.
   * - S2
     - A first ``pd`` release 74 ns after a cold power-up left the output common mode 148 mV off at slow.
     - high
     - First release at least 6 us after power-up; row cm_powerup.
     - ``cm_powerup``: -2.2, 12.0, -4.6 mV.
