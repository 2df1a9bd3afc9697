# Comparator

The comparator is a StrongARM latch with a NOR SR latch after it. It compares `env` with `env_ref` at each rising edge of the 50 MHz strobe, and `q` holds the decision until the next evaluation.

The input pair is PMOS because the envelope sits at 0.29 V at slow, too low for an NMOS pair and its tail. The latch is the mirror image of the usual NMOS StrongARM: a PMOS tail switch from vdda, the PMOS input pair, a cross-coupled PMOS pair over a cross-coupled NMOS pair, and NMOS reset switches that pull both outputs and both internal nodes to vssa while the strobe is low. With `inp` above `inn`, the `inn` device carries more current and `outp` rises.

## Ports

| Port | Direction | Notes |
|---|---|---|
| `vdda`, `vssa` | supply | |
| `pd` | in | high: `q` low, tail switch off, no current |
| `inp`, `inn` | in | `env` and `env_ref`, 0.29 to 0.72 V over the corners |
| `strobe` | in | 50 MHz from a kit cell; rising edge evaluates, low resets |
| `q` | out | high when `inp` was above `inn` at the last rising edge |

## Design

| Device | Size | Reason |
|---|---|---|
| input pair | PMOS W 6 um in 3, L 0.25 um | 1.5 um2 a side; a larger pair kicks more charge into `env` and `env_ref` than the rectifier_cm row allows |
| tail switch | PMOS W 0.5 um, L 0.25 um | narrow, so that the pair integrates at a low overdrive and the latch's offset is divided by more gain |
| latch | PMOS and NMOS W 2 um in 2, L 0.25 um | 0.5 um2 each, for matching |
| reset | NMOS W 1 um, L 0.25 um | their turn-off at the strobe edge is part of the offset |

A `sg13g2_nand2_1` of `strobe` and the inverted `pd` drives the tail and the reset switches, so power down holds the latch in reset. The SR latch is two `sg13g2_nor3_1`: `q` = NOR(`outn`, `qb`, `pd`) and `qb` = NOR(`outp`, `q`, vssa). Both StrongARM outputs drive the A pin of the same cell to keep their loads equal, and the third input of the `q` gate forces `q` low in power down. There is no static current while the strobe is low, because the tail switch is off and every node is held at vssa. The `pd` net carries an estimated 2 fF wire load like the latch's nodes. Without it the net had only gate loads, and ngspice stopped with "trouble with node pd" in about one run in fifty, always in a slow decision near the offset (Mismatch note, The failed samples).

## Offset

The offset is measured on the comparator alone by the comparator_offset bench (benches/comparator_offset.spice). `inn` sits at 0.53 V, within 25 mV of `env_ref` at every corner, and `inp` runs from 25 mV below it to 25 mV above and back over 75 strobes each way (0.67 mV a strobe) with kit-cell edges on `strobe`. The offset is the mean of the input at the first high decision on the way up and at the last low decision on the way down, so the strobe's step and any hysteresis cancel. The figure is signed, and the project row comparator_offset holds its 3 sigma band over 30 samples within -8 to 8 mV at tt, slow and fast.

| Corner | Mean (mV) | Sigma (mV) | 3 sigma band (mV) |
|---|---|---|---|
| tt | 0.17 | 1.91 | -5.56 to 5.90 |
| slow | 0.28 | 1.77 | -5.04 to 5.61 |
| fast | -0.01 | 2.34 | -7.04 to 7.02 |

Command: `signoff sim signoff/receiver.toml comparator_offset --corner tt,slow,fast --samples 30 -j 2` on commit c0a7cc6 (979 CPU-seconds for the 90 runs, about 11 s a run).

Before this sizing the sigma was 3.31 mV at tt over the same 30 samples. With 20 samples at tt, switching the mismatch off block by block (`mm_ok=0` on the others) gave 2.29 mV for the input pair alone, 1.44 mV for the latch, 0.44 mV for the reset switches, 0.46 mV for the tail switch and 0.40 mV for the kit cells. Enlarging the pair alone cuts little and raises the kickback fast, because the kickback grows with the pair's gate area. The sizes tried are below, each with 20 samples and the rectifier_cm figure at the same corner.

| Input pair | Latch | Reset | Tail | Sigma at tt (mV) | Sigma at fast (mV) | rectifier_cm |
|---|---|---|---|---|---|---|
| W 4, L 0.25 | W 1, L 0.13 | W 0.5, L 0.13 | W 4, L 0.13 | 3.61 | | 0.040 (tt) |
| W 8, L 0.5 | W 2, L 0.25 | W 0.5, L 0.13 | W 4, L 0.13 | 2.27 | | 0.134 (tt) |
| W 4, L 1 | W 2, L 0.25 | W 0.5, L 0.13 | W 4, L 0.13 | 2.51 | | 0.169 (tt) |
| W 6, L 0.25 | W 2, L 0.25 | W 1, L 0.25 | W 4, L 0.13 | 2.74 | 5.10 | 0.090 (fast) |
| W 6, L 0.25 | W 2, L 0.25 | W 1, L 0.25 | W 1, L 0.13 | | 3.65 | 0.086 (fast) |
| W 6, L 0.25 | W 2, L 0.25 | W 1, L 0.25 | W 0.5, L 0.25 | | 2.40 | 0.071 (fast) |

Widths and lengths in um. The last line is the design. The narrow tail cuts the offset most at fast, where the wide tail drove the pair hardest, and it also slows the tail's rise and so the kickback. A pair of dummy devices on `strobeb` to return the pair's channel charge was also tried and raised the kickback to 0.186, so it was dropped.

## Results

From the detector, rectifier_cm and comparator_offset benches (`signoff sim signoff/receiver.toml detector rectifier_cm mean_step --corner tt,slow,fast -j 2` on commit c0a7cc6). The delay is from the strobe's rising edge to `q` at half supply, for an input stepping from -1 mV to +1 mV at the `env_ref` level.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `detector.cmp_delay_1mv_ns` | 2.19 | 2.86 | 1.93 | 5 at slow |
| `rectifier_cm.cm_gain` | 0.050 | 0.072 | 0.071 | 0.1 |
| `detector.threshold_shift_pct` for 8 mV at `inp` | 11.1 | 9.9 | 18.3 | 10 |

The threshold moves by more than 10% for the row's 8 mV at tt and fast, which signoff/pending lists. The envelope's slope at the threshold is lowest at fast, and there 10% of the threshold is about 4.5 mV at the comparator, so the comparator's 3 sigma offset would have to fall to about 4.5 mV. The kickback leaves no room for a larger pair, and a preamplifier before the latch or an offset stored while `settle` is high are the ways left. With the former sizes the figures were 0.88, 1.62 and 0.64 ns, and 0.043, 0.040 and 0.064, and the vdda current at 50 MHz was 2.4 to 3.1 uA.

## Failures

- Stops of ngspice on node `pd`. Symptom: about one transient in fifty stopped with "Timestep too small ... trouble with node pd", always while the latch resolved an input within a few mV of its offset. Cause: the `pd` net had no capacitance to ground except gate loads, so its voltage was set by the gate capacitances of the SR latch's `pd` devices as `q` moved. Fix: the 2 fF wire load on `pd`, which was not enough. Two more stops in a CI run (detector_mismatch at slow, the model's comparator deck at fast) named other nodes, and with the SR latch replaced by inverters the deck finished. The real cause is the SR latch's race after a near-balanced decision, when both latch outputs fall together at reset and `q` and `qb` carried only gate capacitance. Both now have a 2 fF wire load, and both stopped decks finish (the Mismatch note, The failed samples).
