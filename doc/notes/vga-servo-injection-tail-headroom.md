# VGA servo: the injection tail left saturation at ss_hot

Once the l1 bench watched the injection tail (xservo_inj_tail) in the sink figure, headroom_sink_offset read -15.7 mV at ss_hot with +14 mV at the VGA input, against 20 mV (51.8 mV with -14 mV). That polarity drives vint down to about 0.56 V, so the pair steers most of its tail to the servoref side, and the tail's drain sits at servoref less that device's gate-source voltage and about 120 mV across its 490 Ohm. At balance the tail kept 67 mV.

The tail now runs at the sinks' third of the unit density (630u/2u on sinkg, the same 15 units of current), and the degeneration is 350 Ohm (2u/2.5u). In a DC deck of bloss_bias and bloss_vga at ss_hot this took the tail from -14 to +41 mV with +14 mV at the input, and the clocked l1 run gave 40.6 mV. The larger g_inj (about 1.2 mS a side) also widens the servo's range, raises its unity gain from 79 to 96 kHz at tt and its loop gain at 1 Hz by about 2 dB, and raises its noise (note 'VGA servo: noise of its folding units').

| l1, code 7, 1.08 V | ss_hot, -14 mV | ss_hot, +14 mV | ss_cold, -14 mV | ss_cold, +14 mV |
|---|---|---|---|---|
| Sink figure, 490 Ohm and unit-density tail (mV) | 51.8 | -15.7 | 116.8 | 150.0 |
| Sink figure, as built (mV) | 32.6 | 40.6 | 132.3 | 149.5 |
| Cascode figure with both folding sources, as built (mV) | 66.7 | 63.5 | 139.6 | 136.5 |
| Top-code gain, as built (dB) | 28.25 | 28.26 | 27.94 | 27.89 |

## Runs

`signoff sim signoff/bloss.toml l1 --corner ss_hot,ss_cold --at code=7 --at offset_mv=-14,14 --at vdd=1.08 --at fin=1575.42e6 --at ctank=4.662p -j 2` on 9c88279 and on the commit after it, track-and-hold extracted, VGA schematic. The DC deck was kept outside the repository.
