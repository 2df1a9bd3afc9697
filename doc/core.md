# TIA core

The core is a resistive-feedback TIA on a fully differential folded-cascode OTA with a PMOS input pair and hybrid common-mode feedback. Rf is 100 kohm of rppd on each side (inp to outn, inn to outp) with Cf = 60 fF of cap_cmim across it. The NMOS sinks of the folded cascode are split 7:3. The switched-capacitor path (cmfb_sc) drives the 70% sinks through cmc_sc and holds the output common mode to the 0.45 V reference. The continuous-time path (cmfb_ct) senses the outputs through two rhigh legs and drives the 30% sinks through cmc_ct with a 200 uS gm cell, with the 10 kohm damping resistor in series with 0.5 pF from cmc_ct to vssa. The technique follows "Overview of fully differential op-amp circuit design", sections 2.1 (PMOS-input folded cascode) and 2.2 (dual-mode switched-capacitor and continuous-time CMFB, 70/30 weighting), carried to 1.2 V.

The first cut meets cm_settle, tia_loop, noise and the three-sample cm_mismatch run at every corner it was run at, and ota_gain at tt and slow. It misses ota_gain at fast (48.7 dB) and the common-mode loop phase margin at every corner (see Open issues).

## Blocks and ports

Every block has `vdda vssa pd` first, pd high = power down.

| Subcircuit | Ports after `vdda vssa pd` | Notes |
|---|---|---|
| ota | `inp inn outp outn cmc_sc cmc_ct vbn ib` | inp rising moves outn down. vbn is an output: a diode replica of the 70% sink at its current density, fed from ib. ib is a 5 uA reference sunk by the bias block out of the pin. |
| cmfb_ct | `outp outn vref cmc_ct ib` | ib is the 5 uA ib_cm reference, sunk as above. cmc_ct rises with the output common mode. |
| cmfb_sc | `outp outn vref vbn cmc_sc phi1 phi1b phi2 phi2b cmrst` | phi1 precharges the sampling capacitors to vref and vbn; phi2 puts them across the hold capacitors. Reset (cmrst or pd high) drives every capacitor plate to its nominal level: output side and both outputs to vref, cmc side and cmc_sc to vbn. |
| tia_core | `inp inn outp outn vref vbn phi1 phi1b phi2 phi2b cmrst ib_ota ib_cm` | ota + cmfb_ct + cmfb_sc + Rf/Cf. During reset the inputs are also held at vref. vbn is brought out for probing. |

In power down every PMOS gate line goes to vdda and every NMOS gate line to vssa (including vbn, so cmc_sc goes to 0 V through the reset switch). The outputs and inputs are held at vref by the reset switches, which the sequencer keeps on during pd and for 120 ns after release.

## Operating point

Reset operating point (outputs held at vref), from `.op` on the schematic. The OTA reference and cmfb_ct reference are bench 5 uA sinks.

| Quantity | tt | slow |
|---|---|---|
| Input pair, each (xm1, xm2) | 59 uA, gm 1.42 mS | 54 uA, gm 1.64 mS |
| Tail (xm5) | 118 uA, Vds 375 mV, Vdsat 149 mV | 107 uA, Vds 173 mV, Vdsat 123 mV |
| Tail drain (src) | 0.825 V | 0.907 V |
| Top sources (xm20, xm30), each | 23 uA, Vds 197 mV, Vdsat 149 mV | 22 uA, Vds 158 mV, Vdsat 123 mV |
| Folding nodes | 0.250 V | 0.237 V |
| 70% and 30% sinks, each side | 56.5 and 25.8 uA | 51.6 and 24.3 uA |
| NMOS cascode Vds, Vdsat | 201, 139 mV | 214, 111 mV |
| vbn, cmc_sc, cmc_ct | 0.382, 0.382, 0.387 V | 0.446, 0.446, 0.452 V |
| vcn, vcp | 0.580, 0.527 V | 0.639, 0.382 V |
| vdda current, ota + cmfb_ct (references included) | 226 uA | 208 uA |

