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
| input pair | PMOS W 4 um in 2, L 0.25 um | 1 um2 a side for matching, still fast at slow |
| tail switch | PMOS W 4 um in 2, L 0.13 um | low resistance for the regeneration current |
| latch | PMOS and NMOS W 1 um, L 0.13 um | small, so the regeneration time constant is short |
| reset | NMOS W 0.5 um, L 0.13 um | minimum, the reset has half a strobe period |

A `sg13g2_nand2_1` of `strobe` and the inverted `pd` drives the tail and the reset switches, so power down holds the latch in reset. The SR latch is two `sg13g2_nor3_1`: `q` = NOR(`outn`, `qb`, `pd`) and `qb` = NOR(`outp`, `q`, vssa). Both StrongARM outputs drive the A pin of the same cell to keep their loads equal, and the third input of the `q` gate forces `q` low in power down. There is no static current while the strobe is low, because the tail switch is off and every node is held at vssa.

## Results

From the detector bench (`signoff sim signoff/receiver.toml detector --corner tt`, also slow and fast). The delay is from the strobe's rising edge to `q` at half supply, for an input stepping from -1 mV to +1 mV at the `env_ref` level. The currents come from a 3 us private transient with both inputs on a running rectifier.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| `detector.cmp_delay_1mv_ns` | 0.88 | 1.62 | 0.64 | 5 at slow |
| vdda current at 50 MHz (uA) | 2.7 | 2.4 | 3.1 | 20 (budget) |
| vdda current in pd (uA) | 0.0003 | 0.0001 | 0.014 | 0.1 (budget) |
| threshold shift for 3 mV at `inp` (%) | 3.9 | 3.5 | 6.2 | below 10 |

The envelope slope at the threshold (55 mV/uA at fast, 1 uA p-p) means the comparator's 1-sigma offset may be up to 4.9 mV at fast and 6.8 mV at tt before it moves the threshold by 10%. With only the comparator's mismatch on, detector_mismatch at slow gives a threshold sigma of 0.055 uA p-p over 15 samples, 7% of the threshold's variance (see the mismatch note). Kickback through the input pair moves `env - env_ref` by about 0.8 mV, because each envelope node has a 0.8 pF hold capacitor.

## Failures

None met in the comparator itself.
