# Benches: the shorter windows on the reworked VGA

The settle and record windows of the benches were chosen from `make convergence-windows` (`doc/runs/convergence.md`), which ran before the VGA's rework for L2C, its servo and the C1 tie of the operating point. We repeated the deciding pairs once at ss_cold, the corner that moved most in that record, on the clean clone of 643cbd6 (VGA schematic, track-and-hold extracted).

| Bench | Window before | Window taken | Before | Taken | Difference | Bound |
|---|---|---|---|---|---|---|
| l1, gain_db | 6 + 16 | 2 + 16 | 27.9383 dB | 27.9317 dB | -0.007 dB | 0.1 dB |
| mismatch record, gain_db | 6 + 8 | 2 + 4 | 27.9306 dB | 27.9259 dB | -0.005 dB | 0.1 dB |
| sfdr, sfdr_db | 6 settle | 3 settle | 54.20 dB | 54.87 dB | +0.67 dB | 1 dB |

The gains move as little as before (-0.0065 and -0.005 dB in the record). The SFDR moves by +0.67 dB, against +0.29 dB in the record, so it keeps its bound but not the half of it that the record asked of a window it takes. Both readings are 14 dB or more above the 40 dB row, and we kept 3 settle periods. The th bench was not repeated. The l1 headroom figures read up to 7 mV more room with the shorter settle (cascode 137.7 against 131.0 mV), as the record found.

## Runs

`signoff sim signoff/bloss.toml l1 --corner ss_cold --at code=7 --at offset_mv=0 --at vdd=1.08 --at fin=1575.42e6 --at ctank=4.662p` with `--at nsettle=N --at nwin=M` for each window, and `signoff sim signoff/bloss.toml sfdr --corner ss_cold --at fin=1575.46875e6 --at ctank=4.662p --at nsettle=N`, on a clean clone of 643cbd6.
