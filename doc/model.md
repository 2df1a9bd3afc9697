# Model of errors and noise

The model predicts the detection threshold at the nominal code and the false-wake rate with no light from a few short block runs at each corner. The equations are pure functions in model/equations.py, the fits of their parameters in model/fit.py, and the decks, ngspice runs and parsers in model/blocks.py. signoff runs it as the command bench `model` (`python3 -m model`), at every corner and mismatch sample, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Other benches can call `model.run(workdir)` from the project root with the same environment, which returns every figure and parameter as a dict.

## Signal path

A tone of `i_pp` peak to peak reaches the detector as follows.

- TIA: the differential output peak is `|Z_T(10 MHz)| i_pp / 2`. `|Z_T|` comes from an AC run of the extracted core with the rectifier as its load, not from Rf, because at tt the closed loop reads 4.8% more at 10 MHz than at 100 kHz.
- Coupling: the peak at the coupled nodes is `a = |H_c| |Z_T| i_pp / 2`. `|H_c|` at 10 MHz is about 0.82 rather than the 0.96 of the bare RC corner. The capacitance at the coupled nodes divides the coupling capacitor's signal, and `tau_c` comes out at 62 ns rather than the 53 ns of the bare RC. A one-pole high-pass `H_inf s tau_c / (1 + s tau_c)` through the AC gains at 1 and 10 MHz gives `tau_c`.
- Preamp: `x = h X tanh(a sin(theta) / V_p)` for the tone and `x_ref = X tanh(V_T / V_p)` for the replica's DC input (weak-inversion differential pair into its load resistors). `X / V_p` is the DC gain, and `h` the response at 10 MHz against DC.
- Detector pair: the common source rises by `s(x) = k U ln cosh(x / 2U)` above its zero-input level. This is the soft maximum of two followers on one tail in weak inversion, `U ln(e^(x/2U) + e^(-x/2U))`, scaled by the followers' gain `k` (body effect). For small `x` it is `k x^2 / 8U`, for large `x` it is `k (|x|/2 - U ln 2)`.
- Filter: `env` is the mean of `s` over a tone period, `E(a)`. The replica gives `S_ref = s(x_ref)`.
- Margin: `env - env_ref = E(a) - S_ref - delta`, where the chain offset `delta` is what the law leaves of the measured no-tone margin between the chains.

With a hard maximum and no compression, `E(a) = G a / pi` and `S_ref = G V_T / 2`, which gives the ideal `(2/pi) a = V_T`. The soft maximum lowers the threshold below that, and the preamp's compression of the tone's peaks raises it.

## Threshold

The threshold is the amplitude at which the margin reaches the comparator's offset, `E(a_th) = S_ref(V_T) + delta + V_os`, referred back as `i_th = 2 a_th / (|Z_T| |H_c|)`. `V_T = vthp - vthn` is read from a run of the threshold block in the rectifier's 100 kohm ties, so a wiring fault in the string moves the figure. The threshold note gives `V_T = I_thr R / (1 + R / 2 R_tie)` for that load.

## Noise and false wakes

The sequencer wakes on two consecutive detections, so the figure is the probability that two consecutive strobes both detect with no light.

- Front end: the rms of `env - env_ref` from `.noise` at the no-light operating point, integrated from 1 kHz to 10 GHz. Its correlation between strobes 20 ns apart comes from the same spectrum, `rho = integral S(f) cos(2 pi f 20 ns) df / integral S(f) df`. The filter's 200 ns makes `rho` about 0.95.
- TIA noise: at no light the signal pair sits at `x = 0`, where `s` has no slope, so the TIA's noise only raises `env` through the square law. The model adds the mean rise `E[s(x)]` for Gaussian `x` with rms `h (X / V_p) |H_c| |Z_T| i_n`, where `i_n` is the TIA's input noise over 1 to 20 MHz. It is about 13 uV and its fluctuation is left out.
- Comparator: the input pair's white drain noise integrated over the integration phase, `sigma_c^2 = 8 kT gamma / integral (gm1 + gm2) dt`, with `gamma = 2/3`, new at each strobe. The latch and the reset switches are left out.
- Pair of strobes: with `d = V_os - m_0` the distance of the no-light margin `m_0` below the offset, and `s^2 = sigma_f^2 (1 - rho) + sigma_c^2`,
  `P = integral phi(z) Q((d - sigma_f sqrt(rho) z) / s)^2 dz`.
  `false_wakes_ppm` is `10^6 P`. A run of three detections counts twice, so it bounds the wake rate from above.

