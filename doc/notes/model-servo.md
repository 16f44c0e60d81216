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

The servo branch has no servo commit in `circuits/bloss_vga.spice` yet (`git log servo -- circuits/bloss_vga.spice` on this branch shows only 133d231 and earlier). The fit is therefore not called at the corners: the VGA deck has no sweep from 1 kHz, and the benches write a corner of 0 Hz for every code, which is exactly the VGA of this tree. When the servo lands, the VGA deck gets an `ac dec` sweep from 1 kHz to the IF, `modelfit::vga` takes gain, pole and corner from `modelfit::band` in place of the 100 kHz and IF points, and a VGA without a corner then stops the model benches.
