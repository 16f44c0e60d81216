# First corner run: l1 at ss_hot, code 7

Finding 2 of the design review names ss_hot (ss, 1.08 V, 105 C, passives wcs) at the top code as the first corner to run, because the track pole and the degeneration both lose gain there.

Command, on commit 4460b0b (schematic):

```
make l1-ss-hot
```

The command runs every l1 row at ss_hot with code 7 forced, so it also runs the offset rows at 6 mV in each polarity, and it exits non-zero because gain_low is judged at code 7 too.

| Run | gain_db | gain_read_db | if_mhz | power_mw | VGA headroom |
|---|---|---|---|---|---|
| code 7 | 26.51 dB | 27.79 dB | 15.418 MHz | 10.38 mW | 72 mV |
| code 7, offset -6 mV | 26.29 dB | 27.56 dB | 15.415 MHz | 10.39 mW | 75 mV |
| code 7, offset +6 mV | 26.28 dB | 27.56 dB | 15.417 MHz | 10.38 mW | 70 mV |

The top-code gain at ss_hot is 2.5 dB above the 24 dB limit and 0.6 dB under its typical value. gain_db is the 15.42 MHz component of the continuous output, gain_read_db the once-a-period reads late in the rank-2 hold. Their difference, 1.3 dB, is the hold's sinc and the VGA pole.
