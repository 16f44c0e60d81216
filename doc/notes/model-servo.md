# Model: the offset servo's high-pass

The VGA's offset servo (Bloss architecture, section Offset servo) gives the IF response a first-order high-pass. The model carries its corner per code as `vga_highpass_N` in its parameter file. Its output is the VGA stage less the stage's own low-pass at the corner, which is the first-order high-pass. Between two rank-2 steps the stage is an exponential towards its target, so the low-pass is solved in closed form and needs no time step. A corner of 0 Hz is a VGA without a servo, and a corner at or above the VGA pole stops the model.

The servo's low-pass starts on the VGA's output at zero input, at the first rank-2 step. The transistor benches start from an operating point that solves the servo before the clock runs, so the offset that the clocked ranks add (rank2_offset, about 0.3 mV at the VGA input) reaches their output and decays with the corner. The first cut started the low-pass on the output with rank2_offset already in it. In a tt run of the model bench on the tree of 1ba060a with that start, the model's output offset read -1.08 mV against the chain's 10.11 mV. Started at zero input, the two read 10.35 and 10.11 mV.

## The VGA deck

`benches/model/vga.sp` runs all eight codes, each with its own bias and its own servo:
- The operating point solves every servo. Each integrator output (vint) is tied to its own source through 1 TOhm, which is set to that copy's vint after the operating point.
- The AC runs from 1 kHz to 1 MHz at ten points a decade, then at 2 MHz, 8.71 MHz and the IF, with the servos free. The gain is no longer read at 100 kHz, which lies on the servo's skirt.
- The ties then drop to 1 Ohm, which holds every vint at its operating point for the transient at the IF and for the DC sweep. A free servo would null the DC transfer.
- The DC transfer is one sweep up from zero input. The fit takes the lower half as the odd mirror of the upper about the output at zero input (`modelfit::mirror`). The model's stage has no even terms, and the VGA is differential and drawn symmetric, so the mirror loses nothing that the model can use.

A failed operating point falls back to a transient one, and `decks::simulate` fails the bench on that log line.

## Fit

`modelfit::band` takes the magnitude of the AC sweep at each code and returns the mid-band gain, the corner and the pole:
- the corner is the mean, on a log scale, of the first-order corners given by the sweep points on the high-pass skirt (between 0.05 and 0.9 of the mid-band gain, below a tenth of the IF), with the pole taken out,
- the pole is the one-pole corner that gives the gain at the IF exactly, with the high-pass taken out,
- the gain is read at the sweep point nearest the middle of the band, with both corners taken out.

The three are refined together in 20 passes. A code whose response does not fall below 0.9 of the mid-band gain at the sweep's low end has no corner, and the fit fails and names the code, so that a VGA without its servo can never pass as one with it. The transient's drives are set from the 1 MHz point of each code.

## Tests

In `tests/model.test`:
- a band-pass VGA of gain 30 with a 60 MHz pole gives back its corner within 0.5 % at 20 and at 250 kHz, a flat response fails, and a sweep that does not end at the IF fails,
- the VGA deck's tables with a corner of 20 + 5 k kHz at code k give back codes 0, 5 and 7 within 0.5 %, and a flat code 3 fails by name,
- the mirror of the upper half of an odd stage with an offset gives the fit of the whole sweep, and a sweep that does not start at zero or runs down fails,
- in Icarus, with the corner at 100 kHz on every code, the VGA's own offset (5 mV) does not reach the output, a carrier 100 kHz above the 26th clock harmonic reads 3.01 dB down against the model without the servo, and 1 mV of rank2_offset at gain 30 gives 30 mV at the output that decays with the corner.

## Results

| Corner | Corner, code 0 (model) | Corner, code 7 (model) | servo bench, code 0 | servo bench, code 7 | VGA pole, code 7 |
|---|---|---|---|---|---|
| tt | 41.98 kHz | 41.19 kHz | 42.05 kHz | 41.27 kHz | 53.98 MHz |
| ss_cold | 35.71 kHz | 35.26 kHz | 35.62 kHz | 35.20 kHz | 49.44 MHz |
| ss_hot | 28.01 kHz | 27.17 kHz | 28.00 kHz | 27.18 kHz | 50.91 MHz |
| ff_cold | 60.94 kHz | 60.31 kHz | 60.92 kHz | 60.25 kHz | 54.73 MHz |
| ff_hot | 45.59 kHz | 44.51 kHz | 45.69 kHz | 44.60 kHz | 56.91 MHz |

The model's corners lie within 0.25 % of the servo bench's at both codes and every corner. The servo bench reads the -3 dB point of one closed-loop copy on a sweep of 50 points a decade, and the model fits the skirt of its own copies at ten points a decade, so the two are separate measurements of the same loop. Both give a corner 1 to 3 % lower at code 7 than at code 0.

| Corner | Model, top code | Transistors | Error | Model offset | Chain offset | SFDR at L1 | SFDR at L2C |
|---|---|---|---|---|---|---|---|
| tt | 29.144 dB | 29.072 dB | 0.072 dB | 10.35 mV | 10.11 mV | 58.83 dB | 60.00 dB |
| ss_cold | 27.971 dB | 27.931 dB | 0.040 dB | 9.14 mV | 11.09 mV | 56.14 dB | 52.78 dB |
| ss_hot | 28.332 dB | 28.258 dB | 0.074 dB | 9.43 mV | 9.54 mV | 57.77 dB | 59.54 dB |
| ff_cold | 29.333 dB | 29.279 dB | 0.054 dB | 11.59 mV | 10.44 mV | 55.05 dB | 55.59 dB |
| ff_hot | 29.549 dB | 29.516 dB | 0.032 dB | 12.14 mV | 9.09 mV | 58.31 dB | 59.09 dB |

Every corner meets model_agreement (within 0.5 dB), model_gain (model_sfdr's top-code gain, which equals the model bench's to 0.001 dB, at least 24 dB), the SFDR stretch row (at least 50 dB) and model_sfdr_l2c (at least 40 dB). With the VGA's loads at half length (the planted fault of model_gain), model_sfdr gives a top-code gain of 23.29 dB at ss_cold, 0.71 dB under the row, so the fault is still caught but with less room than the 3.04 dB it had on 707ed30.

## What failed

The first attempt ran two DC sweeps out from zero with the servos held, as the deck did without the servo. At ss_cold the falling sweep fell back to a transient operating point, whether it ran after the transient or first, after a fresh operating point at zero input, or after a sweep back to zero, while the rising sweep converged. That attempt was made on the merged tree of 19e1ebc with the servo branch at 6988dac, through `signoff sim signoff/bloss.toml model --corner tt` and `model_sfdr --corner tt` and hand runs of the VGA deck with the ss_cold header. At tt it gave corners of 47.0 and 46.4 kHz at codes 0 and 7, before the VGA's rework for L2C. The single rising sweep with the mirror converges at all five corners.

## Runs

The model figures come from `signoff sim signoff/bloss.toml model --corner tt`, `--corner ss_cold` and `model model_sfdr --corner ss_hot,ff_cold,ff_hot -j 2`, and from `model_sfdr --corner tt` and `--corner ss_cold`, on commit 1ba060a. The servo bench's come from `signoff sim signoff/bloss.toml servo --at code=0,7` on the same commit at every corner. The fault's figure comes from `signoff sim signoff/bloss.toml model_sfdr --corner ss_cold` on a copy of 1ba060a with `tests/faults/vga_load_length.patch` applied. The track-and-hold is extracted and the other blocks are schematics. The output offsets are the mean of the continuous output over the window of 8 clock periods after 6 of settling, so they are not the servo's steady state.