Tail headroom against mean photocurrent (design-review finding R2), from the ota_gain bench:

| Corner | Vds / Vdsat at 0 uA | 1 uA | 2 uA |
|---|---|---|---|
| tt | 375 / 149 mV | 424 / 149 mV | 473 / 149 mV |
| slow | 172 / 123 mV | 225 / 123 mV | 277 / 123 mV |
| fast | 586 / 169 mV | 631 / 169 mV | 676 / 169 mV |

The dark case is the tightest because the photocurrent is drawn out of inp and lowers the input common mode. At slow the tail keeps 49 mV above Vdsat.

## Sizing

- Input pair: gm/ID 24 at 60 uA, L 0.5 um, 357 um wide, bulk on the common source. |Vgs| is 0.36 V at tt and stays below 0.45 V at slow.
- Tail and top sources: gm/ID 14, L 0.5 um, mirrored 24:1 and 5:1 from the ib diode. L 0.5 um rather than 1 um keeps the gate line near 0.5 pF for start-up.
- Sinks: gm/ID 12, L 1 um, 59.5 + 25.5 uA per side. The replica for vbn runs 10 uA at the same density (two 5 uA mirror copies), so vbn and cmc_sc charge within the reset time.
- NMOS cascode: gm/ID 16, L 1 um. With L 0.5 um the cascode intrinsic gain at 0.2 V Vds was only 16 and the loop gain read 50.6 dB at tt; L 1 um raised it to 52.2 dB.
- Cascode gate lines: diodes at gm/ID 6 (xm14, xm16) put the folding nodes near 0.25 V and leave the top sources about 0.2 V.
- cmfb_ct: 2.2 Mohm rhigh legs (1.4 Mohm at fast, 85 C), 200 fF shunt capacitor across each leg, gm cell xm1/xm2 at gm/ID 16 and 12.5 uA (0.2 mS), L 0.25 um to keep the sense node load small, NMOS mirror load at the density of the 30% sinks, so that cmc_ct balances at their gate voltage.
- cmfb_sc: Cs = 5 fF (4 Mohm at 50 MHz on each output) and Ch = 25 fF. The plan's starting value of 500 fF would load each output with 40 kohm. Transmission gates are 0.3/0.13 um NMOS with 0.6/0.13 um PMOS.
- Cf = 60 fF gives 59 deg TIA phase margin at tt with 25 MHz closed-loop bandwidth.

## Start-up and reset

Three measures make the core settle within the 300 ns budget:

- The OTA gate lines carry about 0.5 pF each, which a 5 uA reference takes some 50 ns to slew. 200 fF capacitors from pd to the ib and vcp lines and from pdb to vbn, and 250 fF from pdb to the zero capacitor of cmfb_ct, kick the lines most of the way at release, so PMOS sources and NMOS sinks arrive together.
- While reset is asserted the TIA inputs are held at vref (tia_core). Without it, the tail node rising at release drags both inputs up through the 0.7 pF gate capacitance of each input device, and the input common mode takes Rf times that capacitance to return.
- The cmfb_ct gm cell uses small input devices and 200 fF shunt capacitors. Any capacitance on the sense node turns a common-mode step into an error that decays only with half a sense leg times the sense capacitance (about 0.5 us).

## CMFB paths and the common-mode loop

| Path | DC gain | Gain above 30 MHz |
|---|---|---|
| CT, out CM to cmc_ct | gm times the gm cell output resistance, about 10 | gm times 10 kohm = 2, into 2 x 0.31 mS of 30% sinks |
| SC, out CM to cmc_sc | 1 with clocks running (Ch refreshed to vref - vbn) | Ch divider against the 70% gates, about 0.18, into 2 x 0.68 mS |

