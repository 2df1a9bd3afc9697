# Rectifier (envelope detector)

The rectifier turns the TIA's differential 10 MHz tone into a slow envelope `env` and compares it, through an identical replica chain, with the threshold voltage `V_T = vthp - vthn`. The comparator after it only has to decide the sign of `env - env_ref`.

Each chain has a resistively loaded NMOS preamp, an NMOS source-coupled pair used as a maximum detector, and an RC averaging filter. The signal chain is AC-coupled through 0.5 pF cap_cmim into an rppd bias network. The replica chain has no coupling: its gates sit on `vthp` and `vthn`, which are tied through 100 kohm each to the mean of the signal chain's coupled nodes, so both preamps see the same input common mode. A tone of amplitude `a` at the input raises `env` by about `G a / pi` above the zero-signal level, and the replica's DC input raises `env_ref` by about `G V_T / 2`, so the sign of `env - env_ref` compares `(2/pi) a` with `V_T` through the same gain `G`.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| `vdda`, `vssa` | supply | 1.08 to 1.32 V | |
| `pd` | in | logic on vdda | high: no current, `env` and `env_ref` pulled to vdda |
| `inp`, `inn` | in | TIA outputs, CM 0.45 V | 0.5 pF coupling cap plus about 25 fF of wiring and gate per side |
| `vthp`, `vthn` | in | mean node +/- V_T/2 | threshold current enters `vthp` and leaves `vthn`; this block sets their common mode |
| `settle` | in | logic on vdda | high: coupled nodes shorted to `vb`, averaging resistors bypassed, and with `pd` low the precharge on |
| `env`, `env_ref` | out | 0.29 to 0.72 V | 0.8 pF hold capacitor on each, drives the comparator gates |
| `ib` | in | PMOS diode, about 0.72 V at tt | 5 uA sunk by the bias block |

## Design

- Coupling: 0.5 pF into 150 kohm to `vb` in parallel with 360 kohm to the mean node. The differential resistance is 106 kohm, so the corner is 3.0 MHz (53 ns).
- Mean node: two 360 kohm resistors across the coupled nodes. Nothing else loads it except the two 100 kohm ties from `vthp` and `vthn`, whose currents cancel.
- `vb`: 10 uA into 25 kohm over two diode-connected pair devices, so the preamp tails keep 0.25 V at every corner. It has no decoupling capacitor because it must charge the coupling capacitors through the settle switches within 300 ns.
- Preamp: NMOS pair, L 0.5 um, W 8.84 um, 5 uA a side (gm/ID target 24), 80 kohm rppd loads. The tail is two 5 uA units at L 1 um.
- Maximum detector: NMOS followers, L 0.5 um, W 4.02 um, on a 5 uA tail. At the threshold the preamp output swings about 10 nUT, so the pair follows the larger gate.
- Filter: 250 kohm rppd into 0.8 pF (200 ns, 3.8 times the coupling time constant). Transmission gates bypass the 250 kohm while `settle` is high, so both filters start from their zero-signal levels when `settle` falls.
- Bias: PMOS diode on `ib` (L 1 um) mirrored 1:1 into the NMOS tail reference and 2:1 into `vb`. The active current is 50.7 uA at tt, including the 5 uA of the diode itself.
- Precharge: while `settle` is high and `pd` is low, a second `vb` leg drives the mean node, `vb` and the replica's inputs to their awake levels (Settling from sleep).
- Power down: the mirror gates are pulled to their off rails. `env` and `env_ref` are pulled up to vdda rather than down, because a pull-down would draw current through the followers.

The gain is `(gm/ID) x I RL`, so it is a ratio of resistors only when the bias current is PTAT in the way a weak-inversion beta multiplier makes it (gm = I / (n UT)). The benches use a flat 5 uA bench current, so the gain falls with temperature (18.1 dB at slow, 15.6 dB at fast). The threshold does not depend on the gain because both chains share it, but the comparator's offset does, through the envelope slope.

## Operating point

