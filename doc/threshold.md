# Threshold

The threshold block drives a fixed current I_thr through a gated rppd string between `vthp` and `vthn`, so that the rectifier's replica chain sees V_T = vthp - vthn = I_thr R(code). I_thr is one fifth of the flat `ib_thr` of the bias block, about 1 uA.

## Circuit

- Reference: five PMOS units (L 4 um, gm/ID 12) form the diode on `ib`, which the bias sinks at 5 uA. One unit sources I_thr into `vthp` and one more feeds the NMOS sink reference. With L 4 um the PMOS gm/gds is above 250, and the source loses 1.5% of its current as vthp goes from 0.32 to 0.81 V at typical. At slow its Vsd falls to 0.26 V at the top of that range.
- Sink: an NMOS cascode (bottom L 4 um, cascode L 2 um) sinks I_thr out of `vthn`. The cascode gate vc sits I_thr times 100 kohm (rppd) above the mirror gate vg, which holds the bottom devices at about 0.17 V of Vds. NMOS gm/gds is only about 35 in this kit, so both devices must stay saturated over the whole common-mode range.
- String: eleven equal rppd units of 3.79 kohm. R0 is four units, and R1, 2 R1 and 4 R1 are one, two and four units, each shorted by a transmission gate while its pin is low (`thr0` for R1, `thr1` for 2 R1, `thr2` for 4 R1). R(code) = R0 + code R1.
- Switches: NMOS 60/0.5 um in 24 fingers and PMOS 120/0.5 um in 48 fingers. L 0.5 um has a lower threshold than minimum length, which matters because at 1.08 V a gate at mid-rail leaves both halves of a minimum-length gate nearly off. Each PMOS well is tied to the gate's upper terminal to remove the body effect. The worst on-resistance of one gate is 140 ohm (slow, 0.55 V common mode), against 46 and 101 ohm at 0.3 and 0.8 V. Each pin has its own sg13g2_inv_1 for the NMOS gate.
- Power down: pdb from an sg13g2_inv_1, ib pulled to vdda, vg and vc pulled to vssa. No current flows whatever the state of the switches.

The string's common mode is set outside the block. The rectifier ties `vthp` and `vthn` each through a resistor to a node between 0.3 and 0.8 V, and the two ties in series load the string, so V_T = I_thr R / (1 + R / (2 R_tie)). The sizes assume the bench stand-in of 100 kohm a side (`thr_tie`). With a different tie in the rectifier, `thr_unit` must be recomputed from the formula in sizing/threshold.toml.

## Ports

| Pin | Direction | Convention |
|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V |
| pd | in | vddd levels, high = power down |
| thr0, thr1, thr2 | in | vddd levels from kit cells, low shorts R1, 2 R1, 4 R1 |
| vthp | out | sources I_thr into the string |
| vthn | out | sinks I_thr from the string |
| ib | out | current flows out of this pin into the bias (`ib_thr`), 5 uA. Pin at about 0.72 V at typical |

## Targets

| Parameter (sizing/threshold.toml) | Value |
|---|---|
| thr_vt_code4 | 27 mV at code 4, typical |
| thr_current | 1 uA (ib / 5) |
| thr_tie | 100 kohm each side |
| thr_r0_units, thr_r1_units | 4 and 1 (R0 = R(4) / 2, R1 = R(4) / 8) |

The rectifier needs 27 mV at the nominal code for a threshold of 1 uA p-p, because its pair and preamp give a tone less than the ideal (2/pi) of its amplitude (see the rectifier note). Without the tie load codes 0 to 7 would span 13.5 to 37.1 mV. The ties compress this to 14.6 to 35.3 mV at typical, because their load is relatively larger on the longer string.

## Testbench

benches/threshold.spice feeds `ib` from the bias block itself (its other outputs loaded by 2/1 um PMOS diodes), so the temperature and process behaviour of I_thr is the real one. The threshold block has its own vdda source for its current. pd and the thr pins come through sg13g2_buf_1 cells on {vddd}. The common-mode stand-in is two 100 kohm rppd ties from `vthp` and `vthn` to a bench source through 1 kohm. Six transients are run: code 4 at 0.55, 0.3 and 0.8 V, code 0 and code 7 at 0.55 V, and pd held high. Each figure is the mean over 1.4 to 1.5 us.

- `vt_cm_spread_pct` is the spread of V_T at code 4 over the three common modes, against V_T at 0.55 V.
- `vt_switch_error_pct` is the on-resistance error at code 0 (three switches closed, 0.55 V common mode, the worst case). Code 7 has every switch open, and it sets the prediction for code 0 from the unit ratio with the tie load.
- `i_active_ua` is the block's vdda current at code 4, reference diode included, and `i_pd_na` the same with pd high.

Commands: `signoff sim signoff/receiver.toml threshold --corner tt` (and `--corner slow`, `--corner fast`). One run takes about 4 s of CPU.

| Figure | tt | slow | fast |
|---|---|---|---|
| vt_code4_mv | 27.06 | 25.93 | 29.36 |
| vt_code0_mv | 14.59 | 14.09 | 15.69 |
| vt_code7_mv | 35.33 | 33.73 | 38.35 |
| vt_cm_spread_pct (target 2) | 0.12 | 0.81 | 0.30 |
| vt_switch_error_pct (target 3) | 0.78 | 1.95 | 0.11 |
| i_active_ua | 7.12 | 6.28 | 8.48 |
| i_pd_na | 0.66 | 0.004 | 32.3 |

V_T moves by -4% at slow and +8.5% at fast. That follows I_thr, which is flat over temperature but moves with process and supply, while the string tracks the rppd of the feedback resistor.

## Changes from the plan

- I_thr is 1 uA rather than the full 5 uA. A larger R keeps the switch error low, and the tie load (19% at code 4 with 100 kohm ties) is a fixed rppd ratio that the unit resistor includes.
- The active current is 7.1 uA at typical against the budget of about 5 uA, because the reference diode alone carries the bias's 5 uA.

## Failures

- Switch error of 25% at code 0. Symptom: 20.2 mV at code 0 against 17.3 mV expected, at typical. Cause: 4/0.13 and 8/0.13 um gates had about 0.9 kohm on-resistance at a 0.55 V common mode, where both devices are near threshold. Fix: L 0.5 um devices, PMOS wells on the source side, W 60 and 120 um, and I_thr lowered to 1 uA so that R0 is 19 kohm.
- Single-finger switches. Symptom: a 40 um PMOS gave 790 ohm where about 130 ohm was expected, and wider devices got worse. Cause: the kit model's per-finger resistance with one 40 um finger. Fix: fingers of 2.5 um.
- Common-mode spread of 2.2%. Symptom: V_T at code 4 rose from 32.6 to 33.4 mV between 0.3 and 0.8 V. Cause: the self-biased cascode of the sink left its bottom device at about 0.1 V, near triode, so the sink current rose by 5.6% over the range. Fix: a cascode gate set by a 100 kohm resistor above the mirror gate, which brings the spread to 0.16%.
