# Bloss datasheet

Bloss is a subsampling downconverter for the L1 channel of a GNSS receiver on IHP SG13G2. It samples the 1575.42 MHz carrier with a 60 MHz clock and delivers it as a 15.42 MHz differential IF, an even-order alias that is not inverted. A source-follower buffer drives a two-rank track-and-hold: rank 1 tracks the carrier through bootstrapped NMOS switches near 0.3 V, and rank 2 copies each held sample through body-tied PMOS followers into a zero-order hold near 0.8 V. An open-loop folded-cascode VGA with triode degeneration on three static code pins sets the gain.

Every figure below names its source: transistors (the chain with the track-and-hold drawn and extracted, the other four blocks as schematics with estimated wire loads), the model (the real-number model fitted at the corner), or an estimate. Unless a line names another run, figures come from the release run, `signoff run --release` of `signoff/bloss.toml` and `signoff/bloss_th.toml` on commit 671ea3d, whose tables are in `doc/results.md`.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| rfp, rfn | in | biased inside at 0.78 V (tt) through 5 kOhm or more | AC-couple the source. The benches drive 200 Ohm differential through a tank with a Q of 10 across the pins |
| clk | in | CMOS, 0 to vdd, 60 MHz | benches use 100 ps edges through 50 Ohm. Rank 1 tracks while clk is high and samples on its falling edge |
| g2, g1, g0 | in | CMOS, static | gain code, g2 the most significant bit, 7 the top gain |
| ifp, ifn | out | common mode 0.44 V (tt) | held IF, specified into 0.5 pF a side. Steps once a period, about 1 ns after clk falls |
| vdd | supply | 1.08 to 1.32 V | |
| vss | ground | 0 V | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 60 MHz, 50 % duty |
| Carrier | 1575.42 MHz (GPS L1) |
| Input | 200 Ohm differential source through the matching tank, AC-coupled |
| Load | 0.5 pF on each output |

The sign-off corners are tt (1.2 V, 27 C), ss at 1.08 V and -40 or 105 C with wcs passives, and ff at 1.32 V and -40 or 105 C with bcs passives.

## Performance

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| IF from the L1 carrier | 15.32 to 15.52 MHz | 15.421 MHz | ff_hot | transistors |
| Conversion gain, top code | at least 24 dB | 25.60 dB | ss_cold | transistors |
| Conversion gain, lowest code | at most 6 dB | 3.39 dB | ff_cold | transistors |
| Top-code gain, spread from typical (26.83 dB) | within 2 dB | 1.23 dB | ss_cold | transistors |
| Top-code gain, mismatch sample less typical | within 2 dB | +0.23 dB | tt, 16 samples | transistors |
| SFDR, 100 mV peak, code 0, 128 samples | at least 40 dB | 52.99 dB | ss_cold | transistors |
| Input noise at the IF, 105 C | at most 70 nV/rtHz | 54.42 nV/rtHz | ff | estimate |
| Input noise at the IF, stretch | at most 50 nV/rtHz | 54.42 nV/rtHz, missed | ff | estimate |
| Supply power | at most 15 mW at tt | 11.33 mW | tt | transistors |
| VGA common-mode loop phase margin | at least 45 deg | 68.0 deg | ff_cold | transistors |
| Bias current after a 1 us or 100 us ramp | at least 5 uA | 13.17 uA | ss_cold | transistors |
| Periods with the ranks on together or a phase missing, of 16 | 0 | 0 | every corner | transistors |
| Model's top-code gain less the transistors' | within 0.5 dB | 0.09 dB | ss_cold | model and transistors |
| Model SFDR, 4096 samples, 2 ps rms jitter, stretch | at least 50 dB | 47.1 dB, missed | ss_cold | model |
| Model's top-code gain (own row) | at least 24 dB | 25.69 dB | ss_cold | model |
| Top-code gain with a 14 mV offset at the VGA input (own row) | at least 24 dB | 24.89 dB | ss_hot, -14 mV | transistors |
| Rank-2 level, mean over the window (own rows) | 0.7 to 0.9 V | 0.733 to 0.874 V | ff_hot at 1.08 V, ss_cold at 1.32 V | transistors |
| Largest gate-source and gate-drain voltage, bootstrap and rank-1 switch (own rows) | at most 1.65 V | 1.351 V | ff_cold | transistors |
| Phase gaps at half the supply, both edges (own rows) | at least 0.3 ns | 0.48 ns | ff_cold | transistors |
| Track-and-hold alone, SFDR of the rank-2 output (own configuration) | at least 40 dB | 56.6 dB | ss_hot | transistors, drawn block |

