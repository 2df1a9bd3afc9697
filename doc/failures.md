# Design failures

Each entry gives the symptom, its cause and the fix.

## Sequencer in d_cosim

- **Outputs unknown until the first clock.** In the first receiver transient `pd` stayed low for 36 ns and the sequencer then counted from an unknown state, so `wake` rose before the first counted strobe. d_cosim passes no edge for an input that starts low, so the asynchronous reset never fired. The benches now start `rst_n` high and pull it low at 0.2 ns. The reset test then showed the same fault in the RTL itself (9 unknown output bits with `rst_n` low from time 0), so every output now also follows the level of `rst_n`.
- **Every count one cycle short.** `settle` fell 280 ns after `pd` instead of 300 ns, and `wake` came one cycle early. The input bridge had an unknown band between 0.45 V and 0.65 V, and Icarus took each clock edge through it as two rising edges (0 to x, x to 1). The bridge now has a single 0.6 V threshold.

## Bench parts

- **Photocurrent before the burst.** The photodiode model pushed amp/2 into `inp` before its burst started, so the late-burst runs saw a mean step of twice the intended size. The tone source's -90 degree phase holds its value at -amp/2 before the delay, and the mean source was 0 then. One SIN source with an offset of amp/2 now carries both, and it is exactly 0 before the burst.

## Bias

- **Start-up held on.** The first cut gave 9 uA outputs that fell with temperature. The start-up sense device (2/2 um) could not outweigh the pull-up, so the start-up node stayed at 0.2 to 0.37 V and the injection device kept pulling on vp. A wider sense device brings that node to about 20 mV.
- **No CTAT slope.** vz stayed at 0.35 V from -40 to 85 C, because two diodes and a follower at the same moderate-inversion density cancelled each other's slope. Three deep weak-inversion diodes and a moderate-inversion follower give the slope.
- **Start-up too slow.** 100 ns at typical after pd release, with a 19 uA overshoot. L 2 um core and mirror devices put about 0.6 pF on vn. The core NMOS is now L 1 um, the PMOS mirrors L 0.5 um, and a kick capacitor on the start-up node acts on the pd edge.
- **CTAT stack out of headroom.** vx reached 1.04 V at slow, so the stack's PMOS source was in triode. Wider diodes bring vx to 0.95 V.
- **Power-down leakage.** 207 nA at fast 85 C with pd high, because the xm2 units see the full supply at Vgs = 0. A foot switch in series with the core resistor brings it to 73 nA.

## Threshold

- **Switch error of 25% at code 0.** Minimum-length gates had about 0.9 kohm on-resistance at a 0.55 V common mode. The switches are now L 0.5 um and wide, and I_thr was lowered to 1 uA so the string resistance is large against them.
- **Single-finger switches.** A 40 um single-finger PMOS gave 790 ohm where about 130 ohm was expected, from the model's per-finger resistance. The switches use 2.5 um fingers.
- **Common-mode spread of 2.2%.** The sink's self-biased cascode left its bottom device near triode. A cascode gate set by a resistor above the mirror gate brings the spread to 0.16%.

## Rectifier

- **Preamp gain short.** 15.3 dB at tt instead of 18 dB, because the pair's sources sit 0.2 V above the substrate while the table holds the source at the bulk. A gm/ID target of 24 gives 16.7 dB at tt and 15.6 dB at fast.
- **Threshold high.** 1.195 uA p-p at tt with V_T = 32 mV, because the soft maximum and the preamp's compression make the tone's envelope smaller than the ideal (2/pi) a. V_T is now 27 mV.
- **Envelope still settling after settle.** `env - env_ref` drifted with a 300 ns time constant after `settle` fell. `env_ref` starts at vdda after power down, and a minimum NMOS bypass had too little gate drive at 0.55 V. A decoupling capacitor on `vb` also slowed it. The bypass is now a transmission gate, `vb` has no capacitor and takes 10 uA.
- **Mean node precharged alone.** From a sleeping operating point the dark first-strobe margin was -72.4 mV and still drifting at tt. The threshold string's common mode charges only through the 100 kohm ties, and the 10 uA leg of `vb` cannot carry the extra load. A second leg at twice the current of `vb` now drives `mid`, `vb` and one tap for each of `vthp` and `vthn`.
- **PMOS switch starved the precharge leg at slow.** A PMOS at the mirror's drain had about 0.5 V of gate drive, `mid` and `vb` came up 15 to 20 mV low and settle_dark read 7.79 mV at slow. An 8 um NMOS at the leg's foot switches it now.
- **Filter bypass too weak at slow.** `env_ref` stood 18 mV above `ref_s` when settle fell, because the 1 um bypass has little drive at 1.08 V and -40 C. A 4 um bypass gated by the precharge runs beside it.
- **Precharge taps off the string's level.** The taps follow the PTAT `ib`, not I_thr. With 30 kohm to each string end they moved V_T by 2.3 mV at fast, and with 150 kohm the string's common mode stayed about 30 mV low (settle_dark 7.3 mV at fast). Driving `vthn` alone left `vthp` behind. Each end now takes 60 kohm, with 560 ohm taps that split the PTAT error between slow and fast.
- **Duplicate instance name.** A new `xrsp1` clashed with a preamp load resistor and ngspice stopped with "incomplete or empty netlist". The precharge resistors are `xrcp` and `xrcn`.

