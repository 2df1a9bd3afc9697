# Design failures

Each entry gives the symptom, its cause and the fix.

## Sequencer in d_cosim

- **Outputs unknown until the first clock.** In the first receiver transient `pd` stayed low for 36 ns and the sequencer then counted from an unknown state, so `wake` rose before the first counted strobe. d_cosim passes no edge for an input that starts low, so the asynchronous reset never fired. The benches now start `rst_n` high and pull it low at 0.2 ns, which is the power-on reset that the chip gives.
- **Every count one cycle short.** `settle` fell 280 ns after `pd` instead of 300 ns, and `wake` came one cycle early. The input bridge had an unknown band between 0.45 V and 0.65 V, and Icarus took each clock edge through it as two rising edges (0 to x, x to 1). The bridge now has a single 0.6 V threshold.

## Bench parts

- **Photocurrent before the burst.** The photodiode model pushed amp/2 into `inp` before its burst started, so the late-burst runs saw a mean step of twice the intended size. The tone source's -90 degree phase holds its value at -amp/2 before the delay, and the mean source was 0 then. One SIN source with an offset of amp/2 now carries both, and it is exactly 0 before the burst.
