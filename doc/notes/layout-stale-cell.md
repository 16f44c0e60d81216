# Layout drawn over the previous run

After three empty tracks were added to the channel, which moved the PMOS row and everything above it up by 3 um, LVS reported vdd shorted to inp, inn, outp, outn, p1 and p1b. The script changes directory to build/layout and calls `load bloss_th`. Magic found the previous run's bloss_th.mag there and loaded it, so the new layout was painted over the old one and the old tracks crossed the new verticals.

`layout/bloss_th.tcl` now deletes build/layout before it loads the cell, so every run starts from an empty cell. The layout built from it matches the schematic again.

## Runs

`make layout && signoff extract signoff/bloss_th.toml bloss_th` on the working tree on 2026-12-20, before and after the change.