The CT path is therefore the larger at high frequency and also at DC. The measured common-mode loop gain (cm_loop, SC held) is 74 dB at 10 kHz at tt, and it crosses 0 dB at 171 MHz with -190 deg, a phase margin of -9.5 deg (-4.1 deg without the SC path, crossing at 149 MHz). The lag near crossover comes from the folding nodes, the cmc_ct node (10 kohm against the 30% gates) and the gm cell mirror. A transient of the whole core with the clocks stopped (SC in hold, released from reset at 20 ns) settles to +0.65 mV and shows no oscillation over 300 to 500 ns, which does not agree with the AC figure. We have not resolved this, so the AC figure is the one reported.

We tried moving the crossover down with a 4 pF capacitor from the sense node to vssa, which divides the fast sense by about 10. The loop then crossed at 32 MHz with 49.8 deg at tt (47.7 deg slow, 60.9 deg fast), but the sense time constant grew to about 5 us and cm_settle failed (-71 mV tt, -137 mV slow, -60 mV fast). That change was taken out.

## Results

Schematic with estimated wire loads, each output loaded by the rectifier stand-in (benches/core_load.spice), bias references from bench 5 uA sources.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| cm_settle.cm_error_mv (worse of 1 uA mean and dark) | -6.8 | -10.6 | -4.1 | -20 to 20 |
| cm_settle.cm_error_dark_mv | -6.4 | -7.7 | -3.7 | |
| ota_gain.dc_gain_db | 52.2 | 54.6 | 48.7 | >= 50 (budget 56 at fast) |
| ota_gain.dc_gain_voltage_driven_db | 39.7 | 41.7 | 37.7 | information |
| tia_loop.pm_deg | 59.2 | 64.4 | 57.1 | >= 50 |
| tia_loop.bw_mhz | 25.0 | 23.7 | 26.3 | >= 20 |
| tia_loop.crossover_mhz | 23.1 | 26.6 | 21.8 | |
| cm_loop.pm_deg | -9.5 | 14.4 | 8.7 | >= 55 |
| cm_loop.pm_no_sc_deg | -4.1 | 8.2 | 7.3 | information |
| cm_loop.crossover_mhz | 171 | 88 | 137 | |
| noise.in_rms_na | 3.96 | 3.59 | 4.66 | <= 20 (stretch) |
| cm_mismatch.cm_error_mv, 3 samples at tt | -0.46 to 2.67 (sigma 1.63, 3 sigma band -3.5 to 6.3) | | | -15 to 15 at 3 sigma |

Commands (the same bench names go in signoff/receiver.toml):

```
signoff sim signoff/receiver.toml cm_settle --corner tt      # and --corner slow, --corner fast
signoff sim signoff/receiver.toml ota_gain --corner tt
signoff sim signoff/receiver.toml tia_loop --corner tt
signoff sim signoff/receiver.toml cm_loop --corner tt
signoff sim signoff/receiver.toml noise --corner tt
signoff sim signoff/receiver.toml cm_mismatch --corner tt --samples 3
```

## Benches

