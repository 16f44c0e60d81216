# Noise bench: the VGA's noise and the hold's sinc

The noise bench refers each contribution to the buffer input by the signal gain up to where it enters. The sampled terms (the tracking path, kT/C1, rank 2) are held, so they meet the zero-order hold's sinc at the IF exactly as the signal does, and the gains of the ranks refer them correctly. The VGA's own noise is not held. It appears at the output as a continuous density, while the signal in front of it has already lost the hold's sinc (0.895, or 0.97 dB, at 15.42 MHz).

## What failed

The bench divided the VGA's input-referred density by the gains of the ranks alone, so it gave 4.77 nV/rtHz at tt where the error budget, which refers it through the sinc as well, gave 5.33 nV/rtHz. The total moved by 0.05 nV/rtHz only, but the two estimates disagreed term by term.

## Fix

`folding::figures` now divides the VGA term by the sinc too, and `tests/noise.test` expects the larger figure (a missing sinc fails by 12 %). The noise row at tt went from 53.70 to 53.75 nV/rtHz (release run on 671ea3d, against the CI check on 133d231).
