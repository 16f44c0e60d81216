# Error budget

The budget is a Friis sum of the chain's noise at the 15.42 MHz IF, referred to rfp minus rfn, with an aliasing coefficient on each stage that is seen before sampling. It also gives the jitter-limited SNR, the gain line-up at the top code and the power of each block against the specification. Every input is a figure of a named run in `budget/bloss.params`, and the output is an estimate like the noise bench's own.

```
tclsh budget/budget.tcl budget/bloss.params
```

## Noise

Each stage adds a differential density at its own node. That density is multiplied by the number of aliases that its bandwidth reaches and divided by the square of the signal gain from rfp minus rfn to the node:

| Stage | Node | Aliases | Gain before |
|---|---|---|---|
| Source and tank | rfp minus rfn | tank band, about pi f0 / (Q fs) | 1 |
| Buffer | bp minus bn | one pole at the track pole | buffer at L1 |
| Rank 1, kT/C1 | C1 | 1 | buffer and switch at L1 |
| Rank 2, kT/C2 and the follower | C2 | 1 | buffer and switch at L1, rank 2 at the IF |
| VGA | VGA input | 1 | as rank 2, and the full-period hold at the IF |
| Offset servo | VGA input | 1 | as the VGA |

The alias sum of a one-pole density is the sum over every integer k of 1 / (1 + ((f + k fs) / fp)^2). The budget sums the nearest terms (at least 64 each side, and out to 16 times the pole) and adds the noise bench's closed-form tail (`folding::one_pole_tail`). `tests/budget.test` checks it against the closed form (pi fp/fs) sinh(2 pi fp/fs) / (cosh(2 pi fp/fs) - cos(2 pi f/fs)) to 1e-6. The tank is treated as a one-pole density moved up to its centre, half its band wide, so the aliases of +f and -f give two such sums.

kT/C of each rank is 4kT/(C fs) as a differential density after sampling, so it counts once. The rank-2 follower and its current source add their own sampled noise, which the budget carries as a factor on kT/C2 (2.54 at tt and 105 C). The VGA's own noise is not sampled, so it is referred through the hold's sinc as well as the gains of the ranks. The offset servo's share is part of the VGA's density, so the budget takes it out of the VGA stage and lists it as a stage of its own.

## Result at tt and 105 C

| Contribution | nV/rtHz, referred | Share of the noise power |
|---|---|---|
| Source and tank | 6.29 | 2.0 % |
| Buffer | 17.46 | 15.3 % |
| Rank 1, kT/C1 | 25.14 | 31.7 % |
| Rank 2, kT/C2 | 16.80 | 14.1 % |
| Rank-2 follower | 26.79 | 36.0 % |
| VGA | 4.43 | 1.0 % |
| Offset servo | 0.65 | under 0.1 % |
| Total | 44.68 | |

C2 is 2.0 pF a side as drawn (doc/notes/sampler-c2.md), and the noise bench sees 2255 fF on its node against 1246 fF with the 1 pF C2. Rank 2's two terms fell from 22.49 and 34.90 to 16.80 and 26.79 nV/rtHz, so rank 2 is 50 % of the noise power instead of 63 %. The follower's factor on kT/C2 rose from 2.41 to 2.54, so its term fell by slightly less than the square root of the capacitance ratio. That rise has not been broken down.

The noise bench gives 45.31 nV/rtHz in the same run, so the two estimates are 0.12 dB apart. Both are under the 70 nV/rtHz limit and the 50 nV/rtHz stretch. By term they differ in one place. The tracking path (source, tank and buffer) is 18.56 nV/rtHz in the budget and 20.01 in the bench. The bench sums the measured buffer output noise at every alias to 60 GHz through the switch's response, whose pole is 11.4 GHz. That noise falls more slowly with frequency than the 4.34 GHz track pole that the budget applies, so the bench collects more aliases.

The VGA reworked for L2C has 1.5 times the pair's gm, so its own noise at its input fell from 3.55 to 2.96 nV/rtHz, and the larger pair adds about 54 fF to C2's node (1246 against 1192 fF, with the 1 pF C2 of that step). The servo adds 0.43 nV/rtHz at the VGA input, mostly from the injection pair's degeneration resistors and devices (doc/notes/vga-offset-servo.md).

The budget first showed the VGA at 5.33 nV/rtHz against the bench's 4.77, because the bench referred the VGA's noise by the gains of the ranks alone. The VGA's own noise is not held, so it meets the hold's sinc at the IF (0.895) where the signal does. The bench now includes the sinc (commit b18e4f9), and both give 5.33.

The jitter-limited SNR for 2 ps rms is 34.07 dB at L1 and 36.23 dB at L2C.

## Gain and power

The gain line-up uses the noise bench's AC gains at tt and 105 C, code 7. It gives 28.54 dB (buffer -2.10 dB, switch -0.07 dB, rank 2 -0.46 dB, hold -0.97 dB, VGA +32.12 dB), against 29.00 dB from the l1 bench at tt and 27 C (`signoff sim signoff/bloss.toml l1 --corner tt` at the main job's conditions on 4051889). The 0.46 dB between them has not been broken down. They differ in temperature, and l1 is a transient with the switches clocked, while the noise bench holds both ranks on.

The power of each block comes from one run of `benches/design/power.sp` at tt (`doc/runs/power.md`). The blocks sum to 12.64 mW against the 15 mW limit and the 13.5 mW budget of the second phase, and the buffer takes 59 % of it, the VGA with its servo 31 %.

## Where the figures come from

Every figure except the limits, the jitter, the carriers and the l1 comparison figures is from the two runs of `make budget-runs` on commit 4051889 (`benches/design/budget.toml`, the noise bench and the power deck with the extracted track-and-hold):

```
signoff sim benches/design/budget.toml noise --corner tt --out build/budget/noise_tt
signoff sim benches/design/budget.toml power --corner tt --out build/budget/power_tt
```

The noise run gives the same 45.31 nV/rtHz as the noise bench of signoff/bloss.toml at tt and 105 C on the same commit. The noise bench prints no density per stage, so these were read from the data files that the deck leaves in its run folder:
- `buffer_nv` is the buffer output noise at 255.42 MHz (`noise_buffer1.dat`), on the flat part of the curve between its rise at the lowest aliases and the tank. The tank inductor shorts the source's noise there.
- `buffer_gain` and `switch_gain` are sqrt(full / track) and sqrt(track) at 1575.42 MHz in `noise_track1.dat`. Their product is the bench's g1 (0.7796).
- `tank_nv` is the buffer output noise at 1575.42 MHz with `buffer_nv` taken off in power, divided by `buffer_gain`. It is 2.19 nV/rtHz, close to the 200 Ohm source's 2.04 nV/rtHz at 105 C times the tank's peak gain of 1.04.
- `rank2_follower` is (rank2_nv g1 g2)^2 / (4kT / (C2 fs)) - 1, from the printed rank2_nv and C2 and the g1 and g2 of `noise.par`.
- `vga_nv` is sqrt(vga_total^2 - (gvga vga_input)^2) / gvga from `noise.par`, the same VGA density that the bench uses.
- `servo_nv` is servo_total / gvga from `noise.par`, the servo's devices summed in the bench's last .noise run.
