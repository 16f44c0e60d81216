# Bloss datasheet

Bloss is a subsampling downconverter for GNSS receivers on IHP SG13G2. It samples the carrier with a 60 MHz clock and delivers it as a differential held IF: the GPS L1 carrier (1575.42 MHz) lands at 15.42 MHz and the L2C carrier (1227.6 MHz) at 27.6 MHz, both even-order aliases that are not inverted. Only the tank before the IP is retuned between the bands. A source-follower buffer drives a two-rank track-and-hold: rank 1 tracks the carrier through bootstrapped NMOS switches near 0.3 V, and rank 2 copies each held sample through body-tied PMOS followers into a zero-order hold near 0.8 V. An open-loop folded-cascode VGA with triode degeneration on three static code pins sets the gain, and a servo inside it holds its output offset.

Every figure below names its source: transistors (the chain with the track-and-hold drawn and extracted, the other four blocks as schematics with estimated wire loads), the model (the real-number model fitted at the corner), or an estimate. Unless a line names another run, figures come from the check that CI runs (`.ci/run`) on a clean clone of commit a9af81c. The tables of `doc/results.md` and the plots are from the check on 643cbd6, before the second phase's C2, power-down and servo rework.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| rfp, rfn | in | biased inside at 0.78 V (tt) through 5 kOhm or more | AC-couple the source. The benches drive 200 Ohm differential through a tank across the pins, 2.10 nH with 4.662 pF for L1 (Q 10) or 7.8 pF for L2C (Q 12.6) |
| clk | in | CMOS, 0 to vdd, 60 MHz | benches use 100 ps edges through 50 Ohm. Rank 1 tracks while clk is high and samples on its falling edge |
| en | in | CMOS, static | high runs the IP, low powers it down. The clock may keep running while en is low |
| g2, g1, g0 | in | CMOS, static | gain code, g2 the most significant bit, 7 the top gain |
| ifp, ifn | out | common mode 0.48 V (tt), 0.40 to 0.57 V over the corners | held IF, specified into 0.5 pF a side. Steps once a period, about 1 ns after clk falls. Pulled to vss through the loads while en is low |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 60 MHz, 50 % duty |
| Carrier | 1575.42 MHz (GPS L1) or 1227.6 MHz (GPS L2C), with the tank tuned to it |
| Input | 200 Ohm differential source through the matching tank, AC-coupled |
| Load | 0.5 pF on each output |

The sign-off corners are tt (1.2 V, 27 C), ss at 1.08 V and -40 or 105 C with wcs passives, and ff at 1.32 V and -40 or 105 C with bcs passives.

## Performance

