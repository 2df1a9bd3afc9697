# TIA core

The core is a resistive-feedback TIA on a fully differential folded-cascode OTA with a PMOS input pair and hybrid common-mode feedback. Rf is 100 kohm of rppd on each side (inp to outn, inn to outp) with Cf = 66 fF of cap_cmim across it. The NMOS sinks of the folded cascode are split 75/10 uA. The switched-capacitor path (cmfb_sc) drives the larger sinks through cmc_sc and holds the output common mode to the 0.45 V reference. The continuous-time path (cmfb_ct) senses the outputs through two 4.4 Mohm rhigh legs with a 200 uS gm cell, whose output (drive) carries the 10 kohm damping resistor in series with 2 pF to vssa and reaches the smaller sinks' gates (cmc_ct) through a pair of 1 pF capacitors. A replica of the smaller sinks sets their DC level through 4.4 Mohm, so they carry a designed 2.5 uA each (section Continuous-time path share). The technique follows "Overview of fully differential op-amp circuit design", sections 2.1 (PMOS-input folded cascode) and 2.2 (dual-mode switched-capacitor and continuous-time CMFB), carried to 1.2 V. That section starts from a 70/30 weighting. We moved to a smaller CT share for the reason given under the common-mode loop.

The OTA and the CT cell take their references from the bias block's flat outputs (ib_ota and ib_cm, PTAT plus CTAT, 5.05 uA at tt, 4.45 uA at slow and 5.99 uA at fast). The core is drawn (section Layout), and every receiver bench that uses it simulates the extraction, except cm_steady, which judges the schematic. With these currents the extracted core meets every row at tt, slow and fast: cm_settle, cm_powerup (a first release 6 us after power-up), cm_loop, ota_gain, tia_loop, noise, and cm_mismatch at tt. The margins that we aimed for before drawing (OTA gain at least 53 dB, common-mode margin at least 60 deg, TIA margin at least 55 deg, output common-mode error within 15 mV) hold, except the OTA gain at fast, which is 52.2 dB since the sampling capacitors grew to 15 fF (section Switched-capacitor path steady state).

## Blocks and ports

Every block has `vdda vssa pd` first, pd high = power down. The ports are those of the first cut.

| Subcircuit | Ports after `vdda vssa pd` | Notes |
|---|---|---|
| ota | `inp inn outp outn cmc_sc cmc_ct vbn ib` | inp rising moves outn down. vbn is an output: a cascoded diode replica of the SC sinks at their current density, fed from ib. ib is a 5 uA reference sunk by the bias block out of the pin. |
| cmfb_ct | `outp outn vref cmc_ct ib cmrst` | ib is the 5 uA ib_cm reference, sunk as above. cmc_ct is the gate line of the CT sinks, AC-coupled to the gm cell's output and held at its replica level at DC. It rises with the output common mode. cmrst high shorts the coupling pair. |
| cmfb_sc | `outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst` | phi1 precharges the sampling capacitors to vref and vbn, and phi2 puts them across the hold capacitors. Reset (cmrst or pd high) drives every capacitor plate to its nominal level: output side and both outputs to vref, cmc side and cmc_sc to vbn. |
| tia_core | `inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm` | A single instance of tia_core_open with the OTA pins tied back to inp, inn, outp and outn. |
| tia_core_open | `inp inn outp outn ota_inp ota_inn ota_outp ota_outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm` | ota + cmfb_ct + cmfb_sc + Rf/Cf + input reset, with the OTA pins and cmc_sc brought out. The ota_gain, tia_loop and cm_loop testbenches break the loops on this subcircuit, so they can no longer drift from tia_core. |

In power down every PMOS gate line goes to vdda and every NMOS gate line to vssa (including vbn, so cmc_sc goes to 0 V through the reset switch, and cmc_ct through xk4). The outputs and inputs are held at vref by the reset switches, which the sequencer keeps on during pd and for 120 ns after release.

## Operating point

From the op_core bench of `make op` (the closed core with its loads and the bias block's references, cmc_sc held at its settled level as in the loop benches, `.op` on the schematic), run as `signoff sim build/op/op.toml op_core --corner tt,slow,fast --schematic --samples 0 -j 1` at commit 3746188. Dark is no photocurrent. Lit is 1 uA of mean photocurrent, which moves outp down and outn up by about 50 mV.

| Quantity | tt | slow | fast |
|---|---|---|---|
| Tail (xm5) current | 130.4 uA | 105.7 uA | 160.9 uA |
| Input pair, each, and its gm | 65.2 uA, 1.58 mS | 52.9 uA, 1.67 mS | 80.5 uA, 1.60 mS |
| Top source (xm20) | 19.1 uA | 16.1 uA | 23.3 uA |
| SC sink (xm23), CT sink (xm24) | 81.9, 2.4 uA | 67.2, 1.8 uA | 100.6, 3.1 uA |
| Replica (xm12) | 10.7 uA | 9.2 uA | 12.8 uA |
| Tail drain (src), dark | 0.813 V | 0.888 V | 0.733 V |
| Tail Vds against Vdsat, dark | 387 / 149 mV | 192 / 120 mV | 587 / 176 mV |
| Top source Vds against Vdsat | 213 / 149 mV | 172 / 120 mV | 253 / 176 mV |
| Folding nodes, dark | 0.207 V | 0.181 V | 0.239 V |
| SC sink Vds against Vdsat | 207 / 173 mV | 181 / 134 mV | 239 / 214 mV |
| NMOS cascode Vds against Vdsat, dark | 244 / 124 mV | 267 / 97 mV | 215 / 150 mV |
| NMOS cascode on the low output, lit | 197 / 125 mV | 215 / 98 mV | 172 / 151 mV |
| vcn, vcp | 0.495, 0.516 V | 0.542, 0.380 V | 0.465, 0.657 V |
| vbn, cmc_sc, cmc_ct | 0.343, 0.345, 0.299 V | 0.390, 0.387, 0.375 V | 0.308, 0.313, 0.230 V |
| Output common mode, dark | 0.4517 V | 0.4480 V | 0.4541 V |
| vdda current of the core (references included) | 236 uA | 195 uA | 290 uA |

The lit NMOS cascode on the low output is the tightest point of the OTA: 21 mV above its Vdsat at fast. The tail's Vds at slow is 190 mV dark and 245 mV lit (ota_gain's tail_vds figures, which the bench takes from node voltages so that it runs on the extraction too). The replica cascode (xm17) sits in triode at fast (87 mV against 157 mV), where it still sets the replica's drain near the folding-node level. The CT sinks follow the CT reference (4.45 to 5.99 uA) and carry 10 to 20% less than half their replica's current, because they sit at the folding-node level while the replica sits at its Vgs. The output common mode is now the SC path's, 2 to 4 mV off vref.

## Sizing

