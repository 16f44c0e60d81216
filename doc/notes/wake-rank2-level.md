# Wake-up: the rank-2 level settles after the bias

The wake bench powers the chain up from an operating point with en low, with the clock running and no RF. The bias reference is within 1 % of its settled value 0.10 us after en rises at tt and 0.12 us at ss_cold. The rank-2 level and the VGA output common mode, which follows it, take far longer.

## A 1 us run could not time them

In the first run of 1 us at tt, the rank-2 level still moved by 94 mV and the output common mode by 148 mV over the last 200 ns, so no settled value could be taken and both rows had no figure. The buffer's vcm rose at about 1 V/us and reached only 0.68 V at 1 us. While en is low, vcm pulls the inputs to vss through the 5 kOhm input resistors, which discharges the source's coupling capacitors (20 pF a side in the benches). On waking, the level loop's 39 uA source must charge them again, with the inputs 70 mV behind vcm.

## Attempts

1. The bench was run for 2 us. At tt the rank-2 level was within 5 mV from 1.73 us and the output common mode from 1.63 us, with drifts of 4.5 and -2.3 mV over the last 200 ns.
2. A second copy of the level source was switched onto vcm for about 0.35 us after en rises, timed by an rppd and MIM delay. At tt vcm reached its level by 0.4 us instead of 1.1 us, but the wake-up only fell to 1.63 and 1.53 us. At ss_cold the level was still moving by 38 mV in the last 200 ns.
3. The window was lengthened to about 0.45 us, the second source made equal to the first, and the input resistors bypassed by transmission gates during the window, so that the coupling capacitors charge from vcm directly. At tt the figures did not move (1.63 and 1.52 us). At ss_cold the level still moved by 35 mV in the last 200 ns of a 2 us run.

4. The bypass was given its own, longer window of about 1.1 us (a second rppd and MIM delay), while the doubled source keeps the 0.45 us one, so that the loop settles with the inputs on vcm and the resistors close with no step across them. At tt the rank-2 level came within 5 mV at 1.47 us and the output common mode at 1.38 us (from 1.63 and 1.52 us), with drifts of 1.1 and -0.4 mV over the last 200 ns (wake bench at tt on the merged tree, 2 us).

5. The boost was made three copies of the level source, so that vcm is driven by four times its own current for the first 0.45 us, with its switch widened to keep under 10 mV at 117 uA. At tt the rank-2 level came within 5 mV at 0.87 us and the output common mode at 0.93 us, with drifts of 0.04 and 0.2 mV. At ss_cold the rank-2 level still drifted by 14 mV and the output common mode by -10 mV over the last 200 ns of the 2 us run (wake bench at tt and ss_cold on the merged tree). The post script now gives no figure for a level that drifts by more than half its band over the last 200 ns, because its settled value cannot then be taken from the run's end.

The window shortens the slewing part at every corner and is kept, with every switch open in operation. What remains at tt is an exponential tail of about 0.35 us in the rank-2 level after vcm is at its level. We take it to be the level loop's own settling with the coupling capacitors as part of its load, but this was not confirmed by a run of the buffer alone. At ss_cold the level source carries about 60 % of its tt current and the window closes before vcm reaches its level, so the level then rises at about 0.5 V/us.

The bench runs for 2 us, which gives figures at tt but costs about 10.5 CPU minutes a corner, twice the 1 us run that the CI budget allows. It can go back to 1 us once the level loop wakes in well under 1 us.

## The 2 us run against a 3 us run

`make wake-ss-hot` ran the bench for 2 us and for 3 us at ss_hot (doc/runs/wake-ss-hot.md). The bias agrees. The 3 us run puts the rank-2 level within 5 mV from 2.02 us and the output common mode from 1.82 us, against 1.72 and 1.65 us in the 2 us run, and their settled values 7.3 and 3.9 mV away from the 2 us run's. Its drifts over the last 200 ns are 0.26 and 0.05 mV. So the mean of the last 200 ns of a 2 us run still lies inside the tail, and the 2 us figures are about 0.3 us short at ss_hot. Both rows are met at ss_hot by the 3 us run. A settled value extrapolated from two successive drifts, or a longer run, would be needed before the 2 us figures can stand for the rows.

## Runs

`signoff sim signoff/bloss.toml wake --corner tt` with `twake` at 1 us and 2 us on the working tree of 35dd1ef, and attempts 2 and 3 on the working tree before 6bdc1ef and on 6bdc1ef (tt and ss_cold), track-and-hold extracted, the other blocks schematic. The vcm and input traces came from a copy of the 1 us run deck with more nodes saved, kept outside the repository.
