# Rank-2 level at the crossings

The rank-2 output common mode is the buffer output level bp plus the source-gate voltage of the rank-2 PMOS follower, less the 36 to 53 mV that the held level loses against the track level (more at 1.32 V than at 1.08 V). The buffer sets bp through a loop on vcm, the input bias node. A copy of one follower side (four follower fingers with their drain at vdd, over three sink fingers) sits 55 mV above bp. The loop holds the copy's source at the gate voltage of a long NMOS sense device plus the drop of its rppd source resistor. The sense device carries the current of a PMOS mirror into vcm, and vcm drives the copy's gate, so vcm settles where the sense current equals the mirror current.

| Device | Size | Role |
|---|---|---|
| xreplica | 20u/0.13u, 4 fingers | follower copy, drain at vdd, 3.4 times below the follower density |
| xcopysink | 4.5u/0.25u, 3 fingers | three sink fingers under the copy |
| xsense | 120u/4u, 12 fingers | gate on the copy, drain on vcm, moderate inversion |
| xrlevel | rppd 1u by 10u, about 2.6 kOhm | source resistor of xsense |
| xmirror | 4.5u/0.25u, 3 fingers | sense current into the PMOS diode, drain at pgate |
| xpdiode, xpsource | 48u/0.4u, 8 fingers each | PMOS mirror into vcm, about 39 uA at tt |
| xcvcm | 1.35 pF | dominant pole of the loop |

A 2 uA current step into vcm moves it by about 12 mV. When the step ends, vcm undershoots by about 2 mV and is back within 0.2 mV after 200 to 270 ns, without ringing, at tt, ss_cold, ff_hot, ff_hot_low and ss_cold_high. The loop also starts from zero when vdd ramps up in 1 us.

## What failed

The specification puts the rank-2 level at 0.7 to 0.9 V across corners. At the crossings the mean missed at two of six corners: 0.693 V at ff_hot_low (ff, 1.08 V, 105 C) and 0.901 V at ss_cold_high (ss, 1.32 V, -40 C), with the previous buffer, in which a diode-connected replica at vcm sat on a weak-inversion level diode (80u/1u) and 0.6 kOhm of rppd.

## Cause

We split the spread with DC operating points of the bias, the buffer and a copy of the rank-2 follower path, at tt with one of supply, temperature, process or resistor corner moved at a time. The predicted l1 level is the follower's source less the held-level loss above, and it agreed with l1 within 7 mV at all eleven corners.

| Change, previous buffer | bp | Rank-2 level |
|---|---|---|
| vdd 1.08 to 1.32 V | +36 mV | +46 mV |
| -40 to 105 C | -38 mV | -40 mV |
| ss to ff, 27 C | -47 mV | -122 mV |
| rppd wcs to bcs | +6 mV | +25 mV |

Supply. We first checked the reading that the followers' DIBL lifts bp with vdd. Between 1.08 and 1.32 V at tt bp rose from 0.292 to 0.328 V and vcm from 0.773 to 0.811 V, but the follower gate-source voltage moved by only 2 mV (0.481 to 0.483 V), because DIBL cancelled the 16 % rise of the sink current. The replica's gate-source voltage rose by 19 mV and the level below it by 18 mV. The replica current rose by 25 % (34.3 to 42.8 uA), since its mirror drain sat at pgate, which moved from 0.65 to 0.88 V. With ibuf held at its 1.2 V value, bp still moved by 30 mV. Cascoding the mirror alone left 16.5 mV, and a follower copy with its drain at vdd and a cascoded mirror left 3 mV. The buffer's own supply slope was therefore about half the replica current and half the replica's missing drain voltage. The other 5 mV come from ibuf, which rises 12.6 % from 1.08 to 1.32 V. The rank-2 follower adds 25 mV of its own, because its source current rises 30 % (ith rises 22 %).

Temperature. The rank-2 follower's source-gate voltage does not fall with temperature here. Its current follows the constant-gm bias and rises with temperature, and the follower's shift stayed at 0.537 V at -40 C and 0.535 V at 105 C. The whole temperature part was bp, which fell 38 mV because the level diode's gate voltage falls faster than its rppd drop rises.

Process. This is the largest part. The rank-2 follower's source-gate voltage is 75 mV higher at ss than at ff, and bp added 47 mV in the same direction.

## Room at 105 C and 1.08 V

ff_hot_low sits at the bottom of the window, while ss_bcs_hot (ss, 1.08 V, 105 C, bcs) and ss_hot share its supply and temperature. Their rank-2 level is capped by the rank-2 PMOS source and by the VGA's NMOS cascodes, which with the previous buffer kept 35.7 mV and 6.7 mV at ss_bcs_hot and 68.6 mV and 51.1 mV at ss_hot in l1 (a DC check finds the NMOS cascodes the tightest VGA devices there). A change in supply or temperature slope moves all three corners together, so the bottom of the window can only be lifted without taking that room if the process and resistor spread between ss and ff at 105 C shrinks. With the previous buffer that spread was 134 mV in l1 (ss_bcs_hot less ff_hot_low).

## Attempts

