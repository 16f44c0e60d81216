# VGA: room for the input offset at the output

Each output of bloss_vga hangs from vdd through a folding source and a PMOS cascode, and an NMOS sink and the rppd load take it to vss. At the top code the 11 mV offset at the VGA input comes out as about 340 mV of differential DC, and the 10 mV carrier adds about 190 mV of differential peak. Each output therefore moves about 265 mV from its common mode at ss_hot and 300 mV at ff_hot, while the sink, the cascode and the folding source all stay in saturation.

## What failed

With the offset in either polarity the l1 bench at code 7 read these margins before the change (working tree on 2026-12-20 at 23:36, VGA schematic, track-and-hold extracted):

| Corner | Offset | headroom_cascode_mv | headroom_sink_mv |
|---|---|---|---|
| ss_hot | -11 mV | -62 | -75 |
| ss_hot | +11 mV | -59 | -69 |
| ff_hot | -11 mV | -129 | -16 |
| ff_hot | +11 mV | -122 | -1 |

The stack at ss_hot, from the operating point of a hand deck of bloss_bias and bloss_vga, was:
- the folding source at 316 mV, 103 mV over its saturation voltage of 213 mV,
- the cascode needing 192 mV and the sink 203 mV,
- which left 369 mV of the 1.08 V supply for a swing of about 535 mV.

At ff_hot the folding source took 427 mV, 188 mV over saturation, and at ss_cold only 45 mV over. The cascode bias made the source's drop from a 20 uA copy of the bias current in a 60-square rppd. That drop is 0.66 times its typical value at ss_cold and 1.44 times at ff_hot, while the source's saturation voltage only moves 0.73 and 1.31 times.

The saturation voltage in the kit's models has a floor at 105 C. In single-device runs at ss_hot it is 142 mV for an NMOS of L = 2 um at 0.25 uA a square, 163 mV at 1 uA and 203 mV at the unit density of 2.9 uA. A PMOS of L = 0.3 um gives 159 mV at 0.25 uA and 193 mV at 0.75 uA. With the sink, the cascode and the folding source at those floors and the source 50 mV over, the stack still takes about 530 mV at ss_hot. So 50 mV to spare on each device cannot be had from the output stage at ss_hot, and even zero needs every device near its floor.

## Attempts

We tried the three levers of the output stage in turn, each on top of the one before.

1. Cascode bias. The 60-square rppd was replaced by an NMOS diode (42u/2u, three units wide) over a short rppd. The diode's voltage falls with temperature and the rppd drop rises with the bias current, so the folding source's margin at DC became 164, 126, 92, 148 and 91 mV at ss_cold, tt, ss_hot, ff_cold and ff_hot (12 squares). This mainly gives room back at ff_hot.
2. Fold current. The sinks went from 7 units at the unit density (140 uA) to 3 units at a third of the unit density (60 uA), with their own diode fed by a copy of the folding-source unit. The folding sources dropped from 43 to 39 units, so that the common-mode pair still takes the same share. The lower cascode current lowers the cascode's saturation voltage, and the lower sink density the sink's. The cascode-bias rppd went to 5 squares to hold the folding source near 90 mV, and the load from 42 to 38 um to hold the gain.
3. Output level. The reference divider went from 0.345 to 0.356 of vdd (116 over 64 um), which moves about 8 mV of room from the cascode to the sink at ss_hot.

Attempts 1 and 2 on the same tree as the first table:

| Run | Corner | Cascode, -11 / +11 mV | Sink, -11 / +11 mV | headroom_vga_mv | gain_db |
|---|---|---|---|---|---|
| Before | ss_hot | -62 / -59 | -75 / -69 | 64 / 74 | 25.01 / 25.24 |
| Before | ff_hot | -129 / -122 | -16 / -1 | 96 / 86 | 27.16 / 27.28 |
| 1 | ss_hot | -53 / -50 | -75 / -68 | 55 / 74 | 25.02 / 25.25 |
| 1 | ff_hot | -47 / -38 | -15 / 1 | 53 / 86 | 27.32 / 27.40 |
| 2 | ss_hot | -23 / -20 | -70 / -62 | 53 / 74 | 25.53 / 25.67 |
| 2 | ff_hot | 17 / 27 | 6 / 24 | 41 / 80 | 27.23 / 27.25 |

Attempt 3 first ran on the tree of 23:47, whose rank-2 level was 0.830 V at ss_hot, and read -25 / -21 mV on the cascode and -70 / -62 mV on the sink at ss_hot, and 17 / 28 and 2 / 20 mV at ff_hot. By then l1 also counted the NMOS cascodes in headroom_vga_mv, so it was run again with the committed VGA on one tree (commit ba3ae8f with the working-tree buffer of 2026-12-21 at 00:22, rank-2 level 0.811 V at ss_hot):

| Run | Corner | Cascode, -11 / +11 mV | Sink, -11 / +11 mV | headroom_vga_mv | gain_db |
|---|---|---|---|---|---|
| Before | ss_hot | -61 / -59 | -76 / -69 | 15 / 25 | 25.00 / 25.24 |
| Before | ff_hot | -125 / -118 | -22 / -7 | 37 / 48 | 27.21 / 27.34 |
| Before | ss_cold | 155 / 161 | 5 / 17 | 20 / 46 | 25.09 / 25.08 |
| 3 | ss_hot | -31 / -27 | -66 / -57 | 16 / 27 | 25.61 / 25.72 |
| 3 | ff_hot | 12 / 23 | 9 / 27 | 40 / 79 | 27.29 / 27.31 |
| 3 | ss_cold | 45 / 51 | 1 / 15 | 45 / 59 | 25.51 / 25.49 |

