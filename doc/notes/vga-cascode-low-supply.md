# VGA: PMOS cascode at ff, 1.08 V, 105 C

With the committed cascode bias (xcas_drop, a 60 um rppd from vbq to vbc) the PMOS output cascode xcasp left saturation in the l1 bench at the ff_hot_low crossing (ff, 1.08 V, 105 C, passives typical). Its least margin over the window was -18 mV at code 7 and 84 mV at code 0, so the code-7 swing takes about 100 mV of it. The gain still met its row at 26.7 dB.

## Cause

At that crossing the cascode margin is small at DC already. In a DC run of bloss_bias and bloss_vga at the chain's rank-2 level (0.693 V):

| Crossing | Output CM | ref | vbc | Cascode margin | Sink margin | Folding source margin |
|---|---|---|---|---|---|---|
| ff_hot_low | 0.420 V | 0.372 V | 0.226 V | 94 mV | 208 mV | 140 mV |
| ss_bcs_hot | 0.364 V | 0.373 V | 0.184 V | 197 mV | 149 mV | 91 mV |
| ss_bcs_cold | 0.361 V | 0.373 V | 0.315 V | 406 mV | 239 mV | 41 mV |

The cascode margin is about vbc plus the PMOS threshold less the output level. At ff and 105 C the threshold is lowest, and the output sits 48 mV above its reference because the common-mode loop gain is only about 2.8. The folding source meanwhile keeps 140 mV that it does not need.

Two changes at the output level were tried in the same DC run and were not enough:
- Lowering ref by 19 mV (xref_top 128 um) lowered the output by 14 mV at ff_hot_low, and took 13 mV from the sinks at ss_bcs_hot, which have 34 mV left at code 7.
- A four times wider common-mode pair (128 um, with xcmfb_ref at 256 um) lowered the output by only 6 mV, so the pair's width is not what limits the loop gain.

## Fix

The room has to come from the folding source, which has it at ff and hot. The cascode bias of the working tree, an NMOS diode (xcas_shift) over a 12 um rppd, moves vbc with temperature. It gives 174 mV of cascode margin at DC at ff_hot_low, with 61 mV left on the folding source there and 164 mV at ss_bcs_cold. In the l1 bench the cascode keeps 62 mV at code 7 at ff_hot_low and at least 95 mV at the other crossings.

## Runs

The l1 figures come from `make crossings` on the schematic, once on the working tree of 2026-12-20 based on commit 3c2c8b1 with the committed cascode bias, and once on the working tree based on d002ece with the xcas_shift bias (doc/runs/crossings.md holds the second). The DC figures come from hand decks of bloss_bias and bloss_vga taken from those runs, kept outside the repository.
