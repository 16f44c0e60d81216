# Metal minimum area at generated pads

The first DRC run of the drawn track-and-hold had 16 errors, all at pads that are too small or vias at line ends.

- M2.d (12): the fet generator joins the fingers' gates with a Metal2 bar, but for a single finger the bar shrinks to a pad of about 0.51 by 0.29 um with notches, under the 0.144 um² minimum. Only the bar on the far side of the channel was bare, the near one being covered by our own gate strap. The rppd's terminal pads (0.36 by 0.37 um) miss the minimum too.
- M4.c1 and M5.c1 (2 each): the resistor's Metal4 taps started at the via centre, and its Metal5 drops began at the via edge, so neither line had an endcap over its via.

We fill out the far gate bar of every transistor to at least 0.6 um, paint a 0.36 by 0.5 um Metal2 pad over each resistor terminal, and run those lines 0.25 um past the via centres. DRC is now clean.

## Runs

`signoff run signoff/bloss_th.toml --only drc,lvs,pex` on the working tree on 2026-12-20, before (16 errors) and after (none) the change.
