# Bias resistor lost in the GDS

The first extraction of the drawn track-and-hold found no rppd, so ib and pbias were left unmatched. Magic writes its rppd cells without EXTBlock (111/0), and both Magic's GDS reader and the kit's decks need that layer to tell a resistor from plain poly. signoff judges a .mag as the GDS that Magic writes from it, so the layer was missing either way.

`make layout` now runs `layout/extblock.py` on the GDS after Magic. It adds EXTBlock over the GatPoly of every rppd cell, grown by 0.18 um to meet Rppd.d, and the sign-off configuration points at the GDS rather than the .mag. The resistor then extracts as w=0.5u l=38u between ib and pbias, as drawn in the schematic.

## Runs

Before the fix: `signoff extract signoff/bloss_th.toml bloss_th` on the layout read from `build/layout/bloss_th.mag`, working tree on 2026-12-20. After it: `make layout && signoff run signoff/bloss_th.toml --only drc,lvs,pex` on the working tree on 2026-12-20, with DRC, LVS and extraction passing.