- Input pair: gm/ID 24 at 65 uA, L 0.5 um, 40 fingers of 9.66 um, bulk on the common source. The layout draws it as a quad of ten-finger units, so the schematic has the same finger width.
- Tail and top sources: gm/ID 14, L 0.5 um, mirrored 26:1 and 4:1 from the ib diode (130 and 20 uA at 5 uA).
- SC sinks: gm/ID 12, L 4 um, 75 uA per side in 15 fingers of 5.67 um. L 4 um gives the folding node about half the conductance of L 2 um, which is most of the OTA gain that we gained at fast.
- vbn replica: 10 uA at the SC sink density, L 4 um in two fingers of exactly the sinks' finger width, under a cascode at the main cascode density (xm17). At L 4 um the narrow-width effect alone changed the current density by 8% between 8.7 um and 11.3 um fingers, so the replica must repeat the sinks' finger (see Common-mode loop).
- CT sinks: L 1 um, two fingers of 1.5 um (sized at gm/ID 12 for 10 uA), which now carry the 2.5 uA share. They stay at L 1 um to keep their own pole far above the crossover.
- CT sink replica: xm7a and xm7b, copies of the two sinks, diode-connected and fed with 5 uA by xm6a, a copy of the cmfb_ct reference diode. The bias resistor from the replica to cmc_ct is 4.4 Mohm of rhigh in eight segments, the sense legs' segment, and the coupling pair is 2 x 1 pF of cap_cmim, so the corner lies near 17 kHz.
- Reset pair: xk5 and xk6 (0.5/0.13 um) short the coupling pair while cmrst is high, with xinv2 for cmrstb.
- NMOS cascodes: gm/ID 20, L 1 um, 20 uA, four fingers of 7.21 um. PMOS cascodes: gm/ID 16, L 0.5 um, four fingers of 6.72 um.
- Cascode gate lines: the NMOS diode xm14 at gm/ID 8 and the PMOS diode xm16 at gm/ID 6.
- cmfb_ct: 4.4 Mohm rhigh legs in eight segments each (2.9 Mohm at fast, 85 C), 200 fF shunt capacitor across each leg, gm cell xm1/xm2 at gm/ID 16 and 12.5 uA (0.2 mS), L 0.25 um, NMOS mirror load at gm/ID 8 and L 2 um. The damping network is 10 kohm in series with 2 pF, and the 1 pF kick capacitor from pdb adds to it, so the zero lies near 5 MHz.
- The load no longer needs the CT sinks' density, because the drive's DC level does not reach them. At gm/ID 8 its level sits about 0.1 V higher, nearer where the drive has to stand after reset while the SC sink gates are still low (section Continuous-time path share), and at L 2 um it doubles the cell's output resistance and halves its share of the cell's offset.
- cmfb_sc: Cs = 15 fF and Ch = 25 fF, transmission gates of 0.3/0.13 um NMOS with 0.6/0.13 um PMOS. Cs sets the SC path's own error (section Switched-capacitor path steady state), and each Cs loads its output like 1.3 Mohm at 50 MHz.
- Cf = 66 fF, which keeps the TIA margin above 55 deg after extraction (60 fF gave 56.4 deg at fast on the schematic).

## Start-up and reset

The measures of the first cut are kept:

- The OTA gate lines are kicked from pd and pdb at release (200 fF on ib, vcp and vbn). The zero capacitor of cmfb_ct is kicked from pdb with 1 pF, a third of the damp node, which puts it near the drive's level.
- While cmrst is high the coupling pair is shorted, so the CT path works as a DC loop through the reset and leaves it with no charge on the pair. The SC sink gates reach vbn only about 100 ns after the bias comes up (5 pF charged by the 10 uA replica), so during reset the CT sinks carry most of the folding current. A sink gate pinned to its replica in reset instead let the outputs rise 0.3 V past the reset switches.
- While reset is asserted the TIA inputs are held at vref, so that the tail node rising at release cannot drag them up through the input pair's gate capacitance.
- The cmfb_ct gm cell uses small input devices and 200 fF shunt capacitors, because any capacitance on the sense node turns a common-mode step into an error that decays with half a sense leg times that capacitance.

## Continuous-time path share

The CT sinks carry a fixed share of the folding current, set by design. Their gate line cmc_ct takes its DC level from xm7a and xm7b, diode-connected copies of the two sinks drawn between them, which xm6a feeds with one unit of the CT reference, through 4.4 Mohm. The gm cell's drive reaches cmc_ct through the 2 pF coupling pair, so the CT path acts above a corner near 17 kHz and the SC path alone sets the DC common mode.

Before this change the CT sinks carried whatever the SC sinks and their vbn replica left of the folding current: 3.9, 0.4 and 7.2 uA of a nominal 10 uA at tt, slow and fast, and about 1 uA more or less at one sigma of mismatch. The common-mode crossover followed that current, and at slow the CT path on its own did not cross 0 dB in 8 of 30 mismatch samples.

We considered two ways to make the share a designed one:

- a current-mode CT output added to a fixed share of sink current;
- the CT drive AC-coupled to its sinks with the DC level from a replica.

We chose the second. After reset the SC path needs several microseconds to refresh cmc_sc, so within the first microsecond the CT path alone must absorb every error between the folding current and what the SC sinks carry (the SC gates still tens of mV below vbn, and the spread of the split). A current-mode output absorbs it only through its own transconductance of about 0.1 mS, so a few uA would move the output common mode by tens of mV. A voltage-mode drive keeps the gm cell's DC gain for that window, and the coupling pair takes the share's spread out of the loop margin, which is set at the DC operating point. The cost is that the DC common mode now depends on the SC path and the vbn replica alone. cm_error_op_mv of cm_loop gives its ideal balance (about -2 to +4 mV nominal, within 8.2 mV at 3 sigma over 30 samples at slow and fast), and cm_steady the level at which the running SC path settles (section Switched-capacitor path steady state).

The share is nominally 2.5 uA a sink, a quarter of the first cut's nominal 10 uA, and op_core reads 2.4, 1.8 and 3.1 uA at tt, slow and fast (Operating point). With 5 uA a sink and 10 kohm of damping the extracted margin at slow was 57.7 deg. 6.8 kohm brought it to 67.9 deg. We kept 10 kohm and halved the share instead, which gives 66.6 deg with the damping zero where it was.

## Switched-capacitor path steady state

The SC path alone sets the DC output common mode, and it reaches its own steady state slowly, because two Cs at 50 MHz must recharge the SC sink gates on cmc_sc. In that steady state each clock period must return the charge that the period takes from cmc_sc, and the path can return it only through Cs. The output common mode therefore settles above the ideal balance of cm_loop (vref plus cmc_sc - vbn) by that charge over 2 Cs, or by I / (2 f Cs) for a steady current I. Three sources add up:

- the gate current of the SC sinks (xm23 and xm33, 340 um2 each at L 4 um), 1.4 nA at fast, 85 C, which alone is worth about 1 mV with 15 fF;
- the plate parasitics of x3_bp and x3_bn, which phi1 charges to vbn and phi2 to cmc_sc, so they move charge in proportion to cmc_sc - vbn;
- the switches' channel charge and clock feedthrough at the phase edges. The PMOS halves of the cmc-side switches barely conduct near 0.3 V, so they cancel little of it.