| Row | Limit | L1, worst | L2C, worst | Source |
|---|---|---|---|---|
| IF | 15.32 to 15.52 MHz (L1), 27.5 to 27.7 MHz (L2C) | 15.417 to 15.424 MHz | 27.598 to 27.605 MHz | transistors |
| Conversion gain, top code | at least 24 dB | 27.72 dB (ss_cold) | 24.66 dB (ss_cold) | transistors |
| Conversion gain, lowest code | at most 6 dB | 4.11 dB (ff_cold) | 1.31 dB (ff_cold, `make l2c` on 4d965f5, 1 pF C2) | transistors |
| Top-code spread from typical | within 2 dB | 1.28 dB (ss_cold, from 28.99 dB) | | transistors |
| Top-code gain, mismatch sample less typical | within 2 dB | -0.25 dB (tt, 16 samples) | | transistors |
| SFDR, 100 mV peak, code 0, 128 samples | at least 40 dB | 53.4 dB (ff_cold) | 48.2 dB (ss_cold) | transistors |
| SFDR, 100 mV peak, code 0, 4096 samples, 2 ps rms jitter | at least 50 dB at L1 (stretch), 40 dB at L2C | 53.9 dB (ff_cold) | 52.3 dB (ss_cold, see below) | model |
| Input noise at the IF, 105 C | at most 70 nV/rtHz (stretch 50 at L1) | 46.0 nV/rtHz (ff), stretch met | 45.3 nV/rtHz (ff) | estimate |
| Supply power | at most 15 mW at tt | 12.48 mW | | transistors |
| Supply current with en low, clock running (own row) | at most 10 uA | 6.50 uA (ff_hot) | | transistors |
| Wake-up of the bias, the rank-2 level, the output common mode and the output offset, en rising after the supply has settled (own rows) | at most 3 us | 1.80 us (offset, ss_cold); no figure for the level and the common mode at ss_cold | | transistors |
| VGA common-mode loop phase margin | at least 45 deg | 89.0 deg (ff_cold) | | transistors |
| Offset servo loop phase margin, and in acquisition (own row) | at least 60 deg | 86.2 and 70.6 deg (ff_cold) | | transistors |
| Bias current after a 1 us or 100 us ramp, and with en rising 10 us after a 1 us ramp (own row) | at least 5 uA | 13.0 uA (ss_cold) | | transistors |
| Periods with the ranks on together or a phase missing, of 16 | 0 | 0 (every corner) | | transistors |
| Model's top-code gain less the transistors' | within 0.5 dB | 0.136 dB (tt) | +0.42 dB (ss_cold, `make model-l2c` on 4d965f5, 1 pF C2) | model and transistors |
| Rank-2 level, mean over the window (own rows) | 0.7 to 0.9 V | 0.723 to 0.869 V (ff_hot at 1.08 V, ss_cold at 1.32 V) | | transistors |
| Largest gate-source and gate-drain voltage, bootstrap and rank-1 switch (own rows) | at most 1.65 V | 1.350 V (ff_cold) | | transistors |
| Phase gaps at half the supply, both edges (own rows) | at least 0.3 ns | 0.48 ns (ff_cold) | | transistors |
| Track-and-hold alone, SFDR of the rank-2 output (own configuration) | at least 40 dB | 55.1 dB (ss_hot) | | transistors, drawn block |

Every figure of this table comes from the check that CI runs, on a clean clone of a9af81c, with the track-and-hold extracted and the other blocks schematic, except where a line names another run. That check failed at ss_cold in the model benches, whose VGA deck lost its operating point (doc/notes/model-vga-operating-point.md). Their ss_cold figures (model agreement 0.111 dB, model SFDR 55.45 dB at L1 and 52.33 dB at L2C, model gain 27.82 dB) come from `signoff sim` of the model and model_sfdr benches at ss_cold on the tree of cb22569, which mends it.

The gains are the IF component of the continuous output over the amplitude at rfp minus rfn, untrimmed, so they include the zero-order hold's sinc (0.97 dB at 15.42 MHz, 3.27 dB at 27.6 MHz) and the VGA's output pole. The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise bench sums the .noise density of the tracking path over its aliases and adds kT/C of both ranks, at 105 C. The L2C SFDR row runs at ss_cold, the corner with the least SFDR at L1; the other corners are below.

## Gain against code

The degeneration conductance is linear in the code, so the gain is strongly compressive in dB: most of the range lies between codes 0 and 1.

At L1, 15.42 MHz:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 3.18 | 2.45 | 2.02 | 4.07 | 2.81 |
| 1 | 24.30 | 23.32 | 23.05 | 24.93 | 24.32 |
| 2 | 26.71 | 25.66 | 25.65 | 27.16 | 26.92 |
| 3 | 27.73 | 26.64 | 26.76 | 28.07 | 28.02 |
| 4 | 28.29 | 27.18 | 27.38 | 28.57 | 28.64 |
| 5 | 28.65 | 27.52 | 27.77 | 28.89 | 29.03 |
| 6 | 28.89 | 27.76 | 28.05 | 29.11 | 29.30 |
| 7 | 29.07 | 27.93 | 28.25 | 29.27 | 29.50 |

