# VGA: gain at the L2C IF

At L2C the carrier lands at 27.6 MHz, where the full-period hold loses 3.27 dB (0.97 dB at 15.42 MHz) and the VGA's output pole near 55 MHz at ss_cold another 1 dB. With the first VGA the chain gave 22.7 to 24.6 dB at L2C over the corners, so the top-code gain at 27.6 MHz had to rise by about 2.3 dB to leave 1 dB of margin at ss_cold.

## Change

- The input pair runs at 1.5 times its current (51 tail units, 1.07 mA a side at tt) and is 1.5 times wider (180 um), so its gm/Id stays near 16 and gm rises by about 1.5.
- The switched degeneration devices grew by the same factor, so gm R_deg / 2 stays near 0.15 at the top code. The base device is unchanged, so the lowest code moves by under 1 dB.
- The loads went from 38 to 34 um. The settled gain rises less than gm, but the pole moves up, and the gain at 27.6 MHz rises by 2.2 to 2.5 dB over the corners.
- The folding sources grew with the pair (55 units before the servo's 7), and the output reference went from 0.356 to 0.375 vdd.

The VGA with its servo draws 3.98 mW at tt (limit 4.5 mW in the power budget), and the chain 12.64 mW (`make budget-runs` on b99508d).

## What failed: the output level at ss_hot

The first cut scaled the folding sources by the same 1.5 (57 units). At ss_hot the output level rose to 0.441 V against a reference of 0.384 V, and the cascode's room in the l1 bench fell to 27 mV at L2C. With 54 units it fell to 0.351 V instead, and the sink kept only 24 mV at L1 (code 7, no offset).

The cause is the CMFB's low loop gain, about 3. One folding unit (24 uA) moves the output level by about 25 mV at tt, where the loop should have held it to a few millivolts. The PMOS folding units and the NMOS tail units do not keep their current ratio across the corners (1.10 at ss_hot to 1.22 at ff_cold), so the current left over for the output stage, and with it the level, follows the corner. Scaling both by 1.5 scaled that spread too. A CMFB pair three times wider with a 1.5 times larger tail only took the ss_hot error from -33 to -24 mV.

We kept the CMFB and set the level where the room is least, at ss_hot: the reference at 0.375 vdd and 55 folding units put the sink and the cascode at 69 and 68 mV at the peak of the l1 swing there (code 7, no offset). The CMFB phase margin rose to 92 to 110 deg.

## Runs

The VGA figures come from a design deck of bloss_bias and bloss_vga alone (AC gain at 1 MHz, 15.42 and 27.6 MHz and the pole, and the operating point) through `signoff sim` at every corner, on working trees between 1b0cd78 and 962da22, kept outside the repository. The l1 figures come from `signoff sim signoff/bloss.toml l1 --corner ss_hot --at code=7 --at offset_mv=0 --at vdd=1.08` and the same at L2C (`--at fin=1227.6e6 --at ctank=7.8p`) on the same trees, VGA schematic and track-and-hold extracted, and the CMFB margins from `signoff sim signoff/bloss.toml cmfb` on the tree of 962da22. The figures of the final circuit are in the README and `doc/datasheet.md`.
