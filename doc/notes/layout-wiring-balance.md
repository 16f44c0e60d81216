# Wiring capacitance of the two halves

The drawn track-and-hold is mirrored about a vertical axis, but its first extraction gave the two halves different wiring capacitance. levelp had 89.5 fF and leveln 86.6 fF, 5.1 fF of the difference being to ib, whose track has taps on the positive side only and ran next to levelp. outp and outn had 48.3 and 51.1 fF, and c1p and c1n 65.2 and 66.4 fF. Once empty tracks were set beside the c1 tracks, the c1 difference grew to 3.4 fF (63.3 and 66.7 fF).

Three parts of the layout are not mirror images: the TopMetal2 lines of the C1 and C2 arrays, the order of the Metal4 tracks, and the Metal5 drops beside the C2 array, where the bias resistor adds ib on the positive side only.

- In the first arrays the positive line sat above the centre of row 1 and below the centre of row 2, so both negative lines ran next to the dummy rows. Now the positive line is above the centre in both rows and the negative one below, so each side has one line next to a dummy row, and both collectors start at the same height.
- A first reordering of the tracks put levelp next to p2b (8.9 fF against 1.5 fF on leveln). levelp and leveln now flank pbias, with an empty track beyond each, so they see the same neighbours and neither runs next to a phase.
- The ib drop ran next to the outp drop, for 2.9 fF on outp alone. The filter capacitor's pbias drop, which both sides have, now lies next to the out drops, and ib one column further out.
- Later c1n coupled 0.29 fF to p1 and c1p none, because the c1 tracks lie at different heights and only the c1n track was within the 8 um that Magic's sidewall coupling reaches (sidehalo). An empty track below p1 now puts every phase more than 8 um from both, and neither couples to a phase.

| Net | First layout | Now |
|---|---|---|
| c1p, c1n | 65.2, 66.4 fF | 66.3, 66.8 fF |
| levelp, leveln | 89.5, 86.6 fF | 91.0, 89.9 fF |
| outp, outn | 48.3, 51.1 fF | 51.0, 50.7 fF |
| levelp, leveln to p2b | 1.3, 1.1 fF | 0.96, 0.86 fF |

About 27 fF of the c1 wiring is in the array (15 fF between c1p and c1n, the rest to the vss dummies and bottom plates), and about 20 fF is next to the switch and the follower fingers, where Magic couples the diffusion strips to the gates and to each other.

With the extracted block the track pole stays above the 4 GHz and 2.5 GHz that the architecture asks for.

| Corner (105 C) | Track pole, schematic | Track pole, extracted | C1 node, schematic | C1 node, extracted |
|---|---|---|---|---|
| tt | 4.51 GHz | 4.27 GHz | 856 fF | 911 fF |
| ss_hot | 3.56 GHz | 3.38 GHz | 937 fF | 993 fF |

## Runs

The capacitances are summed from `build/extracted/bloss_th.spice` written by `signoff extract signoff/bloss_th.toml bloss_th`, capacitance only, on the working tree on 2026-12-20. The poles come from the noise bench, `signoff sim CONFIG noise --corner tt -j 1` and the same at ss_hot, with and without `--schematic`, where CONFIG was a temporary copy of signoff/bloss.toml with a `[[cell]]` entry pointing bloss_th at build/layout/bloss_th.gds, on the same working tree. The schematic figures include the split of C1 and C2 into units.