The gains are the 15.42 MHz component of the continuous output over the amplitude at rfp minus rfn, untrimmed, so they include the zero-order hold's sinc (0.97 dB at the IF) and the VGA's output pole. The noise figure is an estimate: ngspice has no periodic noise analysis, so the noise bench sums the .noise density of the tracking path over its aliases and adds kT/C of both ranks, at 105 C.

## Gain against code

The degeneration conductance is linear in the code, so the gain is strongly compressive in dB: most of the range lies between codes 0 and 1.

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 2.46 | 1.61 | 1.25 | 3.39 | 2.28 |
| 1 | 22.01 | 20.94 | 20.86 | 22.60 | 22.24 |
| 2 | 24.43 | 23.29 | 23.47 | 24.82 | 24.84 |
| 3 | 25.46 | 24.28 | 24.59 | 25.75 | 25.96 |
| 4 | 26.03 | 24.83 | 25.22 | 26.25 | 26.58 |
| 5 | 26.39 | 25.17 | 25.63 | 26.58 | 26.98 |
| 6 | 26.64 | 25.42 | 25.91 | 26.80 | 27.27 |
| 7 | 26.83 | 25.60 | 26.12 | 26.96 | 27.47 |

Transistors, from `make codes` on commit 847c3fb (`doc/runs/codes.md`), at each corner's own supply.

![Gain against code](plots/gain_codes.png)

The model's gain at each code agrees with these within 0.07 dB at tt (2.51, 22.06, 24.49, 25.52, 26.09, 26.45, 26.71 and 26.89 dB for codes 0 to 7, model bench in the release run).

## Output offset

The 16-sample mismatch run at tt, code 7 (transistors) gives output offsets with a standard deviation of 145 mV differential, so the 3-sigma output offset is 436 mV, or about 14 mV at the VGA input. It sits on the output common mode of 0.44 V, so the next stage must be AC-coupled (with a high-pass corner well below the signal band around the IF) or must cancel the offset. With that offset applied at the VGA input the top-code gain stays at 24.9 dB or more at both slow corners, but the output sink and cascode leave saturation at the swing's peak at ss_hot (listed below). The extracted chain also has a systematic output offset of 7.7 to 10.9 mV at code 7.

## Linearity

| Figure | Code 0 | Code 7 | Source |
|---|---|---|---|
| Input 1 dB compression point, rfp minus rfn, peak | 425 mV | 40 mV | model, tt |
| SFDR, 100 mV peak, 1575.46875 MHz, 128 samples | 53.0 dB worst (ss_cold) | | transistors |
| SFDR, 100 mV peak, 1575.4833984 MHz, 4096 samples, 2 ps rms jitter | 47.1 dB worst (ss_cold) | | model |

The model's compression point comes from the VGA's DC transfer alone and leaves out the buffer and the track-and-hold. At code 0 the VGA at ss_hot and ff_hot does not compress within the fitted sweep, and the figure there is a lower bound. The model's SFDR misses its 50 dB stretch row at ss_cold, because the DC transfer overstates the VGA's third-order term at code 0 by about 6 dB against a transient at the IF (doc/notes/model-transfer-fit.md).

![Output spectrum of the sfdr bench](plots/sfdr_spectrum.png)

Spectrum of the 128 reads of the sfdr bench at tt, code 0 (transistors, release run).

![Output spectrum of the model](plots/model_spectrum.png)