At L2C, 27.6 MHz, with the tank retuned:

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 0.41 | -0.24 | -0.71 | 1.31 | 0.04 |
| 1 | 21.44 | 20.50 | 20.19 | 22.11 | 21.48 |
| 2 | 23.86 | 22.85 | 22.79 | 24.32 | 24.07 |
| 3 | 24.86 | 23.82 | 23.90 | 25.23 | 25.17 |
| 4 | 25.43 | 24.37 | 24.52 | 25.74 | 25.78 |
| 5 | 25.78 | 24.71 | 24.91 | 26.05 | 26.18 |
| 6 | 26.03 | 24.94 | 25.19 | 26.27 | 26.45 |
| 7 | 26.21 | 25.12 | 25.39 | 26.43 | 26.65 |

Transistors, from `make codes` and `make l2c` on commit 4d965f5 (`doc/runs/codes.md`, `doc/runs/l2c.md`), at each corner's own supply. At the top code L2C reads 2.8 to 2.9 dB below L1, most of it the hold's sinc.

![Gain against code](plots/gain_codes.png)

## Output offset and the servo

The servo inside the VGA integrates the differential output on 5.05 pF of MIM and steers a degenerated pair on the fold nodes, so the VGA's input offset no longer reaches the output. It corrects offsets at the VGA input of about -18 to +20 mV at ss_hot, its tightest corner (doc/notes/vga-offset-servo.md), against the 14 mV (3 sigma) of the mismatch run.

| Servo figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| High-pass corner of the IF response, code 0 / 7 (kHz) | 101.9 / 99.9 | 84.8 / 83.7 | 65.7 / 63.7 | 151.5 / 149.8 | 110.6 / 107.9 |
| Loop phase margin (deg) | 87.2 | 87.5 | 88.1 | 86.2 | 87.1 |
| Loop phase margin in acquisition (deg) | 74.9 | 76.6 | 79.0 | 70.6 | 74.8 |
| Loop gain at 1 Hz (dB) | 45.6 | 46.2 | 42.9 | 47.1 | 43.4 |
| Acquisition after en rises (us) | 1.48 | 1.80 | 1.82 | 1.18 | 1.19 |
| Output offset within 30 mV after en rises, worst of both rails and +-14 mV (us) | 1.16 | 1.80 | 1.36 | 1.03 | 0.87 |
| Output offset within 30 mV after a code step from 0 to 7, worst of +-14 mV (us) | 0.21 | 0.32 | 0.31 | 0.15 | 0.17 |

Transistors, VGA schematic: the servo bench (acquisition held by the bench), and the servo_wake and code_step benches of the bias and the VGA alone, from the clean-clone check on a9af81c. For about 1.5 us after en rises, at power-on and after any change of the gain code, a wider integrator pair with its own 10 uA tail takes vint to its balance, and during that time the high-pass corner sits near 700 kHz. A receiver that changes the code while it tracks sees that corner for the same time.

The corner lies far below both signal bands: the L1 C/A main lobe starts 1.02 MHz below the IF, where the servo takes under 0.01 dB. With the offset held, the outputs can be DC-coupled to a next stage that accepts their common mode (0.40 V at ss_hot to 0.57 V at ff_cold, mean of the l1 window at code 7).

## Power-down

en low turns the bias core off, holds both phases low whatever clk does (both ranks hold), pulls the buffer's inputs and the outputs to vss, and opens the VGA's and the servo's reference dividers, so that the IP draws only leakage. The servo's integrator keeps its state while en is low, but leakage takes it to a rail within milliseconds, so the wake-up figures start from either rail. The wake-up figures are for en rising after the supply has settled.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Supply current, en low, clock running (uA) | 0.10 | 0.021 | 0.42 | 0.11 | 6.50 | at most 10 |
| Bias within 1 % after en rises (us) | 0.10 | 0.12 | 0.13 | 0.07 | 0.08 | at most 3 |
| Rank-2 level within 5 mV after en rises (us) | 0.87 | no figure (drifts 14 mV at 2 us) | 1.03 | 0.88 | 1.12 | at most 3 |
| VGA output common mode within 5 mV after en rises (us) | 0.93 | no figure (drifts -10 mV at 2 us) | 1.13 | 0.73 | 0.98 | at most 3 |
| Differential output offset within 30 mV after en rises (us) | 1.16 | 1.80 | 1.36 | 1.03 | 0.87 | at most 3 |