Cs is 15 fF, which holds the SC path's own error to 1.8 mV at fast (table below) and keeps the 3 sigma band inside the 15 mV row. The price is the differential load: each Cs loads its output like 1/(f Cs), 1.3 Mohm at 50 MHz, and the extracted OTA gain at fast falls from 53.4 to 52.2 dB.

cm_steady (section Testbenches) on the schematic, `signoff sim signoff/receiver.toml cm_steady --corner tt,slow,fast --samples 0` on the design of commit 77f0a34:

| Corner | Ideal balance (cm_error_balance_mv) | SC path's own error (sc_error_mv) | Steady state (cm_error_mv) |
|---|---|---|---|
| tt | 1.74 | 0.34 | 2.08 mV |
| slow | -2.02 | -0.12 | -2.14 mV |
| fast | 4.11 | 1.82 | 5.93 mV |

Over mismatch, 3 sigma bands of cm_error_mv (rows cm_steady_mismatch_fast and cm_steady_mismatch), from `signoff run signoff/receiver.toml -j 8` on the schematic and from `make steady` on the extraction, both on the design of commit 77f0a34:

| Corner, samples | Schematic | Extracted |
|---|---|---|
| fast, 30 | 0.09 to 10.93 mV (mean 5.51, sigma 1.81) | -0.32 to 12.56 mV (mean 6.12, sigma 2.15) |
| tt, 8 | -1.27 to 2.96 mV | -5.48 to 10.46 mV |
| slow, 8 | -5.40 to -1.75 mV | -9.69 to 5.58 mV |

At fast the SC path's own share is 1.69 mV on average (sigma 0.52) on the schematic and 2.62 mV (sigma 0.72) on the extraction, where the plate nodes carry about 3.5 fF of wiring each. The rest of the spread is the ideal balance, which the vbn replica's match to the SC sinks sets (cm_loop's cm_error_op_mv). The extracted samples at tt and slow spread wider in that balance than the schematic's (sigma 1.95 against 0.54 mV at tt).

## Power-up

After a long time unpowered every node of the core sits at 0 V. While `pd` and `cmrst` are high the reset switches hold the outputs at vref, but the CT sense node reaches their mean only through the two 4.4 Mohm legs, whose own capacitance adds to the shunt capacitors': the error decays with a time constant of about 2 us at slow. At release the CT path holds the sense node, not the outputs, at vref, so the outputs stand above vref by what the sense node still lacks. After a sleep the sense node already sits at the output mean. The first release of `pd` after power-up must therefore come at least 6 us after vdda and vref reach their levels (the receiver note's port table), and the project row cm_powerup judges that case at every corner.

cm_powerup (section Testbenches) on the extraction, `signoff sim signoff/receiver.toml cm_powerup --corner tt,slow,fast --at tdelay=74n,1u,2u,3u,4u,4.5u,5u,6u` on commit 593b94c, output common-mode error in mV:

| Wait from the end of the ramp to the release | tt | slow | fast |
|---|---|---|---|
| 74 ns | 130.4 | 147.9 | 100.1 |
| 1 us | 58.6 | 95.1 | 24.8 |
| 2 us | 23.8 | 57.3 | 2.7 |
| 3 us | 8.7 | 35.7 | -2.8 |
| 4 us | 2.1 | 23.3 | -4.2 |
| 4.5 us | 0.3 | 19.2 | -4.4 |
| 5 us | -0.8 | 16.1 | -4.5 |
| 6 us | -2.2 | 12.0 | -4.6 |

Over 24 mismatch samples at slow (`signoff sim signoff/receiver.toml cm_powerup --corner slow --samples 24 --at tdelay=4.5u,6u,7u`, and the same with `--at tdelay=5u,5.5u`, on commit 593b94c) the sigma is 2.7 to 2.8 mV at every wait, as after a sleep (cm_settle_mismatch_slow), and the 3 sigma band is:

| Wait | 4.5 us | 5 us | 5.5 us | 6 us | 7 us |
|---|---|---|---|---|---|
| 3 sigma band (mV) | 10.80 to 27.51 | 7.75 to 24.28 | 5.41 to 21.82 | 3.62 to 19.95 | 1.18 to 17.42 |

So 6 us is the shortest of these waits that holds at 3 sigma at slow, with 0.05 mV to spare, and 4.5 us the shortest that holds nominally. The row cm_powerup is nominal; no row judges the power-up case under mismatch (signoff/pending, cm-powerup-mismatch). On the schematic the row reads -7.83, 2.85 and -8.08 mV at tt, slow and fast (`signoff sim signoff/receiver.toml cm_powerup --corner tt,slow,fast --schematic`, commit 593b94c).

A start with vref present while vdda and vddd are still at 0 V is milder: the reset switches' leakage then holds the outputs and the sense node at about 0.31 V at slow before the ramp (on the schematic). The same deck without `uic` on its tran line, which starts from that operating point, gave 26.8, 22.3, 16.6 and 8.9 mV at slow after waits of 74 ns, 334 ns, 1034 ns and 3034 ns, and 9.9, 7.2 and 2.4 mV at tt after the first three (commit 593b94c). The 6 us wait covers both starts.

## Common-mode loop

### Measurement

The first cut reported -9.5 deg at tt. That figure was a testbench error. The cm_loop testbench held cmc_sc through 1 Tohm, but with the clocks stopped the node also sees the junctions and off currents of seven transmission gates, and ngspice puts gmin across every junction. The operating point of the AC analyses therefore had cmc_sc at 0.21 V instead of the 0.36 V held level, so the 70% sinks were nearly off and the 30% sinks at cmc_ct = 0.51 V carried the whole folding current with about three times their nominal gm.

We checked the corrected testbench against a transient of the closed core with the clocks stopped (SC in hold), released from reset, with a 0.5 uA common-mode current step into both outputs at 400 ns. On the first cut the outputs rang at 147 MHz and each peak was about 0.38 of the one before, which corresponds to roughly 15 to 25 deg of margin. The corrected Middlebrook run gives 23.6 deg at 129 MHz for the same circuit. With cmc_sc forced to the 0.21 V of the faulty operating point, the same transient oscillated with growing amplitude, as the -9.5 deg reading predicts. On the final design the same step peaks at 4.1 mV after 3.4 ns and then decays without a second extremum, as expected for 61.5 deg.

The testbench now works as follows:

- A 1 MH choke ties cmc_sc at DC to a behavioural source at vbn plus the output common-mode error, which is the SC path's ideal balance (gain 1 from the output error to cmc_sc - vbn). The running path settles about 2 mV above it at fast and within 1 mV at tt and slow (section Switched-capacitor path steady state). For the AC analyses the choke is open, so the SC path is in hold with its capacitive divider intact. The first cut took the held level from an 800 ns transient, which had not settled, because the SC refresh works against the sink gate capacitance and takes microseconds.
- The copy without the SC path has cmc_sc on a voltage source, set after the `.op` to the held level of the main copy.
- `rshunt=1e10` lets the `.op` converge at every corner. Without it gmin and source stepping fail at slow (and at tt with the replica cascode), and the transient fallback leaves the choke far from its DC solution.
- The testbench fails when cmc_sc - vbn differs from the output common-mode error by more than 0.1 mV, which catches an operating point that did not converge.

