# Model: range of the VGA transfer fit

The model's VGA takes its compression from a DC sweep of the differential input at each code, as y = a1 (x + c3 x^3 + c5 x^5) with x held within a limit. The first fit took the odd part of the curve up to the input where it fell 3 dB below its small-signal line, and fitted y itself by least squares.

## What failed

At the top code the VGA stays nearly linear up to about 20 mV at its input and then saturates within a few millivolts, which a fifth-order polynomial cannot follow over that range. The fit was set by the compressed end. At 10 mV, where the l1 carrier puts the VGA input, it gave 1.7 % too little output, and 6 % too little at 20 mV. Its 1 dB compression point for a sine was 27.2 mV against 31.9 mV from the swept curve itself.

## Fix

The fit is now of y / x, so that every input weighs the same in relative error, and it stops at 1.5 dB of compression. Beyond the limit the model's output is flat, which keeps the polynomial from turning over.

| Code 7 at the VGA input | 10 mV | 20 mV | 30 mV | 1 dB point, sine |
|---|---|---|---|---|
| Swept curve | 0.3182 V | 0.6270 V | 0.8220 V | 31.92 mV |
| 3 dB, fit of y | 0.3126 V | 0.5877 V | 0.7868 V | 27.19 mV |
| 1.5 dB, fit of y / x | 0.3188 V | 0.6228 V | 0.8246 V | 31.86 mV |

At code 0 the new fit gives a 1 dB point of 338.2 mV against 338.3 mV from the curve. The 1 dB points of the curve come from the fundamental of the swept curve driven by a sine, found by bisection.

A fifth-order fit over a compressed range can give a positive c3 with a larger negative c5 (c3 is +18 per V^2 at code 7 at tt), so c3 alone does not tell the compression. The bench prints it because the datasheet lists it, and the 1 dB point beside it.

## Open point: the DC curve is not the VGA at the IF

The model_sfdr bench (4096 reads, 100 mV at code 0, 2 ps rms jitter) misses its 50 dB stretch row at ss_cold. Its largest spur there is the third harmonic, which the model takes from the DC curve of code 0.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model SFDR | 52.4 dB | 47.1 dB | 57.8 dB | 50.5 dB | 58.3 dB |

A transient of the VGA alone at ss_cold, code 0, with a 76.6 mV sine at 15.42 MHz at its input, gives a third harmonic 54.9 dB below the fundamental at the output, or 53.1 dB before the output pole. The DC curve gives 46.8 dB for the same amplitude, and the model follows the curve (46.7 dB). The VGA is therefore about 6 dB more linear at the IF than its DC sweep says, at least at ss_cold, and the model's SFDR errs low. The transistor sfdr bench (128 reads) gave 53.0 dB there. A fit of the odd terms from the harmonics of a transient at the IF, with the output pole taken out, would remove this, at about three more minutes of simulation for eight codes. The gain agreement does not depend on it, because at the l1 carrier the model's VGA stage moves the gain by 0.03 dB at most.

## Runs

The curves come from benches/model/vga.sp, run by hand through the model bench's procedures with the tt header of `signoff sim signoff/bloss.toml l1 --corner tt`, on the tree of commit 8b7b398 with the model files added.

The SFDR figures come from `signoff sim` of the model_sfdr bench at each corner, with the model benches added to a copy of `signoff/bloss.toml`, on the tree of commit 847c3fb with the model files added. The transient of the VGA alone was a hand deck with the ss_cold header and netlist of that run, kept outside the repository.
