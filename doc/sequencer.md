# Sequencer

The sequencer is synthesisable SystemVerilog (rtl/sequencer.sv) clocked by the 50 MHz `clk`. It powers the analog blocks up while `duty` is high, holds `settle` for the settling count, blanks the first detections and raises `wake` after two consecutive detections. In the receiver transient it runs in Icarus through ngspice's d_cosim, built by `make sequencer` (`iverilog -g2012`).

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | 50 MHz clock, also gated into the comparator strobe |
| `rst_n` | in | asynchronous reset, active low |
| `duty` | in | power request, synchronised by two flip-flops |
| `det` | in | comparator output, sampled on the falling edge of `clk` |
| `pd` | out | power down of every analog block, high in sleep |
| `cmrst` | out | reset of the switched-capacitor CMFB hold capacitors |
| `settle` | out | bypass of the rectifier's AC coupling |
| `strobe_en` | out | enable of the strobe gate (`strobe = clk & strobe_en`), changed on the falling edge |
| `wake` | out | wake flag, held until `rst_n` or the next rise of `duty` |

## Sequence

Times are counted from the clock edge that releases `pd`.

| Event | Cycles | Time (ns) |
|---|---|---|
| `pd` falls | 0 | 0 |
| `cmrst` falls | 6 | 120 |
| `settle` falls, blanking starts | 15 | 300 |
| `strobe_en` rises (on the following falling edge) | 15.5 | 310 |
| first counted strobe | 23 | 460 |
| `wake` with a tone present from power-up | 25 | 500 |

`det` is sampled half a period after each strobe rises, when the StrongARM latch and its SR latch have resolved. A sample counts only in the armed state, and a low sample clears the count, so two consecutive high samples are needed. When `duty` falls, `pd` and `cmrst` rise on the next edge and the strobe stops. With `duty` asserted at 20 ns in the benches, `pd` falls on the clock edge at 73.5 ns.

## Changes from the plan

- `cmrst` is a new output. The bias forces every gate to its off rail in power-down, so `vbn` is 0 V during sleep and the hold capacitors can't be reset to `vref - vbn` then. The reset is therefore held for 6 cycles after release, by which time the bias and `vbn` are valid.
- `strobe_en` changes on the falling edge of `clk`, so the AND gate that makes the strobe never cuts a clock pulse short.

- Every output also follows the level of `rst_n` (`pd`, `cmrst` and `settle` are forced high and `strobe_en` and `wake` low while it is asserted). Icarus and d_cosim give no edge to an `rst_n` that is low from time zero, so the asynchronous clears alone left the outputs unknown until the first clock. The reset test found this.

The self-checking bench and the reset test are described in the Sequencer verification note.

## Stock flow

We harden the sequencer with the stock ORFS flow on its ihp-sg13g2 platform. `make flow` runs flow/run.sh, which calls the flow's own Makefile in `$FLOW_HOME` with flow/config.mk and flow/constraint.sdc and keeps every result, report and log under build/flow. The receiver's `flow` bench (benches/flow.py) makes the same run in its own folder and prints the figures below, read from the flow's logs and reports. A missing or unreadable report prints no figure and fails the bench.

### Constraint