The model prints this method as a text line with its figures.

## Settling

`tau_c` and the filter's `tau_f` set how the envelope answers the mean-photocurrent step of a burst. The step `H_inf |Z_T(100 kHz)| i_pp / 2` leaves the coupling as `exp(-t / tau_c)` under the tone, the pair rectifies the sum, and the filter averages it. `mean_step_0u5_mv` is the peak rise of `env` above its settled level for a 0.5 uA p-p burst. The step is taken as instantaneous and the TIA's own response is left out, so the figure reads higher than the mean_step bench, which gives 0.7 to 1.3 mV (rectifier note) with a burst that starts at its trough.

## Block runs

Every run simulates the corner's models, sample and netlists as signoff supplies them. `tia_core_open` is the extracted core, so only node voltages are probed in it. Device probes are used in the comparator, which is a schematic.

| Run | Blocks | Analysis | Parameters |
|---|---|---|---|
| frontend | bias, tia_core_open, rectifier, threshold at code 4, comparator | `.op` with the SC path in hold (the noise bench's choke on `cmc_sc`), `.ac` at 100 kHz, 1 MHz and 10 MHz, `.noise` of `env - env_ref` and of the TIA | `|Z_T|`, `|H_c|` at 1 and 10 MHz, `tau_c`, `i_n`, `sigma_f`, `rho`, `env_ref` level, `V_T` and margin cross-checks |
| law | bias, threshold at code 4, rectifier | transient from the operating point, 2.2 us; a 10 MHz tone behind 2 kohm a side at 0.45 V, in steps of 15 to 110 mV peak of 300 ns, the last 200 ns of each measured | `V_T`, `x_ref`, tone fundamentals at the pins, coupled nodes and preamp output, mean rise of the pair's source, no-tone levels, `tau_f` |
| comparator | comparator at the `env_ref` level | transient, a ramp of -32 to 32 mV over 32 strobes, then one over the bracket of its decision change in 16 strobes | `V_os`, `integral (gm1 + gm2) dt` from the strobe edge until the outputs' mean reaches vdda/3 |

The law's parameters are fitted in two steps. `V_p` and `h X` fit the tone fundamentals, and `X` follows from the replica's `x_ref` at `V_T`. Then `U` and `k` fit the pair's mean rise at the seven amplitudes. The mean is taken on the pair's source, before the filter, so that 300 ns segments suffice. On a rising step it reads low while the filter still draws current. A private run at tt that held one amplitude for 700 ns read 0.3 mV more than the 300 ns segment. `tau_f` is the regression of `sig_s - env` on the slope of `env`, because `(sig_s - env) / R = C d env / dt`.

Under mismatch each deck draws the sample from the same seed, but a block can get different draws in different decks. `V_T`, the no-tone levels and the law therefore all come from the law run, and only the comparator's offset and the noise come from their own runs.

## Results

Command: `make model`, which runs `signoff sim signoff/receiver.toml model --corner CORNER --samples 0 -j 1` at tt, slow and fast.

| Figure or parameter | tt | slow | fast |
|---|---|---|---|
| `threshold_ua_pp` (0.71 to 1.41, project row model_threshold) | 0.976 | 0.894 | 1.146 |
| `false_wakes_ppm` (at most 1, stretch row false_wake) | 0 | 0 | 0 |
| `zt_10meg_kohm` | 103.96 | 108.59 | 97.05 |
| `zt_100k_kohm` | 99.19 | 108.19 | 90.20 |
| `couple_gain` | 0.824 | 0.850 | 0.796 |
| `tau_couple_ns` | 62.1 | 72.9 | 52.0 |
| `tau_filter_ns` | 205.6 | 244.6 | 169.1 |
| `vt_mv` (law run) | 27.06 | 25.93 | 29.36 |
| `vt_op_mv` (frontend run) | 27.06 | 25.92 | 29.36 |
| `preamp_dc_gain` | 7.06 | 6.72 | 6.80 |
| `preamp_tone_gain` | 0.997 | 0.998 | 0.999 |
| `preamp_limit_mv` | 1031 | 523 | 1469 |
| `preamp_scale_mv` | 146.0 | 77.9 | 216.2 |
| `law_width_mv` | 49.5 | 34.1 | 68.4 |
| `law_follower_gain` | 0.859 | 0.851 | 0.877 |
| `law_error_mv` (largest residual of the mean rise) | 0.55 | 0.59 | 0.66 |
| `chain_offset_mv` | 0.95 | 0.93 | 0.71 |
| `threshold_amplitude_mv` (at the coupled nodes) | 41.80 | 41.27 | 44.26 |
| `margin_mv` (no light) | -53.45 | -52.53 | -49.29 |
| `margin_op_mv` (frontend run) | -53.60 | -52.62 | -49.44 |
| `cmp_offset_mv` | -0.011 | -0.010 | -0.013 |
| `cmp_integration_ps` | 411 | 1215 | 237 |
| `cmp_noise_mv` | 0.374 | 0.243 | 0.485 |
| `tia_noise_na` (1 to 20 MHz) | 4.04 | 3.41 | 4.53 |
| `env_noise_mv` | 0.287 | 0.281 | 0.296 |
| `env_noise_correlation` (20 ns) | 0.966 | 0.974 | 0.954 |
| `rectified_noise_uv` | 12.9 | 13.9 | 9.0 |
| `margin_sigma` | 113 | 141 | 87 |
| `mean_step_0u5_mv` | 2.37 | 2.29 | 1.90 |

The no-light margin is about 50 mV and the noise about 0.5 mV, so no strobe detects by noise at any corner, and `false_wakes_ppm` is zero in floating point.

With the false_wake row's 8 mismatch samples a corner (`signoff sim signoff/receiver.toml model --corner CORNER -j 1`), `false_wakes_ppm` is 0 in every sample at every corner. The no-light margin spans -71 to -32 mV and the comparator's offset -8.0 to 9.6 mV, which leaves the nearest sample 53 sigma from a detection (fast). The threshold has a sigma of 0.21, 0.17 and 0.30 uA p-p at tt, slow and fast over those samples, which no row judges. A mismatch run took 158 to 170 CPU-seconds a corner for 9 model runs.

The project row model_threshold_mismatch judges the threshold's 3 sigma band over 30 samples at every corner (0.5 to 2 uA p-p), because 8 samples bound the sigma only to about 0.56 to 1.42 of its estimate. The results with the resized preamp tails and comparator are in the Mismatch note (Threshold from the model). The model needs no change for it: every block run already draws its sample, and the comparator run finds the sample's own offset.

The fast corner's threshold is the highest because `I_thr` moves with process and supply (V_T is 8.5% above tt) while `|Z_T|` and the coupling are lower. The detector bench's 0.90 uA p-p at fast uses an ideal 100 kohm and a stand-in V_T of 24.6 mV.

One model run takes 23 to 27 CPU-seconds (user and system time of the whole `signoff sim` command in `make model`: 23.1 at tt, 27.4 at slow, 24.9 at fast). Rerunning the decks of the tt run one by one gave 8.7 s for the law run, 4.4 and 2.1 s for the two comparator runs and 2.2 s for the frontend run. The frontend runs first, then the law and the comparator runs in two threads.

## Threshold-order fault

tests/faults/threshold_order.patch wires `thr0` to the gate across the 4-unit segment and `thr2` to the gate across the 1-unit segment, so code 4 leaves 5 units open instead of 8. The model on a patched copy of the tree, with the same command:

| | tt | slow | fast |
|---|---|---|---|
| `vt_mv` | 17.83 | 17.12 | 19.26 |
| `threshold_ua_pp` | 0.617 | 0.565 | 0.716 |

V_T falls to 0.66 of nominal and the threshold to 0.62 to 0.63, so the row fails at tt and slow and the fault is caught there. At fast the threshold stays 6 nA inside the row's lower limit, because the clean figure sits high at 1.146 uA p-p.