From `make op` (bench op_rectifier: the rectifier on the receiver's own bias block and threshold string, no tone, averaged over 1.2 to 1.4 us after power-down release, schematic). `ib_rect` is the bias block's PTAT output, 5.27, 3.21 and 7.81 uA at tt, slow and fast.

| Quantity | tt | slow | fast |
|---|---|---|---|
| `vb` (V) | 0.542 | 0.530 | 0.567 |
| coupled nodes (V) | 0.520 | 0.513 | 0.545 |
| mean node (V) | 0.475 | 0.479 | 0.498 |
| preamp output CM (V) | 0.796 | 0.847 | 0.730 |
| preamp tail Vds / Vdsat (mV) | 227 / 146 | 151 / 107 | 306 / 187 |
| pair Vds / Vdsat (mV) | 729 / 115 | 639 / 89 | 840 / 139 |
| detector tail Vds / Vdsat (mV) | 471 / 146 | 441 / 107 | 480 / 187 |
| preamp gm/ID reported by the model (1/V) | 24.2 | 34.3 | 18.5 |
| pair gm/ID reported by the model (1/V) | 23.4 | 32.5 | 18.2 |
| `env` / `env_ref` (V) | 0.472 / 0.546 | 0.443 / 0.510 | 0.482 / 0.552 |
| `env - env_ref`, no tone (mV) | -73.5 | -67.0 | -69.8 |
| `vthp - vthn` (mV) | 27.1 | 26.0 | 29.4 |
| vdda current, active (uA) | 53.1 | 30.3 | 81.6 |

## Threshold

The law is not exactly `(2/pi) a = V_T`. Near the tone's zero crossings the detector pair shares its tail (a soft maximum), and the preamp compresses the tone's peaks more than the replica's DC input. With `V_T` = 32 mV the detection threshold came out at 1.195 uA p-p at tt, so we need:

- `V_T` = 27.0 mV (measured `vthp - vthn`) for 1.0 uA p-p at tt.
- The two 100 kohm ties are 200 kohm across `vthp` and `vthn` and take 2.7% of the threshold current. At 5 uA the threshold string must be 5.55 kohm for 27 mV. The threshold stand-in uses exactly that.

The bench converts photocurrent with an ideal 100 kohm while the stand-in's `V_T` follows the rppd corner (29.4 mV at slow, 24.6 mV at fast). The receiver's Rf is rppd as well, which removes most of the spread seen below (scaled by the rppd corner the threshold is 1.02 uA at slow and 0.99 uA at fast).

## Settling from sleep

After a long sleep every node of the chain sits near vssa, apart from `env` and `env_ref`, which the power-down pull-ups hold at vdda. Most nodes come up within the 300 ns of `settle`. The exception is the common mode of the mean node and the threshold string. The string's segment switches and their wells put a few pF on the common mode of `vthp` and `vthn`, and that capacitance charges through the 100 kohm ties and the 360 kohm mean resistors, with a time constant near 1 us. While the replica's inputs are low its tail has no headroom, so `env_ref` sits high and `env - env_ref` is far below its settled value at the first counted strobe (the Design review, M3).

The precharge is a copy of the `vb` leg at twice its current: four mirror units into 560 ohm, 560 ohm and 11.94 kohm of rppd over four diode-connected pair devices, switched at their foot by an 8/0.13 um NMOS. The node between the two 560 ohm taps (`pre_c`) therefore has the current density and resistor drop of `vb` itself and sits at its level, so nothing moves when the precharge lets go. While it is on:

- `mid` and `vb` are joined to `pre_c` through 4/0.13 um transmission gates. `vb` then no longer feeds the mean network's charge through 25 kohm, and the coupled nodes follow it through the settle switches as before.
- `vthp` goes through 60 kohm and a 1/0.13 um transmission gate to the upper tap, and `vthn` likewise to the lower tap, 11.8 mV above and below `pre_c` at tt. The two are never joined. Against the 30 kohm string at code 4 the taps set about a fifth of V_T while settling, and the string the rest. The taps follow the PTAT `ib` and not I_thr, so they are low at slow and high at fast, and 560 ohm (a little under V_T / 2 at tt) splits that error between the two corners. A larger resistor left the string's common mode low when `settle` fell, and a smaller one let the taps move V_T by millivolts at fast.
- `env` and `env_ref` get a second bypass of 4/0.13 um transmission gates, in parallel with the 1 um settle bypass. They start at vdda, and at slow the 1 um gates alone left `env_ref` well above `ref_s` when `settle` fell. Both chains get the same gates, so their charge injection cancels in `env - env_ref`.
- The gate is sg13g2_nor2_1 of `pd` and `settleb`, with an sg13g2_inv_1 for the PMOS halves. `settle` is high through the whole sleep, so the precharge must also follow `pd`. In sleep the switches are open and the leg's mirror gate is at vdda, so it adds no power-down current.

The leg draws four times `ib` (about 21 uA at tt), but only for the 300 ns of `settle`.

| Device (sizing/rectifier.toml) | Size |
|---|---|
| `rect_charge_sw_n`, `rect_charge_sw_p` | transmission gates to the taps, W 1 um, L 0.13 um |
| `rect_charge_gate` | leg switch, NMOS W 8 um, L 0.13 um |
| `rect_charge_bypass_n`, `rect_charge_bypass_p` | gates to `mid` and `vb`, and the filter bypass while precharging, W 4 um, L 0.13 um |
| `rect_charge_tap` | rppd 560 ohm, one a side of `pre_c` |
| `rect_charge_leg` | rppd 11.94 kohm, 12.5 kohm with a tap |
| `rect_charge_series` | rppd 60 kohm in two segments, one each to `vthp` and `vthn` |
| mirror units and diodes | `rect_mirror` and `rect_vb_diode`, four of each |

## Results

Commands: `signoff sim signoff/receiver.toml detector --corner tt` (and `mean_step`, `rectifier_cm`, each with `--corner tt`, `slow`, `fast`). The benches were run through the same decks and cells in a private configuration.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `detector.threshold_ua_pp` | 0.994 | 1.106 | 0.900 | 0.71 to 1.41 |
| `detector.threshold_offset_ua_pp` | 0.956 | 1.067 | 0.844 | |
| `detector.threshold_shift_pct` | 3.9 | 3.5 | 6.2 | below 10 |
| `detector.env_slope_mv_per_ua` | 68.9 | 83.2 | 54.7 | information |
| `detector.vt_mv` | 27.0 | 29.4 | 24.6 | information |
| `detector.preamp_gain_db` | 16.7 | 18.1 | 15.6 | at least 15 |
| `mean_step.margin_step_mv` | -33.5 | -51.1 | -20.1 | below 0 |
| `mean_step.margin_steady_mv` | -34.4 | -52.5 | -20.8 | information |
| `mean_step.detections_0u5` | 0 | 0 | 0 | 0 |
| `mean_step.detections_2u` | 74 | 69 | 76 | above 0 |
| `mean_step.t_detect_2u_ns` | 114 | 215 | 74 | |
| `rectifier_cm.cm_gain_step` | 0.025 | 0.034 | 0.034 | |
| `rectifier_cm.cm_gain_ripple` | 0.043 | 0.040 | 0.064 | |
| `rectifier_cm.cm_gain` | 0.043 | 0.040 | 0.064 | at most 0.1 |

The detector bench ramps the tone amplitude from 0 to 2 uA p-p over 3.6 us and back. The threshold is the mean of the first detection going up and the last going down, which cancels the filter's lag (0.10 to 0.14 uA each way). The slope is taken from 100 ns averages 250 ns either side of the rising detection. A second comparator on the same envelope has 3 mV in series with its `inp`.

The mean step of the 0.5 uA burst raises `env - env_ref` by at most 0.7 to 1.3 mV above its settled value, about 3% of the threshold margin (the aim is below 20%). The averaging filter alone carries this, as the bench counts every strobe after `settle` falls.

Most of the common-mode figure is not common mode. With no common-mode input at all, the comparator's kickback moves `env - env_ref` by 0.8 mV, which reads as 0.039 on the ripple figure.

A private run with a 0.5 uA tone present from power-up and `settle` falling at a crest gave a worst `env - env_ref` after settle of -33.5, -51.1 and -20.1 mV (tt, slow, fast), no higher than the settled value. This is the frozen-tone case, and the wake bench still has to show it in the whole receiver.

CPU time on one core, at each corner: detector 95 s, mean_step 34 s, rectifier_cm 19 s.

### From sleep, in the whole receiver

Commands: `signoff sim signoff/receiver.toml wake --corner tt` at commit 90f486a, and the same with `--corner slow` and `--corner fast` at commit 734aac7, which only changes the order of the runs. The core is extracted, and every run starts from a sleeping operating point, because the receiver holds `pd`, `cmrst` and `settle` high while `duty` is low (Receiver top note). The dark figures come from the first cycle of the wake bench's cycles run, and the 2 uA figure from its early_2u run (Receiver top note).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `wake.settle_dark_mv` | 0.74 | 1.85 | 2.65 | at most 5 |
| `wake.margin_dark_first_mv` | -53.4 | -51.4 | -52.1 | |
| `wake.margin_dark_settled_mv` | -54.1 | -53.3 | -49.5 | |
| `wake.margin_2u_mv` | 23.0 | 66.7 | 17.3 | at least 8 |

The rectifier's own benches run the precharge during their settle phase. At tt (commit 734aac7) mean_step still gave `detections_0u5` = 0 and a worst margin of -33.5 mV, and rectifier_cm gave `cm_gain` = 0.043.

## Open points

- The preamp gain at fast is 15.6 dB with the flat bench current, 0.6 dB over its floor. With the bias block's PTAT current it should hold better. That has not been run.
- The settle bypass is not perfect. The tone current through the coupling capacitors leaves a residue across the 1 um switches, and at slow a 2 uA tone is detected while `settle` is still high. The sequencer ignores those strobes. Wider switches would reduce the residue at the cost of more charge injection.
- The threshold's spread under mismatch is split by block in the mismatch note. At slow the preamps set 72% of its variance. No noise run has been made with the rectifier as the TIA's load.
- The model's rectifier decks tie `settle` low, so they never turn the precharge on and still see the chain without it.
- The threshold block's capacitance on `vthp` and `vthn` is unknown. It sets the lag between the mean node and the replica's gates, which matters for the 50 MHz ripple.

## Failures

- Preamp gain short. Symptom: the first cut (gm/ID target 20, W 4.02 um) gave 15.3 dB at tt instead of the 18 dB expected from the table. Cause: the effective gm/ID was 14.6 because the table holds the source at the bulk, while the pair's sources sit 0.2 V above the substrate. Fix: gm/ID target 24 (W 8.84 um), which gives 16.7 dB at tt and 15.6 dB at fast.
- Threshold high. Symptom: 1.195 uA p-p at tt with `V_T` = 32 mV. Cause: the soft maximum and the preamp's compression make the tone's envelope smaller than the ideal `(2/pi) a`. Fix: `V_T` = 27 mV.
- Envelope still settling after `settle`. Symptom: `env - env_ref` moved from -89 to -52 mV with a 300 ns time constant after `settle` fell, and read as a common-mode gain of 0.06 with no common mode applied. Cause: `env_ref` starts at vdda after power down, and the minimum NMOS bypass had too little gate drive at 0.55 V to discharge it. A 0.5 pF decoupling capacitor on `vb` also slowed `vb` to about 100 ns. Fix: transmission-gate bypass, no capacitor on `vb`, and 10 uA into `vb` instead of 5 uA.
- Testbench held in power down. Symptom: every measure on `q` failed in the first detector run. Cause: the pd source was inverted once too often, so pd stayed high. The explicit checks in the deck printed no figure. Fix: the source polarity.