| Item | Value |
|---|---|
| `clk` | 20 ns (50 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold, transition 0.15 ns |
| On-chip variation | `set_timing_derate -early 0.95` and `-late 1.05`, on cells and nets, clock and data |
| `duty`, `rst_n` | input delay 1.0 to 8.0 ns after the rising edge of `clk` |
| `det` | input delay 0.5 to 6.0 ns after the rising edge, sampled on the falling edge at 10 ns |
| `pd`, `cmrst`, `settle`, `wake` | output delay 0 to 4.0 ns |
| `strobe_en` | output delay 0 to 2.0 ns ahead of the next rising edge |
| Ports | driven by `sg13g2_buf_4`, loaded with 10 fF |

The benches move `duty` and `rst_n` 6.5 ns after a rising edge, and the comparator resolves `det` within a few ns of the strobe's rise. The port delays count from `clk` at the port, not from the mean arrival at the registers, because the strobe gate outside the block takes `clk` ahead of this block's tree. The constraint therefore does not change once the tree is built, and the flow's own timing repair after clock tree synthesis is kept (`SKIP_CTS_REPAIR_TIMING` is not set).

The flow writes the derate back into the constraint of every stage. In an OpenROAD session on the final database with its SPEF, `unset_timing_derate` raised the worst recovery slack at slow from 1.645 to 1.671 ns, so the derate acts on the flow's timing.

### Settings

- `CORNERS = slow fast` with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so placement, tree and routing repairs see both corners. `HOLD_SLACK_MARGIN` and `SETUP_SLACK_MARGIN` are 0.1 ns.
- Die 145 x 145 um. The core snaps to 104.6 x 102.1 um (origin 20.16, 22.68 um), which leaves at least 20 um on each side for the TopMetal power ring. `PLACE_DENSITY` is 0.60.
- `CTS_CLUSTER_SIZE = 8`, because the Liberty fanout limit of 8 binds the tree's leaves too, and `CTS_BUF_DISTANCE = 100` for the root.
- Tracks on Metal1 to Metal5 at 0.48 um in x and 0.42 um in y (flow/make_tracks.tcl), which is the cells' site and row grid. The platform's tracks miss it.
- Global routing layer adjustment 0.3 (flow/fastroute.tcl).
- Fillers `sg13g2_fill_1` to `sg13g2_fill_8`, without decap cells, placed before detailed routing (flow/pre_route.tcl) so that the router sees them.
- The SystemVerilog is read by Yosys' built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`).
- `NUM_CORES = 1` and `OR_SEED = 1`. The run repeats exactly and takes about 75 s of CPU time.
- After the final report, flow/final_report.tcl writes the worst setup and hold paths of each corner to 6_corner_timing.rpt and logs `design_is_routed`, because the stock report gives the worst corner alone.

### Results

Figures from `signoff sim signoff/receiver.toml flow` on commit 1ccdb41. `make flow` on the same commit printed the same values and took 73 s of CPU time.

| Figure | Limit | Value |
|---|---|---|
| `flow.violations` (routing, antenna and open nets) | at most 0 | 0 |
| `flow.violations_route` | | 0 |
| `flow.violations_antenna` | | 0 |
| `flow.open_nets` | | 0 |
| `flow.setup_slack_ns`, worst of both corners | at least 0 ns | 1.645 |
| `flow.hold_slack_ns`, worst of both corners | at least 0 ns | 0.102 |
| `flow.derate_pct` | at least 5% | 5 |

| Corner | Setup and recovery slack (ns) | Hold and removal slack (ns) |
|---|---|---|
| slow | 1.645 | 0.327 |
| fast | 1.749 | 0.102 |

| Block figure | Value |
|---|---|
| Standard cells, without fillers | 106 |
| Cell area | 1760 um^2 |
| Core area | 10680 um^2 |
| Utilisation | 16.5% |
| Fillers | 696 |
| Signal wire length | 2386 um |

The 106 cells are 20 flip-flops, 58 multi-input gates, 6 inverters, 13 buffers (eight at the ports, four from repair after placement and one hold delay cell), 6 clock buffers and 3 clock inverters for the falling-edge flip-flops. The worst setup path is the recovery of `rst_n` at the falling-edge flip-flops, since `rst_n` may arrive 8 ns after the rising edge and those flip-flops are clocked at 10 ns. The worst hold path runs from `duty_sync[1]` to `duty_last` at fast. The detailed router ended with no violation after four iterations (11, 14, 4 and 0).

The routing figure is the last count of the detailed router in the route log, and the antenna figure is the number of nets in violation at the route stage's last `check_antennas`. The slack figures come from 6_corner_timing.rpt, and `derate_pct` is the smallest early or late derate over cells, nets, clock and data in 6_final.sdc, which the flow writes from the constraint it holds. `open_nets` counts the nets that the final database holds without wires (ODB-0232 from `design_is_routed`) and the nets whose extracted wire starts at no pin (RCX-0114). A wire that reaches only some of its net's pins can pass both, and no LVS is run on the flow's GDS, because the flow's `make lvs` fails as installed.

![Routed sequencer, Metal1 to TopMetal2](sequencer_layout.png)

The picture is drawn from the run's final GDS by `make flow-png` (flow/plot_layout.py), which rewrites doc/sequencer_layout.png.

