# cumulus-wake

cumulus-wake is an optical signal-detect wake-up receiver for the idle mode of an optical-link transceiver, on IHP SG13G2 with the 1.2 V sg13_lv devices. A duty-cycle pulse powers it up, it settles within 300 ns, and it raises `wake` when the photodiode delivers a 10 MHz tone of 2 uA peak to peak on a mean of half that swing. A 0.5 uA tone must not wake it.

The signal path is a resistive-feedback TIA on a fully differential PMOS-input folded-cascode OTA with hybrid common-mode feedback, an AC-coupled full-wave envelope detector with a replica chain for the threshold, and a strobed StrongARM comparator. A beta-multiplier bias feeds every block, and a SystemVerilog sequencer handles power-up, settling, blanking and the wake decision.

```
 photodiode            tia_core                                 rectifier                          comparator
 Ipd || 200 fF -> inp +-----------------------+ outp -||- preamp -> full-wave pair -> RC -> env ----+-----------+
 dummy 200 fF  -> inn | ota, Rf 100k rppd, Cf | outn -||- (signal chain)                          | StrongARM | det
                      | cmfb_ct + cmfb_sc     |           replica preamp -> pair -> RC -> env_ref -+ + SR latch +----> sequencer -> wake
                      +-----------------------+                 ^ vthp - vthn = I_thr R(code)      +-----------+
 bias: beta multiplier + CTAT branch, start-up, pd          threshold: gated rppd string, pins thr0..thr2
 phi1/phi2 (50 MHz, bench) -> cmfb_sc                       pd, cmrst, settle, strobe: sequencer (d_cosim) through kit cells
```

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, on the kit's models at the corner given (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C). Each was printed by `signoff run signoff/receiver.toml` (bench named in the first column). No block is drawn yet, so no figure comes from an extracted layout.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
RESULTS_TABLE

Rows still open, with their best figure and reason, are listed in signoff/pending, which CI prints.

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Icarus Verilog 13 and `signoff`, the sign-off command installed on the machine. Python packages are in requirements.txt.

```
make wake AMP=2u CORNER=tt      # one whole-receiver burst (AMP 2u or 0u5, CORNER tt, slow or fast)
make test                       # the project's tests, then signoff run on every configuration in signoff/
```

`make wake` prints the wake time, whether the receiver woke and the active current, and writes a plot of the TIA output, the envelope, the strobe and `wake` to build/wake_CORNER_AMP.png. `make test` rebuilds the design tables, the sizes and the sequencer first. Only a last line of SIGNOFF PASS from `signoff` signs the design off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Other targets: `make tables` sweeps the sg13_lv devices and the kit inverter and rewrites tables/, and `make size` turns each block's targets in sizing/ into netlist/sizes.spice. Both files are generated and committed, and signoff checks that they equal a fresh build.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, and the generated sizes.spice |
| sizing/ | each block's sizing targets for `make size` |
| rtl/ | the sequencer |
| benches/ | ngspice decks, bench parts and the wake script |
| signoff/ | the configuration, the locked limits and the pending list |
| tables/ | gm/ID, resistor and inverter tables from `make tables` |
| doc/ | block notes, design review, failures and CPU times |
| tests/ | pytest tests of the measurement code, test cases and planted faults |
