# VGA: mirror ratios and finger width

Two mirror errors showed up while sizing bloss_vga.

- A folding source of 324u in 18u fingers gave 663 uA from a reference of 8u at 20 uA, a ratio of 33 instead of 40.5, and the fold node collapsed. The SG13G2 models have a strong width dependence of the threshold per finger, so devices of one mirror must use the same finger width.
- A PMOS follower of 80u in two 40u fingers had a threshold of 0.58 V instead of 0.37 V. Across 1u to 40u fingers the PMOS threshold stays near 0.365 V up to 15u and then climbs (0.40 V at 20u, 0.55 V at 40u). We keep every PMOS finger at 10u or less.

Every mirror in the block is now built from one unit finger: NMOS 14u/2u at 20 uA and PMOS 10u/1u (two fingers for 20 uA). The replica and the switched triode devices share 2u fingers.

## Runs

The figures come from hand-written ngspice decks of the block during its design, kept outside the repository, operating points of single devices and mirrors on the schematic at tt.
