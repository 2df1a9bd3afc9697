# Bias

The bias block is a beta multiplier in weak inversion that sets a PTAT core current, with a CTAT branch added into a second reference stack so that its outputs stay flat over temperature. `ib_rect` is PTAT, and `ib_thr`, `ib_ota` and `ib_cm` are flat. Each of the four outputs sinks about 5 uA from the reference diode of the block it feeds.

## Circuit

- Core: PMOS mirror xp1/xp2 (L 0.5 um) over NMOS xm1 and four repeated units xm2a to xm2d (K = 4) with a 31 kohm rppd source resistor. In weak inversion the core current is n UT ln(K) / R, about 2.1 uA a branch at typical.
- PTAT output: xo1 copies 2.5 times the core current into a self-biased cascode reference (xo2 over xo3), and `ib_rect` repeats that stack exactly. The wide top device (gm/ID 22) keeps the bottom device at 90 to 160 mV of Vds, so the pin keeps its current down to about 0.25 V. The rectifier's preamp gain is gm times a resistor, so it wants the PTAT current that a weak-inversion core gives.
- CTAT branch: a quarter of the core current biases three stacked NMOS diodes (W/L 12, deep weak inversion). A moderate-inversion follower xd4 then leaves one weak-inversion Vgs on vz, which falls by about 1.3 mV/K, across a 125 kohm rppd. The follower current is mirrored by xd5.
- Flat outputs: xt1 adds 1.45 times the core current (the PTAT share, about 3.0 uA) to a 1:1 copy of the CTAT current (about 2.0 uA) in a cascode stack of the same sizes as the PTAT output. `ib_thr`, `ib_ota` and `ib_cm` repeat it. The core moved to the flat stack because 7.8 uA of PTAT current at fast, 85 C pushed the OTA's NMOS cascode out of saturation (see the TIA core note).
- Start-up: a weak pull-up (four PMOS of 0.5/4 um in series, gate on pd) charges st while the core is off, and xs3 then pulls vp down. Once xm1 conducts, xs2 sinks more than the pull-up supplies and st falls to about 20 mV, where xs3 carries 0.1 nA at typical and 8 nA at fast 85 C. A 10 fF cap_cmim from pdb to st kicks st high on the pd release edge, so a release with the supply already up does not wait for the pull-up. The pull-up alone covers the supply ramps.
- Power down: an sg13g2_inv_1 inside the block makes pdb. vp and vpc are pulled to vdda, and vn, vno, vnt, vx and st are pulled to vssa. The foot switch xk8 opens the xm2 branch, because with vp at vdda the four xm2 units otherwise leak about 140 nA at fast 85 C.

## Ports

| Pin | Direction | Convention |
|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V |
| pd | in | vddd levels, high = power down |
| ib_rect | sink | PTAT, 5.3 uA at typical |
| ib_thr, ib_ota, ib_cm | sink | flat over temperature, 5.05 uA at typical |

Every output is the drain of an NMOS cascode. The consuming block places its own PMOS diode from vdda on the pin and mirrors from that diode.

## Operating point

From `make op` (bench op_bias: the block alone, each output on a 2/1 um PMOS diode, averaged over 1.8 to 2 us after power-up, schematic). The corner temperature is the one of the specification's corner.