With en tied to a 1 us supply ramp, the whole chain at ss_cold fails the offset row: its differential output offset is still more than 30 mV 3 us after power-on, because the servo's acquisition ends before the rank-2 level has come up. Raise en after the supply has settled where the wake-up time matters.

Transistors: the powerdown bench (the chain with en low from its operating point, clock running, no RF) and the wake bench (the chain clocked for 2 us after en rises, no RF), track-and-hold extracted, the other blocks schematic, and the servo_wake bench for the offset, from the clean-clone check on a9af81c. The rank-2 level wakes behind the buffer's level loop, which must charge the source's coupling capacitors (20 pF a side in the benches) that the pulled-down inputs discharged. A larger coupling capacitance lengthens the wake-up. At ss_cold the level still drifts after 2 us, so the bench gives no figure there, and both rows stand on the pending list. `make wake-ss-hot` runs the same bench for 3 us at ss_hot, where both runs agree to a clock period and to 0.3 mV, and the differential output offset reads -14.6 mV at 3 us (doc/runs/wake-ss-hot.md, on 5468184). The bias starts with en held low through the supply ramp and rising 10 us later as well as with en on the ramp (own row bias_startup_en_late).

## Linearity

| Figure | Code 0 | Code 7 | Source |
|---|---|---|---|
| Input 1 dB compression point, rfp minus rfn, peak, tt | 486 mV | 29 mV | model |
| SFDR at L1, 100 mV peak, 1575.46875 MHz, 128 samples | 53.4 dB worst (ff_cold) | | transistors |
| SFDR at L2C, 100 mV peak, 1227.65625 MHz, 128 samples | 48.2 dB worst (ss_cold); 53.3 to 62.5 dB at the other corners (`make l2c` on 4d965f5, 1 pF C2) | | transistors |
| SFDR at L1, 100 mV peak, 1575.4833984 MHz, 4096 samples, 2 ps rms jitter | 53.9 dB worst (ff_cold) | | model |
| SFDR at L2C, 100 mV peak, 1227.6123047 MHz, 4096 samples, 2 ps rms jitter | 52.3 dB worst (ss_cold) | | model |

The figures are from the check on a9af81c, and the model's at ss_cold from the sim on the tree of cb22569 named above. The model's compression point comes from the VGA's DC transfer alone and leaves out the buffer and the track-and-hold. The model's odd terms come from a transient of the VGA at the IF, because its DC transfer overstates the third-order term at code 0 (doc/notes/model-transfer-fit.md).

![Output spectrum of the sfdr bench](plots/sfdr_spectrum.png)

Spectrum of the 128 reads of the sfdr bench at tt, code 0 (transistors, CI check on 643cbd6).

![Output spectrum of the model](plots/model_spectrum.png)

Spectrum of the 4096 reads of the model_sfdr bench at tt, code 0, 2 ps rms clock jitter (model, CI check on 643cbd6).

## Noise

Input-referred differential noise at the IF, tt at 105 C, from the error budget (`tclsh budget/budget.tcl budget/bloss.params`, figures of `make budget-runs` on commit 4051889, C2 at 2 pF). Both the budget and the noise bench are estimates.

| Contribution | nV/rtHz | Share of the noise power |
|---|---|---|
| Source and tank, 8 aliases | 6.3 | 2.0 % |
| Buffer, 227 aliases through the 4.34 GHz track pole | 17.5 | 15.3 % |
| Rank 1, kT/C1 (906 fF) | 25.1 | 31.7 % |
| Rank 2, kT/C2 (2255 fF) | 16.8 | 14.1 % |
| Rank-2 follower, 2.54 times kT/C2 | 26.8 | 36.0 % |
| VGA at the IF | 4.4 | 1.0 % |
| Offset servo at the IF, its own devices | 0.65 | under 0.1 % |
| Total, budget | 44.7 | |
| Total, noise bench on 4051889 | 45.3 | |