tia_loop and noise hold cmc_sc the same way.

### Paths and crossover

| Path | DC gain | Gain at the crossover |
|---|---|---|
| CT, out CM through drive and the coupling pair to cmc_ct | none below the 17 kHz corner, above it gm times the gm cell's output resistance | gm times 10 kohm = 2, into the CT sinks |
| SC, out CM to cmc_sc | 1 with clocks running (Ch refreshed to vref - vbn) | Ch divider against the SC sink gates (about 5 pF at L 4 um), so little |

The crossover is set by the CT path, so it follows the current that the CT sinks carry, which is now the replica's 2.5 uA a sink at every corner. At fixed damping the crossover then moves only with the sinks' gm/ID over temperature, and is highest at slow (-40 C). The copy without the SC path crosses 0 dB in every sample, because its loop gain no longer rests on a remainder. Below the corner the CT path's loop gain falls, and the last 0 dB crossing that cm_loop reads is the one near 20 to 30 MHz.

From `signoff sim signoff/receiver.toml cm_loop --corner tt,slow,fast --samples 0 -j 2`, with `--schematic` for the schematic rows, at commit e70273c:

| Corner | pm_deg | crossover | pm_no_sc_deg | crossover_no_sc | loop gain at 10 kHz | cm_error_op_mv | run |
|---|---|---|---|---|---|---|---|
| tt | 74.5 | 39.7 MHz | 72.2 | 38.4 MHz | 48.3 dB | 1.7 | schematic |
| slow | 69.3 | 45.2 MHz | 68.2 | 42.5 MHz | 53.2 dB | -2.0 | schematic |
| fast | 81.2 | 34.6 MHz | 76.9 | 34.8 MHz | 40.8 dB | 4.1 | schematic |
| tt | 72.0 | 25.7 MHz | 71.0 | 22.8 MHz | 48.6 dB | 1.7 | extracted |
| slow | 66.6 | 29.7 MHz | 66.9 | 25.6 MHz | 53.4 dB | -2.0 | extracted |
| fast | 77.8 | 22.3 MHz | 75.0 | 20.7 MHz | 41.4 dB | 4.1 | extracted |

Over mismatch, `signoff run signoff/receiver.toml -j 8` on the design of commit 77f0a34 printed on the extracted core (rows cm_loop_mismatch):

| Figure, 30 samples | slow: mean, sigma, 3 sigma | fast: mean, sigma, 3 sigma |
|---|---|---|
| pm_deg | 66.5, 2.0, 60.4 deg | 77.7, 1.5, 73.3 deg |
| pm_no_sc_deg | 67.1, 2.3, 60.1 deg | 75.1, 1.5, 70.5 deg |
| crossover_no_sc_mhz, lowest sample | 18.4 MHz | 15.4 MHz |
| cm_error_op_mv | -2.1, 1.1, -5.5 to 1.3 mV | 4.0, 1.4, -0.2 to 8.2 mV |

Before the change the same command gave 53.7 deg at 3 sigma at fast, and at slow 8 of 30 samples had no crossover without the SC path.

## Results