1. Follower copy with its drain at vdd, an 80u/4u sense device over 2.4 kOhm, and a cascoded 40 uA sense mirror with a start device. The level became flat in temperature, and the rank-2 level stayed inside 0.729 to 0.874 V at the crossings and 0.761 to 0.830 V at the sign-off corners. It also rose at 105 C and 1.08 V: the rank-2 source kept only 48.1 mV at ss_hot and 8.2 mV at ss_bcs_hot, and the VGA -15.6 mV at ss_bcs_hot. Not kept.
2. The same loop moved down by about 20 mV (120u/4u sense device, 2.6 kOhm). The crossings gave 0.709 to 0.864 V, but the rank-2 source still lost 7 mV at ss_bcs_hot (28.4 mV) and the VGA 6 mV (0.7 mV). At ss_cold the l1 operating point failed gmin and source stepping and fell back to a transient one. The cascode's gate is vcm, so the loop also rests with no current, and the start device did not make the solution easy to find. Not kept.
3. The same loop without the cascode and the start device, with the sense mirror (1.5 times ibuf) draining straight into the PMOS diode at pgate. Its current rises at ff, where the PMOS gate voltage is smaller, and that offsets part of the rank-2 follower's process spread. The spread between ss_bcs_hot and ff_hot_low fell to 115 mV in l1, so the bottom of the window rose 18 mV while the room at ss_hot and ss_bcs_hot stayed where it was. The operating point converges at all eleven corners. Kept.

The DC split of the kept buffer is below. The level is now flat in temperature and its process spread is smaller. The supply slope is not smaller, because the larger rppd drop carries the sense current, which rises 30 % from 1.08 to 1.32 V (ibuf and the mirror drain at pgate). With ibuf held fixed, bp moves 29 mV at tt, and the copy itself stays 55 to 56 mV above bp.

| Change, kept buffer | bp | Rank-2 level |
|---|---|---|
| vdd 1.08 to 1.32 V | +42 mV | +53 mV |
| -40 to 105 C | +2 mV | -2 mV |
| ss to ff, 27 C | -30 mV | -105 mV |
| rppd wcs to bcs | +6 mV | +23 mV |

## Results

l1 at code 7, offset 0, on the schematic. The previous buffer was run on the same tree where the table shows it.

| Corner | Rank-2 level, previous | Rank-2 level | Buffer headroom | Rank-2 source headroom | VGA headroom | Gain |
|---|---|---|---|---|---|---|
| tt | | 0.796 V | 110.7 mV | 210.5 mV | 69.7 mV | 26.90 dB |
| ss_cold | | 0.820 V | 125.1 mV | 116.0 mV | 50.5 mV | 25.76 dB |
| ss_hot | 0.803 V | 0.802 V | 82.1 mV (83.6) | 69.9 mV (68.6) | 52.3 mV (51.1) | 26.25 dB |
| ff_cold | | 0.766 V | 123.5 mV | 371.3 mV | 59.6 mV | 27.02 dB |
| ff_hot | | 0.783 V | 78.6 mV | 289.3 mV | 58.9 mV | 27.53 dB |
| ff_hot_low | 0.693 V | 0.711 V | 47.1 mV (27.9) | 144.9 mV (163.0) | 34.6 mV (34.1) | 26.34 dB |
| ss_cold_high | 0.901 V | 0.872 V | 172.8 mV (203.3) | 281.5 mV (252.0) | 66.7 mV (64.8) | 27.04 dB |
| ss_bcs_cold | | 0.832 V | 106.3 mV | 96.0 mV | 52.3 mV | 25.79 dB |
| ss_bcs_hot | 0.827 V | 0.826 V | 83.7 mV (85.1) | 37.0 mV (35.7) | 7.8 mV (6.7) | 26.13 dB |
| ff_wcs_cold | | 0.752 V | 122.6 mV | 394.8 mV | 56.6 mV | 27.12 dB |
| ff_wcs_hot | | 0.757 V | 77.4 mV | 326.5 mV | 57.2 mV | 27.70 dB |

Figures in brackets are the previous buffer's. Power at tt is 11.32 mW. The top-code gain lies 1.14 dB below to 0.80 dB above its tt value across the eleven corners. The noise bench at 105 C gives a track pole of 4.52 GHz at tt and 3.56 GHz at ss_hot, and 54.7 and 54.5 nV/rtHz at the input.

## Open points

- The least rank-2 level over the window at ff_hot_low is 0.7005 V. The mean has 11 mV of margin, and the larger part of what is left of the spread is process (105 mV between ss and ff at 27 C), most of it in the rank-2 PMOS follower.
- The supply slope of the rank-2 level (about 0.22 V/V) comes from ibuf (12.6 % from 1.08 to 1.32 V at tt), the sense mirror and the rank-2 source current (30 %). The first and the last are in bloss_bias and bloss_th.
- The VGA keeps only 7.8 mV at ss_bcs_hot, as it did with the previous buffer (6.7 mV). A lower rank-2 level there would have to come from ff_hot_low.
- sfdr and l1 at code 0 were not run with this buffer.

## Runs

The split tables, the supply checks, the loop step and the start from zero come from hand-written ngspice decks of bloss_bias and bloss_buf with a copy of the rank-2 follower path, kept outside the repository, on the schematic. Every l1 and noise figure comes from the commands below on the schematic, on the working tree of 2026-12-20 and 2026-12-21 (commits 54a3ac8 and ba3ae8f with uncommitted changes to circuits/bloss_buf.spice and circuits/bloss_vga.spice). All of these runs used the same bloss_bias, bloss_th and bloss_vga netlists.

```
signoff sim signoff/bloss.toml l1 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at code=7 --at offset_mv=0 --schematic -j 3
signoff sim benches/design/crossings.toml l1 --corner ff_hot_low,ss_cold_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at code=7 --at offset_mv=0 -j 3
signoff sim signoff/bloss.toml noise --corner tt,ss_hot --schematic -j 2
```

The previous buffer's figures come from the same l1 deck at ss_hot, ss_bcs_hot, ff_hot_low and ss_cold_high, run by `signoff sim` on a copy of the crossing configuration in build/, with an ss_hot corner added, whose cells were copies of the tree's files with the previous bloss_buf.spice.
