# A larger C2

The rank-2 follower and its current source add about 2.4 times kT/C2, and rank 2 was 63 % of the noise power at tt and 105 C with C2 at 1 pF a side. A quieter source does not fit the headroom at ss_hot, so we doubled C2 and kept the follower, its source and the rank-2 switch as they were.

## Sizing

C2 is four MIM units a side, 16.32 by 20.32 um each (331.6 um^2, well under the 5,625 um^2 of MIM.g). With the kit's 1.5 fF/um^2 and 40 aF/um of perimeter a unit is 500.4 fF, so a side is 2.001 pF drawn, 1.80 pF with cap bcs and 2.20 pF with cap wcs. Each side of a unit is a whole 10 nm, so that the generator centres it on the grid.

| C2 per side | outp | outn |
|---|---|---|
| MIM, schematic and layout (LVS) | 2.001 pF | 2.001 pF |
| Extracted wiring | 59.5 fF | 59.3 fF |
| of which to the other side | 22.7 fF | 22.7 fF |
| Node in the noise bench, tt, with the VGA's input devices | 2255 fF | |

The wiring was 51.0 and 50.7 fF with the 1 pF array (doc/notes/layout-wiring-balance.md), so the larger plates added about 8.5 fF a side and the two sides stay within 0.2 fF.

## Layout

The array keeps its pattern: 4 rows by 6 columns, the inner 2 by 4 a checkerboard of the two sides that the mirror swaps, a ring of dummies with both plates on vss, and the same TopMetal2 lines and collectors. Only the dummies changed shape. They keep the units' size along the ring and are 6 um across it, because dummies the full size of the 500 fF unit would not fit. Each inner unit still sees a dummy edge at the same 1.87 um gap on every side where it has no active neighbour.

With full-size dummies the array would be 108 by 88 um. Its height alone would add about 29 um to the block, which would take it to about 38,100 um^2 against the 36,000 um^2 bound, and its width would reach the bias resistor and the C2 collectors. With the 6 um ring it is 87.8 by 59.5 um against 87.8 by 58.3 um before, so the bias resistor, the collectors, the drops and the MOS rows stay where they were, and no MIM lies over the MOS rows.

`mim_array` in `layout/bloss_th.tcl` takes the ring width as an optional argument, and C1 is drawn as before with dummies the size of a unit. The planted C1 fault (`tests/faults/layout_c1_unit.patch`) applies at its new line numbers.

| Figure | Before | Now |
|---|---|---|
| Drawn area (bloss_th.area_um2) | 32,422 um^2 | 32,636 um^2 |
| DRC | clean | clean |
| LVS | clean | clean |

## Figures

Every figure below is with the track-and-hold drawn and extracted (capacitance only, fingers joined) and the other blocks as schematics, on commit 4051889 or on later commits of this branch, which change no circuit, bench or layout geometry.

| Noise at 105 C, nV/rtHz | tt | ss | ff |
|---|---|---|---|
| L1, before (whole check on 643cbd6) | 52.77 | 52.86 | 53.36 |
| L1, now | 45.31 | 45.20 | 45.95 |
| L2C, before (whole check on 643cbd6) | 51.62 | 51.22 | 52.49 |
| L2C, now | 44.46 | 44.06 | 45.27 |

