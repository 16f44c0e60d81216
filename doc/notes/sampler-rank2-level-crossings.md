# Rank-2 level at the crossings

The rank-2 level is the held C1 level plus the source-gate voltage of the body-tied PMOS follower. It must stay between 0.7 and 0.9 V, and the crossings run puts it outside that window at both ends:

| Crossing | rank2_cm_v | Buffer output | Held C1 | Follower source-gate |
|---|---|---|---|---|
| ff_hot_low (ff, 1.08 V, 105 C) | 0.693 V | 0.250 V | 0.222 V | 0.471 V |
| ss_cold_high (ss, 1.32 V, -40 C) | 0.901 V | 0.369 V | 0.333 V | 0.568 V |

The spread is 208 mV against a 200 mV window. The follower adds 97 mV of it (threshold and overdrive over process and temperature) and the buffer output 119 mV. Code 0 and code 7 give the same level within 0.2 mV.

## Cause

The two crossings sit at opposite ends of the supply, and the buffer output follows vdd. In a DC run of bloss_bias and bloss_buf the buffer output rises by 36 mV at ff and 105 C and by 34 mV at ss and -40 C from 1.08 to 1.32 V. The followers' own gate-source voltage moves by only 2 mV over that range. The rise comes from the replica current, which grows by 22 % (50 to 61 uA at ff and 105 C):
- the bias current into the buffer's mirror diode rises by 10 % (26.7 to 29.4 uA);
- xmirror (4.5u/0.25u) adds 9 % by channel-length modulation, because its drain sits a PMOS diode drop below vdd while the diode it copies sits at its own gate voltage.

The larger current raises the replica's gate-source voltage by 18 mV and the level node by 19 mV. Lengthening xpdiode and xpsource to 1 um changed the rise by less than 2 mV, so the PMOS side is not the cause.

## Fix

The supply term must go, because the two ends of the window are set at opposite supplies. Halving it (about 9 mV at each end) would put both crossings just inside the window, and removing it would leave 11 mV at ff_hot_low and 16 mV at ss_cold_high. A cascode on xmirror with its gate on vcm cut the rise to 23 mV (ff, 105 C) and 22 mV (ss, -40 C) in the same DC run. It also lowered the replica current by a third, so it cannot be fitted without moving the level. The rest of the rise is the bias current itself.

## Runs

The level figures come from `make crossings` on the working tree of 2026-12-20 (commit d002ece with the VGA cascode bias of xcas_shift uncommitted), on the schematic, recorded in doc/runs/crossings.md. The DC figures come from hand decks of bloss_bias and bloss_buf taken from that run, kept outside the repository.
