# Phase order bench

The clk bench runs bloss_clk alone. The clock comes from the chain benches' source (60 MHz, 100 ps edges, 50 Ohm), and the phases drive the extracted bloss_th with the wire estimates of `circuits/bloss.spice` on p1, p1b, p2, p2b and clk. bloss_bias supplies the rank-2 bias, and both track-and-hold inputs sit at 0.3 V behind 20 Ohm, about the buffer's 1/(gm+gmb). C1 starts at 0.3 V as in the chain benches. The deck runs two periods to settle and then measures 16. In a run at tt with three settling periods, the gaps of the very first period already lay within 2 ps of all later ones, so two are enough.

## Order check

We judge the order at the switches and not at the phase lines, because a phase at half the supply can still leave its switch off.

| Term | Meaning |
|---|---|
| Rank-1 switch on | On either side, the bootstrapped gate (xth.gp, xth.gn) is above the lower of the switch's input and C1 terminals by more than the switch's threshold |
| Rank-2 switch on | On either side, p2b is below the higher of the PMOS switch's follower and C2 terminals by more than the switch's threshold |
| Period | From one rising clock edge at the source to the next |
| Phase missing | A period in which a switch does not turn on exactly once, or a phase does not start exactly one pulse (p1 and p2 rising, p1b and p2b falling through half the supply) |
| order_errors | Periods of the 16 in which both switches are on at once, or a phase is missing |

Each pulse counts in the period where it starts, because the rank-2 pulse ends just after the next period begins. The thresholds come from copies of the two switches in the bench, biased as the real ones are (the rank-1 copy at the 0.3 V input level, the rank-2 copy at the follower level) and loading no node of the block. They run from 0.38 V (ff_hot) to 0.53 V (ss_cold) for rank 1 and from 0.40 V to 0.57 V for rank 2.

## Figures

| Figure | Meaning |
|---|---|
| order_errors | as above |
| gap_p1_p2_ns | p1 falling to p2 rising, least over the 16 periods |
| gap_p2_p1_ns | p2 falling to p1 rising, least over the 16 periods |
| rank2_window_ns | time the rank-2 switch is on, least over the 16 periods |
| above_vdd_mv | highest point of the four phases above vdd over the window |
| below_vss_mv | depth of the lowest point of the four phases below ground over the window |

Every crossing is taken at half the supply and interpolated between the solver's time points. The deck writes the phases before any linearize, because their edges take tens of ps.

| Corner | order_errors | p1 fall to p2 rise | p2 fall to p1 rise | Rank-2 window | Above vdd | Below ground |
|---|---|---|---|---|---|---|
| tt | 0 | 0.661 ns | 0.713 ns | 7.62 ns | 60 mV | 32 mV |
| ss_cold | 0 | 1.021 ns | 1.091 ns | 7.24 ns | 99 mV | 61 mV |
| ss_hot | 0 | 0.955 ns | 1.034 ns | 7.32 ns | 57 mV | 33 mV |
| ff_cold | 0 | 0.480 ns | 0.517 ns | 7.81 ns | 58 mV | 32 mV |
| ff_hot | 0 | 0.494 ns | 0.535 ns | 7.80 ns | 43 mV | 25 mV |

The largest excursions are on p2 at every corner. p2 has no gate to drive inside the track-and-hold, so its driver, sized for 100 fF, sees little more than the 10 fF wire estimate.

The architecture asks for 0.3 ns at both edges, and two own rows hold both gaps there at every corner. At ff_cold the gap from p1 falling is 20 ps under the design table of `clk-nonoverlap.md` (0.48 against 0.50 ns), which was taken with lumped loads of 150 fF on p1 and p1b and 100 fF on p2 and p2b.

## Planted fault

`tests/faults/clk_phase_swap.patch` names p2b before p2 in the port list of bloss_clk. The rank-2 switches then conduct while rank 1 tracks, for 5.9 to 7.6 ns of every period, and phase_order counts 16 of 16 periods at every corner.

A bypassed non-overlap delay is caught by the own rows and not by phase_order. With the RC of the first delay cut out (the second inverter driven from the first), the bench at ff_cold gave 0.18 ns from p1 falling to p2 rising and no order error, because the switches still did not overlap.

## Runs

Every run was on the working tree with the bench files added, at commits a9158cd to f2ce906, whose circuits and layout are those of 50fd84f. The corner table comes from `signoff sim CONFIG clk --corner CORNER`, where CONFIG was a copy of `benches/design/design.toml` with the `fingers` variable, the extracted `bloss_th` entry of `signoff/bloss.toml` and the clk bench. The fault figures come from `signoff run` with `--only faults` on a copy of that configuration with the fault entry. The bypassed delay was a hand edit of `circuits/bloss_clk.spice` in a copy of the tree (not kept), run with `signoff sim` at ff_cold and `tmax` at 100 ps. A run took 20 to 25 s of CPU time with `tmax` at 500 ps, beside other simulations on the machine. At tt, a run with `tmax` at 20 ps and three settling periods gave gaps within 3 ps of the table and the same excursions within 0.1 mV, and a run with `tmax` at 100 ps and three settling periods gave the settling figure above.