## TIA core

- **Output CM 150 to 180 mV low 300 ns after release.** A 5 uA reference slewed 1 to 2 pF PMOS gate lines for over 100 ns. L 0.5 um mirrors, a 10 uA vbn replica and kick capacitors from pd and pdb on the gate lines fix it.
- **cmc_ct at its rail after release.** Large cmfb_ct input devices put 0.5 pF on the sense node, which then followed the outputs with a 1 us time constant. The gm cell now has L 0.25 um devices and 200 fF shunt capacitors across the 2.2 Mohm legs.
- **Both TIA inputs at 0.85 V after release.** The tail node rising at release coupled through the input pair's gate capacitance into inputs held only by Rf. The inputs are now held at vref during reset.
- **ota_gain equal to the voltage-driven gain.** A photocurrent step loads the output through Rf just as a resistor would. The loop is now opened at the OTA gates with a series voltage.
- **Common-mode margin of -9.5 deg while a clocks-stopped transient settled.** The loop bench held `cmc_sc` through 1 Tohm, which is no stronger than the junction leakage of the off switches, so the AC operating point had `cmc_sc` at 0.21 V and the 30% sinks carried nearly all the current at three times their gm. A choke now ties `cmc_sc` at DC to the level the running SC path settles to, and the bench fails when the operating point is off that level. The corrected bench gave 23.6 deg at tt for the first cut.
- **Common-mode crossover near 170 MHz.** The CT path above its zero (200 uS times 10 kohm into the 30% sinks) crossed far above the excess-phase poles of the folding nodes and `cmc_ct`, and the kick capacitor in parallel with the zero capacitor put the zero at 21 MHz. The sinks are now split 90/10, the zero capacitor is 2 pF, the vbn replica is cascoded and the SC-side sinks are L 2 um. The margin is 64.9, 76.9 and 63.5 deg at tt, slow and fast.
- **A sense capacitor traded margin for settling.** 4 pF on the sense node brought the margin to 50 deg but slowed the sense to about 5 us, and cm_settle failed at -71 mV. It was taken out.
- **ota_gain 44.2 dB at fast with the real bias.** The bias block gives 7.81 uA at fast, and the NMOS cascode sat at 142 mV of Vds against 182 mV of Vdsat. The cascodes are now at gm/ID 20 and the vcn diode at gm/ID 8, which gives 50.5 dB. Cascodes at gm/ID 22 gave 51.8 dB but loaded the vcn line so much that cm_settle at slow fell to -17.5 mV.
- **OTA gain 50.5 dB at fast with 1 uA of mean photocurrent.** The mean current offsets the outputs by 50 mV each way, and the low output left the NMOS cascode 30 mV below its Vdsat (gm/gds fell from 16 to 9), because the PTAT reference gave 7.8 uA at fast, 85 C. A lower folding node only moved the loss into the sinks, and wider sinks alone gained less than 1 dB. The OTA and the CT cell now take their references from the flat PTAT plus CTAT stack (6.0 uA at fast), the SC sinks are L 4 um instead of 2 um, and the sense legs are 4.4 Mohm instead of 2.2 Mohm, which loaded each output with 1.4 Mohm at fast. The gain at fast is 54.0 dB on the schematic.
- **Common-mode crossover moved from 36 to 70 MHz with the sink finger count.** The SC sinks and their vbn replica had fingers of different widths (8.7 um against a single 11.3 um finger), and at L 4 um the narrow-width effect alone changed the current density by 8%. The SC sinks then supplied less than the replica predicts, the CT sinks carried the difference at a higher gm, and the loop crossed higher. The replica now has two fingers of exactly the sinks' width, and the split is 75/10 uA (15 and 2 fingers).
- **Cascoding the replica's feed cost 20 deg of common-mode margin.** The two PMOS units that feed the vbn replica sit at 0.87 V of Vds against 0.22 V for the top sources, so the replica current is about 6% high. A cascode at the top-source density moved the mean output common-mode error under mismatch from -2.7 to +0.8 mV, but the SC sinks then supplied less than the CT split assumes, the CT sinks carried more, and the common-mode margin fell to 47.6 deg at tt. It was not kept.
- **OTA gain 3 dB lower on the extracted core.** The first drawing of the SC block ran the two plate nodes of each 5 fF sampling capacitor side by side, with 13 fF of wiring between them, so the capacitor switched at 50 MHz was 18 fF and loaded each output with about 1.1 Mohm. The block was redrawn with the switches of each plate node on one shared diffusion and the plates reaching their capacitor from opposite sides. The plate nodes now carry 3.2 fF each and 0.6 fF between them, and the extracted gain is within 0.5 dB of the schematic.
- **Extracted core too slow to simulate.** Magic extracts every finger as its own device, 257 where the schematic has 88, and a whole-receiver transient took 5.5 CPU-minutes for 2.4 us against the budget of 3. `make extract` merges the parallel fingers of each device into one instance with m, which multiplies a finger exactly, and the receiver's benches simulate that netlist. A merge into one wider device with ng fingers was tried first and moved the common-mode margin by 2.5 deg, because the model then treats the junction edges and the finger width differently.
- **CT sink gates pinned to their replica during reset.** While the SC path's reset charges the SC sink gates, the CT path must carry the folding current. With the CT gates held at the replica's level cm_settle read 155 mV at tt. `cmrst` now shorts the coupling pair instead, so the CT path keeps its DC loop through the reset.
- **NMOS switch across the coupling pair.** The drive sits near 0.7 V in reset at slow, where an NMOS alone left 40 mV across the pair. The switch is a complementary pair.
- **gm-cell load at the CT sinks' density.** After reset the drive had to stand 0.3 V above its balanced level, and cm_settle read 12.2 mV at slow. The load is now gm/ID 8 at L 2 um, which gives 5.5 mV.
- **5 uA a CT sink.** The extracted common-mode margin at slow was 57.7 deg. A share of 2.5 uA a sink gives 66.6 deg.
- **Replica line too close to the sink rows.** Joining the CT replica's line to its trunk left 0.15 um to the sink rows' tracks (M3.b, V3.b). The line now climbs above the CT block first.
- **Output common mode above its row once the SC path settles.** With 5 fF sampling capacitors the SC path settled 5.2 mV above its ideal balance at fast on the schematic (9.3 mV in all), and 30 mismatch samples of cm_steady reached 16.5 mV at 3 sigma against the 15 mV row (`signoff sim signoff/receiver.toml cm_steady --corner fast --samples 30` with the bench on the 5 fF design of commit 6a7a6d3). No bench had run the SC path to its own steady state: cm_mismatch and cm_settle read the common mode within a microsecond of reset, while the CT path still holds it, and cm_loop imposes the ideal balance. Each period leaves charge on cmc_sc, which the path returns through the two sampling capacitors at an error of that charge over 2 Cs. At fast most of it is the gate current of the SC sinks (1.4 nA, 3.2 mV), and the rest comes from the switches and from the plate parasitics of x3_bp and x3_bn, which phi1 charges to vbn and phi2 to cmc_sc. Two changes inside the 5 fF path moved the error by less than 0.4 mV: dropping the PMOS halves of the cmc-side switches, and retiming the output-side switches a buffer delay after the cmc side, so that the cmc side opens first. Both were measured at fast, nominal, in scratch copies of the schematic and an earlier form of cm_steady with 380 ns drift windows, which are not committed. Sampling capacitors of 15 fF bring it to 1.8 mV and the 3 sigma band at fast to 10.9 mV (the same command on commit 77f0a34), for 1.2 dB less OTA gain at fast (the TIA core note, Switched-capacitor path steady state). The larger capacitors hung their dummies' Metal5 pads onto the vdda strap under the SC block, which shorted vdda to vssa in lvs. The switch bank now rises with the height of Cs.
- **Output common mode far off after the first release from a cold power-up.** Every core and receiver bench started from a settled sleep, so none released `pd` soon after the supplies came up. With every node at 0 V, a 20 ns supply ramp and `pd` released 74 ns after it, the new bench cm_powerup read 130.4, 147.9 and 100.1 mV at tt, slow and fast against the 20 mV row (`signoff sim signoff/receiver.toml cm_powerup --corner tt,slow,fast --at tdelay=74n` on commit 593b94c). The reset switches hold the outputs at vref through power-down, but the CT sense node reaches their mean only through the two 4.4 Mohm legs, about 2 us at slow, and at release the CT path holds the sense node, not the outputs, at vref. The whole-receiver case that first showed the fault started from the operating point with vref present (through 1 kohm with 1 pF) and the supplies at 0 V, and read 23.7 mV at slow; the same start in an earlier form of cm_powerup whose clocks ran from the ramp (not committed) gave 23.6 mV. No circuit changed. The receiver note's port table asks for a first release at least 6 us after vdda and vref reach their levels, the shortest tested wait at which 24 mismatch samples at slow stay within 20 mV at 3 sigma (19.95 mV; nominally 4.5 us holds, at 19.2 mV), and the row cm_powerup runs at 6 us (the TIA core note, Power-up).