- cm_settle: pd falls at 100 ns, cmrst 120 ns later, both through kit buffers; the bias stand-ins ramp with pd in 5 ns. The figure is the output common mode minus 0.45 V at 400 ns, once with the photodiode model at 2 uA p-p on a 1 uA mean and once dark, and the worse is printed as cm_error_mv.
- ota_gain: the loop is opened at the OTA inputs (bench copy of tia_core with separate OTA pins) and a differential voltage of +2 mV and then -2 mV is placed in series with the gates at 1 uA mean photocurrent, clocks running. The gates draw no DC current, so minus the ratio of the returned differential voltage at inp/inn to that at the gates is the DC loop gain with Rf ending on the photodiode's current source, averaged over ten clock periods. The difference of the two runs removes common-mode drift. A step of photocurrent gives the same reading as the voltage-driven case, because the OTA must then deliver the step through Rf, so it is not used.
- tia_loop and cm_loop: Middlebrook double injection (a voltage run and a current run, T = (Tv Ti - 1)/(Tv + Ti + 2)) at the OTA inputs for the differential loop and at the OTA outputs, common mode, for the CM loop. The clock sources start low, so the AC analyses see the SC path in hold, and cmc_sc gets the mean of a preceding 800 ns transient through 1 Tohm. pm_no_sc_deg comes from a second copy whose cmc_sc is driven by a voltage source at the same level. bw_mhz is the -3 dB point of the differential transimpedance.
- cm_mismatch: starts from the reset state (the settled nominal state of the SC path), releases cmrst at 20 ns, and averages the output common mode over 800 to 1000 ns with clocks running.
- noise: .noise of tia_core with the SC path in hold (held node through 1 Tohm, value from a transient), input-referred to a current source on inp, integrated over 1 to 20 MHz. ngspice has no periodic noise analysis, so this is an estimate. Default solver.

## Changes from the plan

- vbn is generated inside the ota from ib (replica of the 70% sink), and cmfb_sc has the new cmrst input.
- The reset also holds the TIA inputs at vref (tia_core), for the reason given above.
- The OTA draws 226 uA with cmfb_ct (plan 180 + 30 uA): 120 uA tail, 2 x 25 uA top sources, 30 uA of bias lines.
- The rectifier stand-in adds 0.55 pF to each output and the sense shunt capacitors 0.2 pF differentially.

## Open issues

- ota_gain at fast is 48.7 dB, below the 50 dB row and the 56 dB budget. Ro is set by the NMOS side: the folding node sees 54 uS (sinks 48 uS, input device 6 uS) and the NMOS cascode gives an intrinsic gain of about 20 at 0.2 V Vds, so Ro is about 0.4 Mohm at tt. The rhigh sense (2.2 Mohm) and Cs (4 Mohm) are not the limit.
- cm_loop.pm_deg is far below 55 deg. The CT path alone, at the specified 200 uS and 10 kohm into the 30% sinks, crosses near 150 MHz, where the folding-node and cmc_ct poles leave no margin. Lowering the crossover by dividing the sense slows the CT sense and breaks cm_settle, as described above.
- The AC and transient views of the CM loop in hold disagree (see above).
- At slow the `.op` before the cm_loop AC analyses does not converge by gmin or source stepping and ngspice falls back to a transient operating point; the slow cm_loop figures rest on that point.
- cm_mismatch has been run with 3 samples only; the row asks for 30.

## Failures

| Symptom | Cause | Fix |
|---|---|---|
| Output CM 150 to 180 mV low 300 ns after release | 5 uA reference slewing a 1 to 2 pF PMOS gate line (L 1 um mirrors) for over 100 ns | L 0.5 um mirrors, vbn replica at 10 uA, kick capacitors from pd and pdb on the gate lines |
| cmc_ct rails high after release while the outputs are low | cmfb_ct input devices of 52 x 1 um put 0.5 pF on the sense node, so the sense node followed the outputs with a 1 us time constant | gm cell at L 0.25 um and 12.5 uA, 200 fF shunt capacitors, 2.2 Mohm legs |
| Both TIA inputs at 0.85 V after release, tail out of saturation | Tail node rising at release couples through the input pair's gate capacitance into inputs held only by Rf | Inputs held at vref during reset |
| ota_gain read 39.5 dB, equal to the voltage-driven gain | A photocurrent step loads the output through Rf just as a resistor would | Loop opened at the OTA gates with a series voltage |
| tia_loop loop gain of -3 dB | The reset source started high, so the AC ran with inputs and outputs clamped to vref | Reset source held low in the loop and noise benches |
| ota_gain reading negative with the slow sense | Common-mode drift of a few uV leaking into the gate difference | Difference of a +2 mV and a -2 mV run over the same window |
