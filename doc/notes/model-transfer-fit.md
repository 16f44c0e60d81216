# Model: the VGA's transfer and its odd terms

The model's VGA stage is y = a1 (x + c3 x^3 + c5 x^5), with x held within a limit, behind the code's one-pole. The offset and the limit come from a DC sweep of the differential input at each code, and the odd terms c3 and c5 from the harmonics of a transient at the IF. Both run in the model bench's own VGA deck (`benches/model/vga.sp`), all eight codes in one deck.

## The DC sweep

The first fit took c3 and c5 from the odd part of the DC curve up to the input where it fell 3 dB below its small-signal line, fitting y itself by least squares. At the top code the VGA stays nearly linear up to about 20 mV at its input and then saturates within a few millivolts, which a fifth-order polynomial cannot follow over that range. The fit was set by the compressed end. At 10 mV it gave 1.7 % too little output, and 6 % too little at 20 mV. Its 1 dB compression point for a sine was 27.2 mV against 31.9 mV from the swept curve itself.

The fit of the DC curve is now of y / x, so that every input weighs the same in relative error, and it stops at 1.5 dB of compression. That input is the reach of the fit. The limit is the reach cut back to where the fitted polynomial stops rising, and beyond it the model's output is flat.

| Code 7 at the VGA input, DC fit | 10 mV | 20 mV | 30 mV | 1 dB point, sine |
|---|---|---|---|---|
| Swept curve | 0.3182 V | 0.6270 V | 0.8220 V | 31.92 mV |
| 3 dB, fit of y | 0.3126 V | 0.5877 V | 0.7868 V | 27.19 mV |
| 1.5 dB, fit of y / x | 0.3188 V | 0.6228 V | 0.8246 V | 31.86 mV |

These curves came from benches/model/vga.sp, run by hand through the model bench's procedures with the tt header of `signoff sim signoff/bloss.toml l1 --corner tt`, on the tree of commit 8b7b398 with the model files added.

## What failed: the DC curve is not the VGA at the IF

With c3 and c5 from the DC curve, the model_sfdr bench (4096 reads, 100 mV at code 0, 2 ps rms jitter) missed its 50 dB stretch row at ss_cold with 47.1 dB, its largest spur the third harmonic (release run on 671ea3d; `signoff sim signoff/bloss.toml model_sfdr --corner ss_cold` on 1b0cd78 gives the same 47.11 dB).

| Corner, release run on 671ea3d | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model SFDR, c3 and c5 from the DC curve | 52.4 dB | 47.1 dB | 57.8 dB | 50.5 dB | 58.3 dB |

A transient of the VGA alone at ss_cold, code 0, with a 76.5 mV sine at 15.42 MHz at its input, puts the third harmonic 55.0 dB below the fundamental at the output, and 53.2 dB below it once the code's one-pole (58.7 MHz) is taken out. The DC curve gives 46.8 dB for the same amplitude, and the model followed the curve. The VGA is about 6 dB more linear at the IF than its DC sweep says. The transistor sfdr bench (128 reads) gave 53.0 dB at ss_cold in the release run.

The transient also shows why. At code 0 the third harmonic lies about 106 degrees from the phase that a static curve ahead of the pole would give it, nearly in quadrature, so most of it comes from a mechanism with memory. At code 7 it lies 22 degrees from it.

## Fix

The VGA deck now drives every code with a sine at the IF after the AC run. Code 0 gets the level at which the SFDR rows put it, 100 mV times the front end's gain from the model's own front-end run, and every other code the input that gives code 0's settled output swing, read from the AC gains of the same run. The harmonics are fitted over whole periods (`modelfit::harmonics`):
- each output harmonic is referred back through the code's one-pole at its own frequency,
- the VGA's excess phase at the fundamental is taken as a delay and removed from each harmonic,
- each harmonic keeps its magnitude and takes the sign of its in-phase part, because the model's static stage can only give harmonics in phase with the drive or against it, and the magnitude sets the spurs.

c3 and c5 then follow from the ratios of the third and fifth to the fundamental at the fitted input amplitude (`modelfit::odd_terms`), and the limit is the DC fit's reach cut back to where the new polynomial stops rising.

## Settling, window and step

We ran the deck by hand at ss_cold with three periods after one period of settling, and fitted the same record over several windows. The code's third harmonic ratio (dB) did not move with the window, so the deck runs one period of settling and fits one period.

| Settling, periods fitted | 0.25, 1 | 0.5, 1 | 1, 1 | 2, 1 | 1, 2 |
|---|---|---|---|---|---|
| Code 0 | -53.72 | -53.05 | -53.15 | -53.16 | -53.15 |
| Code 7 | -85.70 | -73.22 | -73.23 | -73.23 | -73.23 |

The step limit of the transient does not move the fit either. At ss_cold the third harmonic ratios agreed within 0.01 dB at 20, 50, 100 and 200 ps (code 0 -53.15 dB, code 7 -73.23 dB), and at tt at 20 and 200 ps (-59.80 dB and -74.62 dB). The deck runs at 200 ps. At ss_cold it took 101 s at 20 ps in a model_sfdr run and 29 s at 200 ps by hand, where the AC and DC runs alone had taken 11 s. The fifth harmonic lies near the fit's floor at code 7 (-127 dB at the output), so c5 there moves by a quarter between these runs, which moves the top-code gain by under 0.001 dB.

## Results

| Figure, ss_cold | DC curve | IF harmonics |
|---|---|---|
| c3, code 0 | -3.04 per V^2 | -1.46 per V^2 |
| c3, code 7 | +41.1 per V^2 | -37.1 per V^2 |
| Model SFDR, 4096 reads | 47.11 dB | 53.84 dB |
| Model top-code gain | 25.690 dB | 25.658 dB |
| Transistors' top-code gain (model bench) | 25.598 dB | 25.599 dB |

The per-corner SFDR of the model is tabled in `doc/notes/model-agreement.md`.

The model's 1 dB compression point (input_p1db figures of the model bench) is that of its own VGA stage referred to rfp minus rfn, and it leaves out the compression of the buffer and the track-and-hold. With c3 from the IF the point at code 0 follows a cubic fitted at 77 mV, and beyond that level it is an extrapolation, not a measurement.

## Runs

The hand runs used the headers and netlist of `signoff sim signoff/bloss.toml model_sfdr --corner tt` on 1b0cd78, with the corner's libraries, temperature and supply swapped in for ss_cold, the rank-2 level at 0.826 V (ss_cold) or 0.80 V (tt) and the drive at 76.9 or 77.5 mV, through `modelfit::vga_body` and `modelfit::vga` (track-and-hold extracted, other blocks schematic). The table under Results comes from `signoff sim signoff/bloss.toml model_sfdr --corner ss_cold` and `signoff sim signoff/bloss.toml model --corner ss_cold`, on 1b0cd78 for the DC curve and on the branch's tree with the harmonic fit for the IF column.