| Node | tt, 27 C | slow, -40 C | fast, 85 C |
|---|---|---|---|
| vp (PMOS gate line) | 0.711 V | 0.555 V | 0.873 V |
| vn (core NMOS gate) | 0.286 V | 0.350 V | 0.232 V |
| vno (PTAT output gate line) | 0.378 V | 0.407 V | 0.361 V |
| vnt (flat outputs' gate line) | 0.374 V | 0.428 V | 0.330 V |
| bottom Vds of the PTAT stack (xo) | 123 mV | 90 mV | 160 mV |
| bottom Vds of the flat stack (xt) | 122 mV | 99 mV | 146 mV |
| 2/1 um load diode, flat pins | 0.612 V | 0.454 V | 0.774 V |
| ib_rect (PTAT) | 5.27 uA | 3.21 uA | 7.81 uA |
| ib_thr, ib_ota, ib_cm (flat) | 5.05 uA | 4.45 uA | 5.99 uA |
| vdda current, outputs included | 38.3 uA | 30.4 uA | 49.0 uA |

`ib_thr` against temperature, from `signoff sim` with `--at temp=...`:

| Corner | -40 C | 27 C | 85 C | Spread |
|---|---|---|---|---|
| tt | 5.124 uA | 5.045 uA | 5.098 uA | +/-0.8% |
| slow | 4.452 uA | 4.354 uA | 4.348 uA | +/-1.2% |
| fast | 5.863 uA | 5.841 uA | 5.986 uA | +/-1.2% |

The PTAT output spans 3.2 uA (slow, -40 C) to 7.8 uA (fast, 85 C), and the rectifier, which takes it, is sized for that range.

## Changes from the plan

- The CTAT branch is a Vgs/R follower driven from the core, not a second self-biased loop, so only one loop needs a start-up circuit.
- The mirrors use L 0.5 to 1 um in the core instead of long devices. With L 2 um the gate lines needed more than 100 ns to settle (see Failures). NMOS gm/gds is only about 30 in this kit, so output resistance comes from the cascodes rather than from length.
- The bias draws 17.8 uA of its own at typical and 23.3 uA at fast 85 C, within the 25 uA budget. About 1 uA of that is the start-up pull-up.

## Testbench

benches/startup.spice runs four transients in one deck:
1. pd released with vdda up, timed from pd crossing 50%;
2. a 10 us vdda ramp from 0 with pd low, timed from vdda at 95%;
3. a 1 ms ramp, timed from 95%;
4. a 10 us ramp with pd released at its middle, timed from vdda at 95%.

The pd buffer (sg13g2_buf_1) has its own supply, which ramps with vdda because both come up together at wake. Each output sinks from a 2/1 um PMOS diode through a 0 V sense source. The settling time of a run is the last entry of `ib_ota` and of `ib_thr` into 5% of their own final values (the mean over the last 100 ns, or 10 us for the 1 ms run), whichever is later, and is 0 when both settled before the reference. `t_start_ns` is the worst of the four runs. It is printed only when every output lies inside its window in every run, which is 2.5 to 9 uA for `ib_rect` and 3.5 to 6.5 uA for the flat outputs. A dead bias therefore prints no `t_start_ns`. `i_pd_na` is the vdda current, loads included, averaged over 1.5 to 1.95 us with pd high, and `i_bias_ua` is the block's own vdda current with the output currents taken off.

Commands: `signoff sim signoff/receiver.toml startup --corner tt` (and `--corner slow`, `--corner fast`). One run takes about 4.5 s of CPU.

| Figure | tt | slow | fast |
|---|---|---|---|
| t_start_ns (limit 100) | 31.8 | 48.2 | 28.6 |
| i_final_ua (ib_ota) | 5.05 | 4.45 | 5.99 |
| i_thr_ua | 5.05 | 4.45 | 5.99 |
| i_pd_na | 2.0 | 0.012 | 73.3 |
| i_bias_ua | 17.8 | 13.9 | 23.3 |

In every corner the pd release case sets `t_start_ns`. It rose from 21.7, 41.9 and 21.8 ns when ib_ota and ib_cm moved to the flat stack, whose gate line now carries three outputs. Both ramp cases and the release during the ramp have settled before vdda reaches 95%.

## Planted fault

tests/faults/bias_startup.patch ties the gate of the injection device xs3 to vssa. Applied to a copy of the project, the startup bench prints no `t_start_ns` at tt and slow (the core stays off after pd release, about 0.4 nA and 2 pA at the outputs), and at fast the core starts from leakage only, so `t_start_ns` is 126 ns. The row fails at all three corners.

## Failures

- Start-up held on. Symptom: the first cut gave 9 uA outputs, falling with temperature. Cause: the start-up sense device (2/2 um) could not outweigh the pull-up, so st stayed at 0.2 to 0.37 V and xs3 kept injecting into vp. Fix: a wider sense device, after which st sits at about 20 mV.
- No CTAT slope. Symptom: vz stayed at 0.35 V from -40 to 85 C. Cause: with two diodes and a follower all at the same moderate-inversion density, the follower's Vgs cancelled the slope of the diodes. Fix: three deep weak-inversion diodes and a moderate-inversion follower.
- Start-up too slow. Symptom: 100 ns at typical and 80 ns at slow after pd release, with a 19 uA overshoot. Cause: L 2 um core and mirror devices put about 0.6 pF on vn, and st waited about 20 ns for the pull-up. Fix: core NMOS at L 1 um, PMOS mirrors at L 0.5 um, smaller CTAT diodes, and the kick capacitor on st.
- CTAT stack out of headroom. Symptom: vx reached 1.04 V at slow, -40 C with 1.08 V supply, so the stack's PMOS source was in triode. Cause: narrow L 0.5 um diodes at higher Vth. Fix: 6 um wide diodes, which bring vx to 0.95 V.
- Power-down leakage. Symptom: 207 nA from vdda at fast 85 C with pd high. Cause: with vp at vdda, the xm2 units see the full supply at Vgs = 0. Fix: the foot switch xk8 in series with the core resistor, which brings it to 73 nA. Most of the rest is the four output stacks leaking into the bench's diode loads, which in the receiver are switched off by their own blocks.
- Bench result lost between runs. Symptom: the figures of the first transient were not found at the end of the deck. Cause: every tran opens a new plot, and vectors made with let stay in the plot they were made in. Fix: the running worst and the figures are kept in shell variables.