Spectrum of the 4096 reads of the model_sfdr bench at tt, code 0, 2 ps rms clock jitter (model, release run).

## Noise

Input-referred differential noise at the IF, tt at 105 C, from the error budget (`tclsh budget/budget.tcl budget/bloss.params`, figures of `make budget-runs` on commit b18e4f9). Both the budget and the noise bench are estimates.

| Contribution | nV/rtHz | Share of the noise power |
|---|---|---|
| Source and tank, 8 aliases | 6.3 | 1.4 % |
| Buffer, 227 aliases through the 4.34 GHz track pole | 17.5 | 10.7 % |
| Rank 1, kT/C1 (889 fF) | 25.3 | 22.7 % |
| Rank 2, kT/C2 (1192 fF) | 23.0 | 18.6 % |
| Rank-2 follower, 2.44 times kT/C2 | 35.9 | 45.6 % |
| VGA at the IF | 5.3 | 1.0 % |
| Total, budget | 53.2 | |
| Total, noise bench | 53.8 | |

The rank-2 follower and its current source dominate, which is why the 50 nV/rtHz stretch row is missed. The jitter-limited SNR, -20 log10(2 pi f sigma), is 34.1 dB at L1 and 36.2 dB at L2C for 2 ps rms.

![Tracking-path noise at each alias](plots/noise_aliases.png)

Tracking-path noise that reaches C1 from each alias |k fs +- f_IF| up to 60 GHz, referred to rfp minus rfn, and its running sum (noise bench at tt and 105 C, release run). The closed-form tail beyond 60 GHz is not drawn.

## Power

| Block | Power, tt, 1.2 V |
|---|---|
| Buffer | 7.45 mW |
| VGA | 2.67 mW |
| Track-and-hold | 1.04 mW |
| Bias | 0.10 mW |
| Phase generator | 0.07 mW |
| Total | 11.33 mW |

Transistors, from `benches/design/power.sp` in `make budget-runs` on commit b18e4f9 (`doc/runs/power.md`). The bias follows the constant-gm core, so the power runs from 5.9 mW at ss_cold to 20.6 mW at ff_hot (l1 bench, release run). The power row is stated at tt.

## Timing

| Figure | Worst | Corner |
|---|---|---|
| p1 falling to p2 rising, at half the supply | 0.48 ns | ff_cold |
| p2 falling to p1 rising, at half the supply | 0.52 ns | ff_cold |
| Rank-2 switch window | 7.24 ns | ss_cold |
| Phase overshoot above vdd | 99 mV | ss_cold (p2, which drives no gate) |

Transistors, clk bench, release run: the phase generator alone, loaded by the extracted track-and-hold. No period of 16 at any corner has the two ranks on together or a phase missing.

## Layout

The track-and-hold is drawn by `layout/bloss_th.tcl` from the kit's generators: 32,422 um², 818 fF of extracted wiring, zero DRC errors and an LVS match. C1 and C2 are common-centroid MIM arrays with dummy rings, and the two halves mirror each other. The other blocks are not drawn yet.

![Track-and-hold layout](layout_th.png)

## Open items

These stand on `signoff/pending` as the datasheet is written:
- vga_offset_headroom: with the 3-sigma offset (14 mV at the VGA input) on top of the top-code swing, the VGA's output sink and PMOS cascode leave saturation at the swing's peak at ss_hot, and the sink at ss_cold. The gain row with that offset is still met (24.9 dB). Three recorded attempts show that the output stack at 1.08 V and 105 C cannot hold 340 mV or more of output offset, so the offset needs a loop or a trim (doc/notes/vga-offset-headroom.md).
- noise_stretch: 54.4 nV/rtHz against the 50 nV/rtHz stretch, set by the rank-2 follower.
- model_sfdr_stretch: the model's SFDR is 47.1 dB at ss_cold against the 50 dB stretch, because its VGA takes the third-order term from the DC transfer.

Plots are drawn by `make plots` with `doc/plots/datasheet.gp` from the release run's folders and from `make codes`.
