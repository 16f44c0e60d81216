# VGA: top-code gain and the bias core's current density

The top-code gain is gm R_L over the degeneration, and gm R_L is a resistor ratio only if the input pair runs at the same inversion level as the bias core's gm-setting device.

The pair is 120u/0.13u at about 665 uA (34 units of 20 uA, gm/Id about 16). We checked two bias sources.

| Bias | Code 7, tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model in the run folder (core 20u/1u at 20 uA, K = 4) | 29.82 dB | 29.10 dB | 29.72 dB | 29.83 dB | 30.42 dB |
| Draft bloss_bias (core 4u/1u at 20 uA, K = 4) | 29.88 dB | 28.29 dB | 30.02 dB | 29.74 dB | 30.89 dB |

With the model the spread is -0.7/+0.6 dB. With the draft bias it is -1.6/+1.0 dB, because its core runs in strong inversion while the pair is near moderate inversion. A core at the lower density (about 1 uA per square) would bring the draft back to the model's spread.

## Runs

The table comes from hand-written ngspice decks of the block during its design, kept outside the repository, AC runs of the VGA on the schematic. After the bias core moved to about 1 uA a square (doc/notes/bias-core.md) and the output level to a vdd divider, the VGA bench `benches/design/vga.sp` gave 28.8 to 31.1 dB at code 7 over the corners (doc/notes/vga-output-level.md). After the offset-headroom change it gives 29.2 to 30.6 dB (note 'VGA: room for the input offset at the output').