Every core row at every corner, on the schematic beside the extracted core. Each output is loaded by the rectifier stand-in (benches/core_load.spice), and the references come from the bias block through benches/bias_feed.spice. The extracted figures come from `signoff run signoff/receiver.toml -j 8` (the receiver's core benches simulate build/extracted/tia_core_open_reduced.spice from `make extract`) and the schematic ones from `signoff sim signoff/receiver.toml cm_settle cm_loop ota_gain tia_loop noise --corner tt,slow,fast --schematic --samples 0`, both on the design of commit 77f0a34.

| Figure | Limit | tt sch | tt ext | slow sch | slow ext | fast sch | fast ext |
|---|---|---|---|---|---|---|---|
| cm_settle.cm_error_mv (worse of lit and dark) | -20 to 20 | -9.69 | -4.63 | -3.27 | 5.24 | -9.12 | -5.85 |
| cm_powerup.cm_error_mv (commit 593b94c, section Power-up) | -20 to 20 | -7.83 | -2.18 | 2.85 | 11.96 | -8.08 | -4.64 |
| cm_loop.pm_deg | at least 55 | 74.5 | 72.0 | 69.3 | 66.6 | 81.2 | 77.8 |
| ota_gain.dc_gain_db | at least 50 | 54.33 | 53.87 | 56.62 | 56.35 | 52.55 | 52.17 |
| ota_gain.dc_gain_voltage_driven_db | information | 40.90 | 40.79 | 42.33 | 42.23 | 40.01 | 39.91 |
| tia_loop.pm_deg | at least 50 | 61.2 | 60.6 | 64.0 | 63.6 | 59.0 | 58.3 |
| tia_loop.bw_mhz | at least 20 (plan) | 24.8 | 22.2 | 22.3 | 20.1 | 27.8 | 24.7 |
| noise.in_rms_na, a .noise estimate | at most 20 (stretch) | 3.89 | 4.00 | 3.27 | 3.37 | 4.39 | 4.51 |
| cm_mismatch.cm_error_mv, 3 sigma band of 30 samples | -15 to 15 | | -8.30 to 1.28 | | | | |

Over mismatch on the extraction (project rows cm_settle_mismatch_slow and cm_settle_mismatch_fast, and the locked row cm_mismatch):

| Figure | Samples | Mean, sigma | Least, greatest | 3 sigma band |
|---|---|---|---|---|
| cm_settle at slow, row cm_settle_mismatch_slow | 24 | 4.88, 2.82 mV | -1.85, 10.54 mV | -3.59 to 13.35 mV |
| cm_settle at fast, row cm_settle_mismatch_fast | 8 | -6.13, 3.79 mV | -11.80, -1.81 mV | -17.49 to 5.23 mV |
| cm_mismatch at tt | 30 | -3.51, 1.60 mV | -7.51, -0.77 mV | -8.30 to 1.28 mV |

These come from the same `signoff run`. The 8 samples at fast are other draws than those of the 5 fF design, because the extraction numbers its devices anew, and they spread wider than the 8 before (-10.29 to -1.60 mV). Over 24 samples at fast, `signoff sim signoff/receiver.toml cm_settle --corner fast --samples 24` gave -13.57 to 1.58 mV on this design and -12.82 to 3.05 mV on the 5 fF one.

Before the change cm_settle at slow over 30 samples had a sigma of 4.1 mV and reached about 19.5 mV at 3 sigma. The gm cell's load at L 2 um and gm/ID 8 cut its part of the cell's offset, and the drive's higher balanced level halved the systematic error after reset (12.2 to 5.5 mV at slow, extracted).

The whole receiver at tt on the old harness, which solved its operating point awake and then held pd for 73 ns (`signoff sim signoff/receiver.toml wake --corner tt`, extraction of e70273c), woke later than before: the burst present at power-up at 815.8 ns and the later burst 222.3 ns after its start, against 575.8 and 162.3 ns on commit 3fbca78. In that short sleep the outputs rose towards vdda, the CT sense node started high, and the CT sinks pulled the outputs to 0.13 V through reset. With the receiver asleep in its operating point (the receiver note), the reset switches hold the outputs at vref through the sleep, and the same command on the merged design gave 575.8 and 162.3 ns again at tt (CI figures at every corner are in the README).

The extraction moves cm_settle by up to 8.5 mV (at slow), because the wiring on the sense node and the folding nodes slows the common-mode recovery after reset, and it lowers the CM loop's crossover by about a third. The OTA gain and the TIA loop are unchanged by the new CT path within 0.2 dB and 0.3 deg. The TIA bandwidth at slow is 20.1 MHz on the extraction, at the plan's floor of 20 MHz. cm_mismatch's window (800 to 1000 ns) lies well inside the coupling pair's 9 us, so there the CT path still acts as a DC loop and its offset sets most of the spread.

## Testbenches

- cm_settle: pd falls at 100 ns, cmrst 120 ns later, both through kit buffers, and the bias block is released by the same pd. The figure is the output common mode minus 0.45 V at 400 ns, once with the photodiode model at 2 uA p-p on a 1 uA mean and once dark, and the worse is printed as cm_error_mv.
- ota_gain: the loop is opened at the OTA inputs of tia_core_open and a differential voltage of +2 mV and then -2 mV is placed in series with the gates at 1 uA mean photocurrent, clocks running. Minus the ratio of the returned differential voltage at inp/inn to that at the gates is the DC loop gain with Rf ending on the photodiode's current source, averaged over ten clock periods. The difference of the two runs removes common-mode drift. The tail's Vds comes from node voltages (0 and 2 uA from one run with the mean current stepped at 250 ns, 1 uA from the +2 mV run). Its Vdsat is a device figure, which the extraction does not carry, so `--schematic --at probe=1` prints it.
- tia_loop and cm_loop: Middlebrook double injection (T = (Tv Ti - 1)/(Tv + Ti + 2)) at the OTA inputs for the differential loop and at the OTA outputs, common mode, for the CM loop, on tia_core_open. The clock sources start low, so the AC analyses see the SC path in hold, with cmc_sc held as described under Measurement. pm_no_sc_deg comes from a second copy whose cmc_sc is tied to its own held level by a choke and grounded for AC by 1 mF. A source at the first copy's level would leave the second copy without any DC common-mode feedback, because its CT path is AC-coupled, and under mismatch its outputs would run to a rail. cm_loop prints nothing, and the sample fails, when either copy's loop gain never crosses 0 dB. bw_mhz is the -3 dB point of the differential transimpedance.
- cm_mismatch: starts from the reset state, releases cmrst at 20 ns, and averages the output common mode over 800 to 1000 ns with clocks running.
- cm_powerup: every node starts at 0 V (`uic`), and vdda, vddd and the load's bias ramp from 0 V in 20 ns, while vref comes up through its 2 kohm with 2 pF. pd is high from the ramp and falls tdelay after its end (6 us in the row), cmrst 120 ns after pd, both through kit buffers, and the bias block is released by the same pd. The figure is the dark output common mode minus 0.45 V 300 ns after the release; the wait leaves a positive error, and dark lies above lit in cm_settle at every corner. The bench clocks start 80 ns before the release: running from the ramp they moved the figure by at most 0.04 mV at a 5 us wait, at five times the CPU time.
- cm_steady: the output common mode with the SC path at its own steady state, dark, clocks running. Each of two runs starts from an operating point in which the hold capacitors carry vref - vbn plus 0 or 10 mV, imposed on cmc_sc through 1 mS that is cut at the first time step, and runs the clocked core for 240 ns. The drift of cmc_sc from 40 to 60 ns to 220 to 240 ns (each level averaged over one clock period) is linear in the start error, and its zero is the steady state, cm_error_mv. A drift slope that is not positive fails the run. The bench adds the core's schematic files itself, so signoff's run judges the schematic; `make steady` runs it on the extraction (`--core extracted`). At fast with 5 fF it gave 9.35 mV, and a 40 us transient from the ideal balance read 9.28 mV over 30 to 31 us and 9.35 mV over 39 to 40 us.
- noise: .noise of tia_core with the SC path in hold, input-referred to a current source on inp, integrated over 1 to 20 MHz. ngspice has no periodic noise analysis, so this is an estimate.
- op_core (`make op`, outside CI): the operating point above.

## Changes from the first cut

- Sink weighting 75/10 uA instead of 70/30, for the common-mode loop margin.
- cmfb_ct zero capacitor 2 pF instead of 0.5 pF, kick capacitor 1 pF instead of 250 fF.
- Cascoded vbn replica, with the SC sinks and the replica at L 4 um in fingers of the same width.
- Top sources 20 uA and tail 130 uA instead of 25 and 120 uA.
- tia_core is built on tia_core_open, which the loop testbenches use in place of their own copies, and which is the drawn cell.
- cm_loop, tia_loop and noise hold cmc_sc with a choke at the settled SC level, with rshunt and an operating-point check.
- The core testbenches take their references from the bias block, and the OTA and the CT cell now take the flat ones.
- NMOS cascodes and the replica cascode at gm/ID 20 instead of 16, and the vcn diode at gm/ID 8 instead of 6.
- Sense legs of 4.4 Mohm instead of 2.2 Mohm. At fast, 85 C the 2.2 Mohm legs fell to 1.4 Mohm and were the largest load on the outputs after the OTA itself.
- Cf 66 fF instead of 60 fF.
- The CT drive AC-coupled to the CT sinks through 2 pF, with their DC level from a replica of them, so they carry 2.5 uA each by design instead of what the SC sinks leave (section Continuous-time path share). cmfb_ct gained the cmrst pin.

## Open issues

- The DC output common mode is now set by the SC path and the vbn replica alone, so the spread of the split between the PMOS sources and the SC sinks appears there, divided by the SC sinks' transconductance (cm_error_op_mv of cm_loop). The CT path still holds the common mode within the first microseconds, which is where cm_settle and cm_mismatch look.
- For about a microsecond after reset the CT sinks carry most of the folding current, because the SC sink gates start tens of mV below vbn (Start-up and reset). A faster precharge of cmc_sc would cut the window error further. A 2 pF kick from pdb onto vbn left the outputs about 0.3 V low at 400 ns on the schematic, so it was not kept.
- From a short sleep after an awake operating point the outputs start about 0.3 V low after reset, because the CT sense node starts high and the CT sinks pull the outputs past the reset switches. No bench starts that way now, since every whole-receiver bench starts asleep with the outputs held at vref. A switch holding the sense node at vref during reset would remove the case, but it was not tried.
- The SC refresh of cmc_sc has a time constant of microseconds, because the SC sink gates at L 4 um hold about 5 pF (section Switched-capacitor path steady state). cm_settle and cm_mismatch pass because within the awake window the CT path holds the common mode.
- The TIA's closed-loop bandwidth at slow is 20.3 MHz on the extraction, at the plan's 20 MHz.

## Failures

| Symptom | Cause | Fix |
|---|---|---|
| Output CM 150 to 180 mV low 300 ns after release | 5 uA reference slewing a 1 to 2 pF PMOS gate line (L 1 um mirrors) for over 100 ns | L 0.5 um mirrors, vbn replica at 10 uA, kick capacitors from pd and pdb on the gate lines |
| cmc_ct rails high after release while the outputs are low | cmfb_ct input devices of 52 x 1 um put 0.5 pF on the sense node | gm cell at L 0.25 um and 12.5 uA, 200 fF shunt capacitors, 2.2 Mohm legs |
| Both TIA inputs at 0.85 V after release, tail out of saturation | Tail node rising at release couples through the input pair's gate capacitance into inputs held only by Rf | Inputs held at vref during reset |
| ota_gain read 39.5 dB, equal to the voltage-driven gain | A photocurrent step loads the output through Rf just as a resistor would | Loop opened at the OTA gates with a series voltage |
| tia_loop loop gain of -3 dB | The reset source started high, so the AC ran with inputs and outputs clamped to vref | Reset source held low in the loop and noise testbenches |
| ota_gain reading negative with the slow sense | Common-mode drift of a few uV leaking into the gate difference | Difference of a +2 mV and a -2 mV run over the same window |
| cm_loop read -9.5 deg while a clocks-stopped transient settled | cmc_sc at 0.21 V in the AC operating point, because 1 Tohm is no stronger than the junction gmin of the off switches | Choke to the settled SC level, operating-point check |
| CT sinks pushed off (cmc_ct 0.23 V) in the AC operating point with 10% CT share | Held level taken from an 800 ns transient that had not settled, 10 mV above its final value | Held level from the DC relation of the SC path |
| `.op` of cm_loop fails at slow, transient fallback leaves cmc_sc 177 mV off | Floating plates of the SC path, choke too slow for the pseudo-transient | `rshunt=1e10` |
| cmc_ct 100 mV above vbn at slow with 5% and 10% CT share | Replica diode at Vds 0.45 V against sinks at 0.24 V | Cascoded replica |
| cm_loop 47 deg at tt with the CT sinks and the cmfb_ct mirror at L 2 um | Mirror node of the gm cell (0.3 pF of gates) adds a pole near 80 MHz | CT side kept at L 1 um |
| tia_loop transient aborted at slow (timestep too small at cmc_sc), 11 dB loop gain at fast | Held level from a transient, as in cm_loop | Same hold as cm_loop |
| ota_gain 44.2 dB at fast with the bias block's 7.81 uA | NMOS cascode at 142 mV of Vds against 182 mV of Vdsat, gm/gds near 6 | Cascodes at gm/ID 20 and the vcn diode at gm/ID 8, 50.5 dB |
| cm_settle at slow -17.5 mV (against -10.9 mV at gm/ID 20) with cascodes at gm/ID 22 | Cascodes of 42 um put about three times the gate load of the first cut on vcn, fed by 3.21 uA at slow, so the outputs have not settled at 400 ns | gm/ID 20 (28.8 um), which gives 1.3 dB less gain at fast |
| ota_gain 51.2 dB at fast with 1 uA of mean photocurrent | The low output put the NMOS cascode 30 mV below its Vdsat with the PTAT reference at 7.8 uA | Flat references, SC sinks at L 4 um, 4.4 Mohm sense legs: 53.9 dB on the schematic |
| cm_loop crossover from 36 to 70 MHz with the SC sink's finger count | Replica fingers of another width than the sinks' (narrow-width effect, 8% in current density) | Replica of two fingers of the sinks' width, 75/10 uA split |
| ota_gain 3 dB lower on the extraction than on the schematic | 13 fF of wiring between the plates of each 5 fF sampling capacitor, so the SC path loaded each output with about 1.1 Mohm | SC block redrawn with 0.6 fF between the plates |
| Outputs 0.3 V high at the end of reset, cm_settle 155 mV at tt | The CT sink gates pinned to their replica during cmrst, while the SC sink gates were still charging, left the CT path no way to carry the folding current | cmrst shorts the coupling pair instead, so the CT path stays a DC loop through reset |
| cm_settle 10.2 mV at slow on the schematic with an NMOS reset switch across the coupling pair | The drive stands at 0.7 V in reset at slow, where the NMOS left 40 mV across the pair | Complementary switch (xk5, xk6) |
| cm_settle 12.2 mV at slow, extracted, with the gm cell's load at the CT sinks' density | After reset the drive must stand 0.3 V above its balanced level while the SC sink gates are low, and the cell's gain at slow is about 30 | Load at gm/ID 8 and L 2 um: 5.5 mV |
| cm_loop 57.7 deg at slow, extracted, with 5 uA a CT sink | The designed share set the crossover near 40 MHz at slow | Share of 2.5 uA a sink, 66.6 deg |
| Extracted core 2.4 times slower than the schematic in a receiver transient | Magic extracts every finger as its own device (257 instead of 88) | make extract merges parallel fingers into one instance with m, for the receiver's benches |

## Layout

The drawn cell is tia_core_open, all of the core in one layout. layout/draw_core.py (`make gds`) places every device as the kit's own PCell from SG13_dev, generated headless through the klayout module one variant at a time, and places and wires the cell with gdstk. Every width, length and finger count is read from netlist/sizes.spice when the script runs, so `make size` followed by `make gds` redraws the core with new sizes and no edit. The pd inverters and the reset gates are the kit's sg13g2_inv_1 and sg13g2_nor2_1 from its standard-cell GDS.

![Drawn core](core_layout.png)

The picture is generated from the GDS by layout/plot_core.py (`make core-png`) and shows the wells, devices and metals only.

### Floorplan

From the bottom up:

- The feedback network sits on the core's vertical axis, with the input reset switches and their gates at the bottom, the Cf pair over them and the Rf array on top. The two shunt capacitors of the sense legs sit at the left and right edges, and the sense node's line runs under everything.
- The sense array spans the whole width, 24 rhigh segments of 169.75 um: the eight of the CT sinks' bias resistor on top, then the two sense legs interleaved.
- The OTA band holds the OTA on the axis (from the bottom: NMOS bias row, the two sink rows, NMOS cascodes, the input pair in its ring, PMOS mirrors and cascodes), the CT block on the left (load mirror and switches, gm pair, tail, reference and the replica's feed, damping resistor, two inverters) with the coupling pair stacked above it, and the 2 pF and 1 pF damping capacitors on the right.
- The top band holds the SC block (its switch bank with the Cs pair below it, the Ch pair above it and the reset gates below its left end), then the three OTA kick capacitors and the OTA's pd inverter.

Metal4 trunks run in a corridor on each side of the OTA, and the outp, vref, pd and cmrst buses run left of the left corridor, outn right of the right one. The buses are 1.2 um apart, except that outp keeps 2.4 um from vref, which runs beside it over the whole height of the core. Metal1 is used inside the devices and for the tap rails, Metal2 for risers, Metal3 for horizontal tracks, Metal4 for trunks and buses, Metal5 for the supply straps and long horizontal links, and TopMetal1 for the capacitor top plates. The links from the sense array's ends to the sense node's risers are in Metal5 as well, so the right corridor can pass the array's right end without touching them when the OTA is the wider of the two. vssa and vdda each have three Metal5 straps (under the feedback band, between the sense array and the OTA band, over the OTA band), joined at the left edge for vssa and the right edge for vdda. vssa is the only substrate net.

Every port is labelled on metal in the top cell. The loop-break pins are labelled beside their partners where the OTA's trunks cross the feedback network's tracks: ota_inn and ota_outp on the left next to inn and outp, ota_inp and ota_outn on the right next to inp and outn.

### Matching

- Input pair: ABBA over BAAB, each unit a quarter of xm1 or xm2 (10 fingers of 9.655 um), with a one-finger dummy at both ends of both rows. The two rows are mirrored about one src rail, which ties the pair's own NWell (bulk on source), and a ptap ring surrounds the well.
- SC and CT sinks: two NMOS rows mirrored about one shared ptap rail, each with its tracks on its outer side. Each SC sink (15 fingers of 5.67 um at L 4 um) is split into two outer units, two inner units and a centre unit. In the upper row xm23 has its outer units and its centre unit and xm33 its inner units, and the lower row has the reverse, so every row is symmetric about the axis. With 15 fingers the upper row reads xm23, xm33, xm7, xm24, xm23, xm34, xm7, xm33, xm23 (3, 4, 1, 1, 1, 1, 1, 4 and 3 fingers) and the lower row xm33, xm23, xm7, xm34, xm33, xm24, xm7, xm23, xm33. xm23 then has 7 fingers in the upper row and 8 in the lower, and xm33 the reverse. The CT sinks have one unit in each row, on either side of the centre unit, which makes them a cross-coupled quad.
- CT sink replica: xm7a and xm7b of cmfb_ct are four one-finger tiles of the CT sinks' finger, one outside each CT sink unit in both rows (xm7 above), so the replica surrounds the quad it copies, drawn the same way round. Its gate and drain share one track (x2_vbc) in each row's band, and a trunk in the left corridor takes it to the CT block.
- Replica feed: xm6a sits in the CT block's PMOS row beside the reference diode xm10 it copies and the tail.
- Replica: xm12 (2 fingers of 5.67 um at L 4 um) sits at the right end of the lower sink row and its copy xm15 at the right end of the upper row, next to the sinks and drawn the same way round, so their fingers match the sinks' fingers in width, length and orientation. Both sink rows have a one-finger dummy at each end.
- NMOS cascodes: xm22, xm32, xm32, xm22 between dummies.
- CT gm pair: xm1 and xm2 of cmfb_ct as ABBA with dummies, in a well of their own tied to the tail node.
- Rf: the four segments of both sides interleaved ABBA in one array with a dummy row at each end. inp and outn leave on the right, inn and outp on the left, so the two sides are mirror images.
- Sense legs: the eight segments of both legs interleaved the same way. outp enters on the left and outn on the right, each next to its shunt capacitor.
- Cf: a mirrored pair with a dummy at both ends.
- Coupling pair (xc5, xc6): stacked left of the OTA and mirrored about the gap between them, so the bottom plates (cmc_ct) face each other and meet on a short Metal4 line, and the top plates (drive) leave at the outer ends to one Metal4 trunk right of the CT block's jumpers.
- CT sink bias resistor: its eight segments are the top rows of the sense array, the sense legs' own PCell, with the array's top dummy row beyond them. Both ends leave on the left, to cmc_ct and x2_vbc.
- Cs and Ch: each a pair mirrored about xr4, every cap at its own side's switches with a dummy on its outer side (see SC block).
- The B side of the OTA (ota_inn, foldp, ota_outp) has its trunks on the left and the A side the mirror positions on the right. Both folding nodes and both OTA outputs have the same track neighbours. In each sink row's tracks, foldp and foldn lie between two vssa lines, and vcn runs between the outputs.
- The clocks run only in the SC bank, phi1 and phi2 below its NMOS row and phi1b and phi2b above its PMOS row, each group between its row and a supply line (vssa below, vdda above). Apart from the supplies, only the SC block's own Metal4 lines to its capacitors cross them: the four plate nodes on the NMOS side, outp, outn and cmc_sc on the PMOS side. The OTA's PMOS rows lie between them and the input pair's gate tracks, 26 um below, and inp and inn are more than 130 um away.

MOS dummies have every terminal on their rail. Capacitor dummies have their plates shorted and resistor dummies are shorted by a Metal1 line, and both are tied to vssa by short metal to the nearest vssa wiring, so signoff's lvs drops them and no net of the extraction is left without a DC path. Every rhigh and rppd is a straight PCell segment.

The rows take their widths from the sizes. A device whose fingers would be longer than 8 um (12 um for the SC sinks and the replica, 10 um for the input pair) gets more fingers, and the axis and the right column move out with the OTA. The SC switches are the exception: each is drawn as one finger, and `make gds` stops with a message if a size needs more. A finger count that is no multiple of four leaves an SC sink one or two fingers more in one sink row than in the other. On copies of the project with the SC sink and replica sizes below, `signoff run signoff/core.toml --only drc,lvs -j 2` passed both checks:

| SC sinks, W in fingers | Replica, W in fingers | Cell, um | area_um2 |
|---|---|---|---|
| 85.05 um in 9 | 11.34 um in 2 | 189.8 x 219.2 | 41602 |
| 85.05 um in 10 | 11.34 um in 2 | 191.2 x 217.4 | 41556 |
| 85.05 um in 12 | 11.34 um in 2 | 195.6 x 214.5 | 41953 |
| 85.05 um in 13 | 11.34 um in 2 | 198.5 x 213.4 | 42367 |
| 85.05 um in 16 | 11.34 um in 2 | 204.3 x 211.7 | 43254 |
| 85.05 um in 15 | 5.67 um in 1 | 198.5 x 211.7 | 42022 |
| 85.05 um in 15 | 17.01 um in 3 | 207.3 x 211.7 | 43876 |
| 100 um in 9 | 11.34 um in 2 | 189.8 x 222.6 | 42232 |
| 100 um in 10 | 11.34 um in 2 | 191.2 x 220.3 | 42128 |
| 100 um in 15 | 11.34 um in 2 | 202.9 x 213.7 | 43353 |
| 100 um in 16 | 11.34 um in 2 | 204.3 x 212.8 | 43491 |

With 40 fingers of 2.5 um the OTA is wider than the sense array, and the cell (303.3 x 211.7 um, 64198 um2, over the 62500 limit) still passed both checks. At 10 fingers the left corridor came under the SC block's reset gates, whose supply drops then met its trunks at the top strap (V4.a in drc), so the SC block is kept right of that corridor.

### SC block

Each sampling capacitor is switched at 50 MHz, so every femtofarad on its plate nodes (x3_ap, x3_bp, x3_an, x3_bn) loads the OTA output it samples like a resistor of 1/(50 MHz x C). The block is drawn to keep these four nodes small and apart.

- The three switches of each plate node share one diffusion in each row. The PCell has three fingers, its columns read outp, ap, vref, ap for the ap group and cmc_sc, bp, vbn, bp for the bp group, and every finger has a gate contact of its own. xr3 and xr4 are single fingers. From the left end the NMOS row reads xr3p, the ap group, the bp group and xr4, then the n side mirrored, and the PMOS row above repeats it.
- The two node columns of a group meet on a Metal2 bar at mid-finger, which ends in the gap towards xr4. There a Metal4 line joins the NMOS and PMOS bars across the track band, clear of the source risers on both sides.
- Every source runs in Metal2 straight from its NMOS to its PMOS column through one band of Metal3 tracks: vbn, cmc_sc, vref, an empty track, then outp on the left half and outn on the right.
- Each Cs lies under the NMOS gate tracks midway between its two nodes. The top plate climbs to the a node on one side and the bottom plate leaves the cap's inner edge and climbs to the b node on the other, 3 um away, so the two nodes never run side by side. The dummy on the outer side carries its TopMetal1 strip away from the bank. The switch bank stands higher by the height of Cs, so that the dummies' Metal5 pads clear the vdda strap under the block.
- Each Ch lies over the PMOS gate tracks above its side's xr3. The top plate drops onto xr3's output column and the bottom plate onto the cmc_sc track, both under the cap.
- xr4 has 2.2 um gaps on both sides, which keeps the bp and bn lines 4 um apart.

Wiring capacitance of the plate nodes in fF, summed per net pair from build/extracted/tia_core_open.spice (`make extract` on commit 77f0a34). The partner is the node on Cs's other plate, and the drawn Cs itself is the cap_cmim device, not wiring.

| Node | Total | To its partner | Largest to the other side | To vssa | To the clocks and resets |
|---|---|---|---|---|---|
| x3_ap | 3.48 | 0.73 | 0.18 (x3_an) | 1.16 | 0.45 |
| x3_bp | 3.61 | 0.73 | 0.30 (x3_bn) | 1.25 | 0.42 |
| x3_an | 3.53 | 0.73 | 0.18 (x3_ap) | 1.24 | 0.44 |
| x3_bn | 3.61 | 0.73 | 0.30 (x3_bp) | 1.26 | 0.42 |

Sharing the diffusion also leaves each node two drain columns in each row instead of three, so the extracted switches put less junction area on it.

### Results

From `signoff run signoff/core.toml -j 2` on commit 77f0a34, which ended in SIGNOFF PASS (46.3 CPU-s):

| Check or figure | Result |
|---|---|
| drc (kit main and maximal decks) | no violation |
| lvs | 141 devices and 21 ports match |
| tia_core_open.area_um2 | 48421 (205.8 x 235.3 um), against 62500 |
| tia_core_open.wiring_fF | 2144 |
| cm_loop_pm, extracted, tt / slow / fast | 72.2 / 67.1 / 77.9 deg, at least 55 |
| fault input_nwell_tie | caught by lvs (the pair's well becomes a net of its own) |

The cm_loop row uses benches/core_cm_loop.spice, which instantiates no other block and feeds ib_ota and ib_cm from bench sources at what the bias block's flat outputs deliver: 5.05 uA at tt, 4.45 uA at slow and 5.99 uA at fast (i_thr_ua of the startup bench in the Bias note, section Testbench). The deck is not told its corner, so it picks the current from vdd (`iref_ota`, `iref_cm` at the top of the deck). That run printed:

| Corner | pm_deg | crossover_mhz | pm_no_sc_deg | crossover_no_sc_mhz | loop_gain_10k_db |
|---|---|---|---|---|---|
| tt | 72.2 | 25.4 | 71.2 | 22.5 | 48.6 |
| slow | 67.1 | 29.2 | 67.4 | 25.1 | 53.4 |
| fast | 77.9 | 22.1 | 75.1 | 20.4 | 41.3 |

The wiring lowers the crossover by about a third at every corner (Common-mode loop) and adds 2.5 to 3.4 deg of margin.

The kit's DRC deck on one thread (`run_drc.py --mp=1 --no_density`) found M3.b and V3.b at the first drawing, where the replica line met its corridor trunk 0.15 um from the sink rows' cmc_ct and x2_vbc tracks. The line now climbs above the CT block before it joins the trunk.

Wiring capacitance of each port, to ground and to every other net, summed from the netlist that `signoff extract signoff/core.toml tia_core_open` writes to build/extracted/tia_core_open.spice (`make extract` on commit 77f0a34) with `awk '/^\.subckt/ {for (i = 3; i <= NF; i++) p[$i] = 1} /^Cw/ {t[$2] += $4; t[$3] += $4} END {for (n in p) printf "%s %.1f\n", n, t[n] * 1e15}' build/extracted/tia_core_open.spice`:

| Port | fF | Port | fF | Port | fF |
|---|---|---|---|---|---|
| inp | 17.4 | ota_inp | 99.9 | vref | 51.5 |
| inn | 17.5 | ota_inn | 105.0 | vbn | 99.1 |
| outp | 40.2 | ota_outp | 53.0 | cmc_sc | 184.2 |
| outn | 43.8 | ota_outn | 46.2 | ib_ota | 61.8 |
| phi1 | 9.0 | phi1b | 8.8 | ib_cm | 8.0 |
| phi2 | 8.4 | phi2b | 8.2 | pd | 113.9 |
| cmrst | 48.5 | vdda | 280.5 | vssa | 1239.5 |

cmc_sc carries 107 fF to vssa, because its tracks cross both sink rows next to vssa lines and its trunk climbs the left corridor to the SC bank, and 30 fF to cmc_ct, whose tracks and trunk run beside it. outp carries 8.0 fF to vref, most of it from the two buses. The folding nodes carry 163.7 fF (foldp) and 160.0 fF (foldn). Of the CT path's inner nets, cmc_ct carries 114 fF (against the coupling pair's 2 pF), the replica line x2_vbc 69 fF, the drive 48 fF, the sense node 48 fF and the damping node 37 fF. cmrst gained 15 fF from its new branch to the CT block.

### Kit notes

- The cmim PCell draws its TopMetal1 narrower than TM1.a allows on small caps (1.26 um wide on a 1.77 um cap). The script covers every top plate with a TopMetal1 strip 1.64 um wide that also carries it out of the capacitor.
- The ntap1 PCell draws nBuLay around the tap, so every NWell tie is drawn 1 um wide and wells of different nets are kept more than 2.2 um apart.
- KLayout's SPICE reader in the kit's LVS deck does not apply the global .param values of netlist/sizes.spice inside subcircuits, so `make core-gds` runs that deck in extraction mode only. The comparison of record is signoff's lvs.
- The latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules are judged by the kit's main and maximal decks inside signoff's drc, which passes. The project keeps no DRC script of its own for them, so no figure of ours measures those two rules separately.

### Regenerating

```
make gds                                           # build/gds/tia_core_open.gds from netlist/sizes.spice
make core-gds                                      # kit DRC (one thread), kit LVS extraction, Magic capacitance, in build/core/
make core-png                                      # doc/core_layout.png
signoff run signoff/core.toml -j 2                 # drc, lvs, pex, cm_loop_pm at three corners, the layout fault
signoff extract signoff/core.toml tia_core_open    # build/extracted/tia_core_open.spice
```

`make core-gds` found no violation with the kit's DRC deck on one thread (78 s) and took 89 s in all. Density rules are left out there and in signoff, because the core is a block rather than a finished tile.