The budget's servo row predates the count of the servo's 7 folding units a side. With them the noise bench gives the servo 1.33 nV/rtHz at tt (1.20 to 1.48 over the corners), which adds under 0.1 nV/rtHz to the total.

| Noise at 105 C, noise bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| L1, 15.42 MHz (nV/rtHz) | 45.3 | 45.2 | 45.2 | 46.0 | 46.0 |
| L2C, 27.6 MHz (nV/rtHz) | 44.5 | 44.1 | 44.1 | 45.3 | 45.3 |
| Servo's share at L1 (nV/rtHz) | 1.33 | 1.48 | 1.48 | 1.20 | 1.20 |
| Servo's share at L2C (nV/rtHz) | 1.69 | 1.88 | 1.88 | 1.52 | 1.52 |

Estimates from the clean-clone check on a9af81c, track-and-hold extracted. With C2 at 2 pF the rank-2 terms fell from 64 to 50 % of the noise power, and the 50 nV/rtHz stretch row is met at every corner. The servo's share misses the plan's 1 nV/rtHz and stands on the pending list. The sampled terms meet the same hold sinc as the signal, so L2C reads about 1 nV/rtHz lower, where the track pole costs less. The jitter-limited SNR, -20 log10(2 pi f sigma), is 34.1 dB at L1 and 36.2 dB at L2C for 2 ps rms.

![Tracking-path noise at each alias](plots/noise_aliases.png)

Tracking-path noise that reaches C1 from each alias |k fs +- f_IF| up to 60 GHz at L1, referred to rfp minus rfn, and its running sum (noise bench at tt and 105 C, CI check on 643cbd6). The closed-form tail beyond 60 GHz is not drawn.

## Power

| Block | Power, tt, 1.2 V |
|---|---|
| Buffer | 7.45 mW |
| VGA with its servo | 3.97 mW |
| Track-and-hold | 1.04 mW |
| Bias | 0.10 mW |
| Phase generator | 0.07 mW |
| Total | 12.64 mW |

Transistors, from `benches/design/power.sp` in `make budget-runs` on commit b99508d. The bias follows the constant-gm core, so the power runs from 6.6 mW at ss_cold to 22.8 mW at ff_hot (l1 bench). The power row is stated at tt, and an own row holds it within the second phase's budget of 13.5 mW.

## Timing

| Figure | Worst | Corner |
|---|---|---|
| p1 falling to p2 rising, at half the supply | 0.48 ns | ff_cold |
| p2 falling to p1 rising, at half the supply | 0.52 ns | ff_cold |
| Rank-2 switch window | 7.24 ns | ss_cold |
| Phase overshoot above vdd | 99 mV | ss_cold (p2, which drives no gate) |

Transistors, clk bench: the phase generator alone, loaded by the extracted track-and-hold. No period of 16 at any corner has the two ranks on together or a phase missing.

## Layout

The track-and-hold is drawn by `layout/bloss_th.tcl` from the kit's generators: 32,636 um² against its budget of 36,000 um², 829 fF of extracted wiring, zero DRC errors and an LVS match (49 devices, 11 ports), in the clean-clone check on a9af81c. C1 and C2 are common-centroid MIM arrays with dummy rings, C2 as four 500 fF units a side, and the two halves mirror each other. The other blocks are not drawn yet.

![Track-and-hold layout](layout_th.png)

## Open items

These stand on `signoff/pending` as the datasheet is written:
- wake_rank2_level and wake_output_cm: no figure at ss_cold, where the rank-2 level and the output common mode still drift after the 2 us wake run.
- wake_offset_supply_ramp: the output offset's wake-up fails at ss_cold with en tied to the supply ramp (see Power-down).
- servo_noise and servo_noise_l2c: the servo adds 1.20 to 1.48 nV/rtHz at L1 and 1.52 to 1.88 at L2C, against 1.
- servo_range: about -18 to +20 mV at the VGA input at ss_hot, against +-20 mV.
- drawn_blocks: the buffer, VGA, phase generator, bias and top are not drawn yet.

Plots are drawn by `make plots` with `doc/plots/datasheet.gp` from the whole check's run folders and from `make codes` and `make l2c`.
