# Model benches: windows and CPU time

The model bench fits the front end from its own run and compares the model with the transistor chain (the l1 deck at code 7), both over a window of whole clock periods after six periods of settling. We shortened that window from 16 to 8 periods, which takes each of the two runs from 22 to 14 clock periods of simulated time. The top-code gains moved by 0.005 dB at most.

| Corner | Window, periods | Model, dB | Transistors, dB | Model less transistors, dB |
|---|---|---|---|---|
| tt | 16 | 26.872 | 26.828 | 0.044 |
| tt | 8 | 26.874 | 26.827 | 0.046 |
| ss_cold | 16 | 25.663 | 25.598 | 0.066 |
| ss_cold | 8 | 25.658 | 25.599 | 0.059 |

A window of 4 periods is too short: the front-end fit needs at least four track windows, four hold windows and four rank-2 copies, and it stopped at both corners with three hold windows.

## Runs

Every row comes from `signoff sim signoff/bloss.toml model --corner CORNER`, with the track-and-hold extracted (build/layout/bloss_th.fingers.spice) and the other blocks schematic. The tree was that of commit e8a979a, where `variable window` in `benches/lib/modelfit.tcl` is 8. The 16 and 4-period runs used copies of that tree that differed in that line and in comments only. The window sets `nwin` of `benches/model/frontend.sp` and of the l1 deck in the chain run.

## CPU time

We ran each bench at tt and at ss_cold on the tree before these changes (commit 1b0cd78) and on the tree after them (commit 707ed30) side by side, one pair at a time, so that both saw the same load from the other work on the machine. The figures are the user and system seconds of `signoff sim` with every child process, from `/usr/bin/time`. With other load on the machine they spread by about a quarter from run to run: the model bench at ss_cold on 1b0cd78 took 176 s in one run and 225 s in another.

| Bench, corner | Before, s | After, s |
|---|---|---|
| model, tt | 224 | 145 |
| model, ss_cold | 225 | 147 |
| model_sfdr, tt | 91 | 98 |
| model_sfdr, ss_cold | 97 | 109 |

The model bench is a third cheaper from the shorter windows and from running Icarus at code 7 only. model_sfdr fits the model in the same way and gains the VGA's transient at the IF (about 10 s at ss_cold), the L2C reads and the two top-code gain runs, which the shorter front-end window pays for only in part. The model's fault now reruns model_sfdr, so each of its five corners costs about 100 s where it cost about 225 s.

In the after run at ss_cold, model_sfdr spent 34 s on the front end, 31 s on the VGA deck (3 s AC, 10 s transient, 18 s DC sweeps), 22 s building the model in Verilator and under 1 s in Icarus, and about 20 s in the model runs.

Each pair was `signoff sim signoff/bloss.toml BENCH --corner CORNER` started at once in a copy of each tree, with the track-and-hold extracted and the other blocks schematic.

## With the offset servo

On commit 1ba060a the VGA deck runs two AC sweeps (1 kHz to 1 MHz at ten points a decade, and three points up to the IF) and one DC sweep where it ran one AC run and two DC sweeps. We ran the model benches at tt and ss_cold side by side in pairs, model at both corners and then model_sfdr at both, with `/usr/bin/time` around `signoff sim signoff/bloss.toml BENCH --corner CORNER` (track-and-hold extracted, other blocks schematic). The same spread from the machine's other load applies.

| Bench, corner | User and system, s |
|---|---|
| model, tt | 159 |
| model, ss_cold | 155 |
| model_sfdr, tt | 74 |
| model_sfdr, ss_cold | 78 |

In the model_sfdr run at ss_cold the VGA deck took 18 s of wall time, where it took 31 s on 707ed30.