ff_hot now has room on both devices in both polarities. At ss_hot the cascode and the sink together are still about 90 mV short, and the three attempts leave the item open.

## Results of the circuit as it stands

The circuit of attempt 3 stays in place, because it improves every corner that was short and meets every row that was run (the mismatch run was not repeated). These runs started at 00:38 on 2026-12-21 with this VGA in the working tree. Their buffer differs from that of commit e60891d only in comments. The VGA is schematic and the track-and-hold extracted.

| Corner | Code 7 gain | Code 0 gain | Power | rank2_cm_v | headroom_vga_mv, code 7 | CMFB phase margin |
|---|---|---|---|---|---|---|
| tt | 26.83 dB | 2.46 dB | 11.33 mW | 0.805 V | 72 mV | 73 deg |
| ss_cold | 25.60 dB | 1.61 dB | 5.91 mW | 0.826 V | 52 mV | 81 deg |
| ss_hot | 26.12 dB | 1.25 dB | 10.20 mW | 0.808 V | 47 mV | 88 deg |
| ff_cold | 26.96 dB | 3.39 dB | 12.52 mW | 0.777 V | 63 mV | 68 deg |
| ff_hot | 27.47 dB | 2.28 dB | 20.57 mW | 0.794 V | 60 mV | 78 deg |

The top-code spread is 1.23 dB (ss_cold). The CMFB phase margin was 97 to 121 deg with the committed VGA. The loss was not traced further. The likely cause is the lower cascode current, which lowers the fold-node pole inside the loop. With the offset on the same tree:

| Corner | Cascode, -11 / +11 mV | Sink, -11 / +11 mV | headroom_vga_mv | gain_db |
|---|---|---|---|---|
| ss_hot | -32 / -28 | -65 / -56 | 18 / 29 | 25.61 / 25.73 |
| ff_hot | 14 / 25 | 6 / 24 | 40 / 79 | 27.31 / 27.33 |
| ss_cold | 45 / 51 | 1 / 15 | 46 / 59 | 25.51 / 25.49 |

The VGA alone, settled and at 15.42 MHz, with its output pole:

| Corner | Code 0 settled | Code 7 settled | Code 7 at the IF | Output pole, code 7 |
|---|---|---|---|---|
| tt | 5.69 dB | 30.07 dB | 29.81 dB | 61.0 MHz |
| ss_cold | 5.32 dB | 29.18 dB | 28.85 dB | 54.3 MHz |
| ss_hot | 5.08 dB | 29.93 dB | 29.60 dB | 54.4 MHz |
| ff_cold | 6.26 dB | 29.99 dB | 29.77 dB | 68.6 MHz |
| ff_hot | 5.35 dB | 30.61 dB | 30.40 dB | 67.6 MHz |

SFDR at code 0 is 57.3 dB at ss_hot and 52.7 dB at ss_cold, and the folded noise estimate is 53.7 to 54.4 nV/rtHz with 4.3 to 5.3 nV/rtHz from the VGA. In the hand deck the VGA with its bias block draws 2.34 mA at tt (2.46 mA before).

## Open points

- ss_hot is short by about 90 mV on the cascode and sink together. Moving the output level only shares that shortfall between them. The cause is the offset itself, so a slow differential loop that takes the output's DC difference and trims the fold or output currents would remove it. In a DC hand deck a PMOS pair of 40u/1u on a 60 uA tail, gates on the outputs and drains on the same outputs, cut the output offset at ss_hot from about 340 to 143 mV, though its tail kept only 6 mV. Such a loop needs a low-pass near 10 kHz, its own stability bench and a design review.
- The NMOS cascodes set headroom_vga_mv at ss_hot with the offset (18 and 29 mV). They follow the rank-2 level: on the tree of 23:51, with the level at 0.830 V, the same VGA read -1.6 mV. The DC hand deck gives the committed VGA and this one within 10 mV of each other there.
- At ss_cold with the offset the sink keeps 1 mV (5 mV before).
- The folding source at ff_hot keeps about 44 mV at the peak in the DC hand deck.

## Runs

Every l1 figure above comes from `signoff sim signoff/bloss.toml l1 --corner ss_hot,ff_hot --at code=7 --at offset_mv=-11,11 -j 4` (with ss_cold added for the second table), the final table from `signoff sim signoff/bloss.toml l1 --at code=0,7 -j 4` and the ff_hot offset line from the first command at ff_hot alone. The "before" rows simulate the VGA of the committed tree on the same working tree. The CMFB margins come from `signoff sim signoff/bloss.toml cmfb` and the VGA gains from `signoff sim benches/design/design.toml vga --at code=0,7`, both with this VGA. The SFDR comes from `signoff sim signoff/bloss.toml sfdr --corner ss_hot,ss_cold` on the tree of 2026-12-20 at 23:51 and the noise from `signoff sim signoff/bloss.toml noise` on that of 2026-12-21 at 01:00, both with this VGA. All are on the VGA schematic with the track-and-hold extracted. The stack voltages, saturation floors and DC margins come from hand decks of bloss_bias and bloss_vga on the schematic, kept outside the repository, with a differential DC input swept until the output reached the l1 peak of each corner.