At 105 C the cold and hot corners of a process are the same run, so ss stands for ss_cold and ss_hot and ff for ff_cold and ff_hot. Every corner is now within the 47 nV/rtHz aimed at and the 50 nV/rtHz stretch row, so noise_stretch is off the pending list. The ff corners are the worst, where cap bcs takes 10 % off the MIM (C2's node is 2051 fF against 2255 fF at tt).

| th_sfdr, dB (at least 40) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Before (whole check on 643cbd6) | 69.80 | 64.03 | 56.60 | 65.43 | 64.34 |
| Now | 68.84 | 62.82 | 56.13 | 65.61 | 64.32 |

th_sfdr is met at every corner with at least 16 dB to spare. The L2C SFDR of the chain (l2c_sfdr, ss_cold) is 48.01 dB against 48.21 dB before.

| l1 at code 7 unless noted | Gain (dB) | Before (dB) | Rank-2 level, mean (V) |
|---|---|---|---|
| tt, 1.2 V | 29.00 | 29.07 | 0.804 |
| ss_cold, 1.08 V | 27.76 | 27.93 | 0.825 |
| ff_cold, 1.32 V | 29.23 | 29.27 | 0.776 |
| ff_cold, 1.32 V, code 0 | 4.05 | 4.07 | 0.775 |
| ff_hot, 1.08 V (rank2_level_ff_low_supply) | 27.95 | | 0.732 |
| ss_cold, 1.32 V (rank2_level_ss_high_supply) | 29.26 | | 0.873 |
| ss_cold, 1.08 V, L2C | 24.73 | 25.12 | 0.825 |
| ss_hot, 1.08 V, L2C | 25.04 | 25.39 | 0.807 |

The before figures are from the whole check on 643cbd6 (doc/results.md). The L2C rows run at 1227.6 MHz with the 7.8 pF tank. Every gain row and the three rank-2 level rows (0.7 to 0.9 V) are met, and l2c_gain_top has the least margin, 0.73 dB at ss_cold.

## Settling in p2

Rank 2 settles slower than planned. With C2 at 2 pF the plan put the switch and the follower's 1/gm at about 350 Ohm and the time constant at 0.7 ns at ss_cold. The runs give about 700 Ohm (1.69 ns on the 2.46 pF of C2's node at ss_cold, where cap wcs adds 10 %, and 0.99 ns on about 1.37 pF with the 1 pF C2). Each step settles with a time constant of 1.7 ns, 4.3 of them in the 7.3 ns that p2 is low, and 1.4 % of the step is left when the switch opens. We took the time constant from three points of each p2 window of the l1 deck (differential rank-2 output, 1, 4.1 and 7.2 ns after p2b falls).

| l1 at code 7, 1.08 V | Time constant | Left at the opening | Gain |
|---|---|---|---|
| ss_cold, C2 1 pF | 0.99 ns | 0.07 % | 27.94 dB |
| ss_cold, C2 2 pF | 1.69 ns | 1.4 % | 27.76 dB |
| ss_hot, C2 2 pF | 1.65 ns | 1.2 % | 28.10 dB |

The time constant lies between 1.64 and 1.75 ns for steps of either sign from 0.9 to 11 mV, so what is left is a linear memory of the last sample. It costs about 0.18 dB of gain at the L1 IF at ss_cold and about 0.4 dB at the L2C IF, which lies nearer half the clock, where the last sample subtracts more. No row misses: the top-code gain keeps 3.7 dB of margin at ss_cold at L1 and 0.73 dB at L2C, code 0 stays 1.9 dB under its bound at ff_cold, and th_sfdr keeps at least 16 dB of margin at every corner. We did not widen the rank-2 switch. A lower switch resistance raises the follower's sampled noise, which goes as kT/C2 divided by 1 + gm R, where R is the switch's resistance. With the switch taken as about 400 of the 700 Ohm, a switch of twice the width would add about 3 nV/rtHz at tt and 105 C by that estimate, and take ff past the 47 nV/rtHz aimed at. That estimate has not been run.

## Runs

- Noise: `signoff sim signoff/bloss.toml noise --corner X --at temp=105`, with `--at fin=1575.42e6 --at ctank=4.662p` for L1 and `--at fin=1227.6e6 --at ctank=7.8p` for L2C, at each of the five corners.
- l1: `signoff sim signoff/bloss.toml l1 --corner X --at code=C --at offset_mv=0 --at vdd=V --at fin=1575.42e6 --at ctank=4.662p`, the main job's conditions, and with `--at fin=1227.6e6 --at ctank=7.8p` for L2C.
- th_sfdr, area, DRC and LVS: `signoff run signoff/bloss_th.toml -j 1`, which also runs the layout fault. It passed every check, and LVS caught the fault (8 cap_cmim in the layout against 7 in the schematic). Its five th runs took 3,753 s at -j 1, and DRC 2,092 s beside them.
- l2c_sfdr: `signoff sim signoff/bloss.toml sfdr --corner ss_cold --at fin=1227.65625e6 --at ctank=7.8p`.
- Settling: the deck of the l1 run at ss_cold, run again with the rank-2 outputs, levelp, leveln and p2b written out, then at 105 C for ss_hot, and with the extraction of the 1 pF layout (commit 753c406) in place of the new one for the 1 pF row. The gains in that table are the l1 post script's on each run.
- Error budget: `make budget-runs`, then `make budget` (budget/notes.md).
