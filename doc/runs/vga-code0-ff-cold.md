# VGA alone at code 0, ff_cold

Finding 1 of the design review asks for the VGA block at its lowest code at ff_cold (ff, 1.32 V, -40 C, passives bcs) before anything else is tuned. The run uses `benches/design/vga.sp`, with the VGA fed by the bias block and driven from a held 1 pF behind 1 kOhm, as rank 2 drives it.

Command, on commit 4460b0b (schematic):

```
make vga-code0-ff-cold
```

| Figure | Value |
|---|---|
| Settled gain (1 MHz) | 6.30 dB |
| Gain at 15.42 MHz | 6.11 dB |
| Output pole | 76.5 MHz |

The chain's code-0 gain at ff_cold, which the gain_low row holds to 6 dB, comes out lower than this by the buffer, rank 1, rank 2 and the hold. The same bench at the other corners gave, settled at code 0 and code 7:

| Corner | Code 0 | Code 7 | Output pole, code 7 |
|---|---|---|---|
| tt | 5.83 dB | 30.22 dB | 61.6 MHz |
| ss_cold | 4.82 dB | 28.71 dB | 56.9 MHz |
| ss_hot | 5.35 dB | 30.23 dB | 54.2 MHz |
| ff_cold | 6.30 dB | 30.04 dB | 69.5 MHz |
| ff_hot | 5.67 dB | 30.84 dB | 63.1 MHz |

These come from `signoff sim benches/design/design.toml vga --corner CORNER --at code=0,7` on the same commit.
