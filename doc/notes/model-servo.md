# Model: the offset servo's high-pass

The servo that the VGA is getting (Bloss architecture, section Offset servo) gives the IF response a first-order high-pass with its corner between 10 and 300 kHz. The model carries that corner per code as `vga_highpass_N` in its parameter file. Its output is the VGA stage less the stage's own low-pass at the corner, which is the first-order high-pass. Between two rank-2 steps the stage is an exponential towards its target, so the low-pass is solved in closed form and needs no time step. The servo's low-pass starts on the output at rest, at the first rank-2 step, as the transistor benches start from an operating point that solves the servo. A corner of 0 Hz is a VGA without a servo, and a corner at or above the VGA pole stops the model.

## Fit

`modelfit::band` takes the magnitude of an AC sweep of the VGA from about 1 kHz to the IF and returns the mid-band gain, the corner and the pole:
- the corner is the mean, on a log scale, of the first-order corners given by the sweep points on the high-pass skirt (between 0.05 and 0.9 of the mid-band gain, below a tenth of the IF), with the pole taken out,
- the pole is the one-pole corner that gives the gain at the IF exactly, with the high-pass taken out,
- the gain is read at the sweep point nearest the middle of the band, with both corners taken out.

The three are refined together in 20 passes. A sweep whose response does not fall below 0.9 of the mid-band gain at its low end has no corner, and the fit fails, so that a VGA without its servo can never pass as one with it.

## Tests

On synthetic data (`tests/model.test`): a band-pass VGA of gain 30 with a 60 MHz pole gives back its corner within 0.5 % at 20 and at 250 kHz, a flat response fails, and a sweep that does not end at the IF fails. In Icarus, with the corner at 100 kHz on every code, the output offset at rest (5 mV without the servo) goes to zero, and a carrier 100 kHz above the 26th clock harmonic reads 3.01 dB down against the model without the servo.

## State

The fit is not called at the corners on this branch, so the benches write a corner of 0 Hz for every code, which is the VGA of this tree. The servo landed on the servo branch (5f1a662) during this work, and we merged it and fitted it for real, then took the merge back out, because the VGA deck did not converge at ss_cold with the servo.

What the merged tree needed, and what it gave:
- The VGA deck swept the AC from 1 kHz to 10 MHz at ten points a decade beside its IF point, and `modelfit::vga` took each code's gain, corner and pole from `modelfit::band`. The 100 kHz point lies on the servo's skirt (-0.8 dB at tt), so the gain can no longer come from it.
- The servo nulls the DC transfer, so each copy's integrator output (vint) was held at its operating point for the DC sweeps and the transient, through a resistor of 1 TOhm for the AC runs and 1 Ohm otherwise.
- At tt the fit gave corners of 47.0 kHz at code 0 and 46.4 kHz at code 7, the pole at code 7 fell from 61.4 to 49.3 MHz, and the model agreed with the transistor chain within 0.030 dB (26.678 against 26.648 dB). model_sfdr gave 58.1 dB of SFDR at L1 and 59.8 dB at L2C.
- At ss_cold the falling DC sweep fell back to a transient operating point with the servos held, whether it ran after the transient or first, after a fresh operating point at zero input, or after a sweep back to zero. The rising sweep converged.

The next step is one rising sweep with the servos held, the falling half taken as the odd mirror about the output at zero input (the model's stage has no even terms), and a check at every corner. The servo's own corner row is on the servo branch. These runs were `signoff sim signoff/bloss.toml model --corner tt` and `model_sfdr --corner tt` on the merged tree (19e1ebc with servo at 6988dac merged), and hand runs of the VGA deck with that run's ss_cold header and netlist.