## Testbenches

- **Mismatch sample aborted.** One detector_mismatch sample stopped with a time step too small on `pd` at the default tolerance. The bench now runs at `reltol=1e-4` like the other detector benches.

- **Power-down current measured while awake.** The powerdown bench timed its window from the first rise of `pd`, which is the power-on reset at 2.5 ns, so it averaged 250 to 350 ns after the real power-down edge. The measure now looks for the rise after 300 ns.
- **Mismatch samples still stop now and then.** In `make mismatch`, samples 25 and 51 of the 100 at slow and sample 15 of the preamps' budget block stopped with a time step too small on `pd` during the amplitude ramp, 3 of 190 runs at `reltol=1e-4`. Each finished with an ordinary threshold when run again with the largest step held to 0.1 ns, which costs about 60% more CPU. The cause was the comparator's `pd` net, which had no capacitance to ground (Comparator, below).
- **The late wake run simulated long past its wake.** The late 2 uA run simulated 2 us after its burst although the receiver woke 140 to 200 ns in. It now ends once `wake` crosses 80% of vddd, which saves about a fifth of the wake bench's CPU. The early run still runs its full window, since its supply current is the active-current row's figure and ending at the wake would drop the strobed part of the window and read 0.29 instead of 0.31 mA at tt.
- **Two-cycle run stopped at fast.** In a CI run on commit 8358177 the wake bench's two-cycle run at fast stopped on a time step at 360.6 ns, while settle was high, at `xrect.rrf1`, an inner node of the replica filter's rppd chain. The same deck finished with `reltol=1e-4` at twice the CPU, and with `rshunt=1e12` at the same CPU. The whole-receiver decks now carry the 1 Tohm shunt, which draws about 1 nA in all, and with it settle_dark and margin_2u of the wake bench at tt, slow and fast read within 0.1 mV of the CI run on commit f12211e, which had no shunt.
- **Bench loop that never ended.** The two-cycle run's measure looked for the next duty rise after the previous crossing and found the same crossing again, until the process ran out of memory. Every crossing is now collected in one pass.

## Comparator

- **Stops on node pd.** About one run in fifty stopped on a time step during a slow, nearly balanced decision ("trouble with node pd"), three times in detector_mismatch and once in 90 comparator_offset runs. The comparator's `pd` net carried gate loads only and no capacitance to ground. It now has the 2 fF wire load that its other nets have, and both failing decks (slow, seeds 9 and 30) finish. The rate over 100 samples has not been measured again.
- **Kickback grows with the input pair.** A pair of W 8/L 0.5 um gave rectifier_cm 0.134, and W 4/L 1 um gave 0.169. A narrow tail (W 0.5, L 0.25 um) limits the current into a 1.5 um2 pair, which gives 0.050 to 0.072.
- **Dummy pair on strobeb.** A dummy pair meant to cancel the kickback raised rectifier_cm to 0.186, and it was dropped.

## Model

- **Threshold-order fault inside the row at fast.** With thr0 and thr2 wired to the wrong segments the model reads 0.617 and 0.565 uA p-p at tt and slow, below the 0.71 uA p-p row, but 0.716 at fast, because the clean threshold sits at 1.146 there. The row fails at two corners, which is enough for signoff to count the fault as caught. The design was left as it is.

