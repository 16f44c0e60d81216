# Servo bench: a positive loop rests at a rail

With the servo's sense polarity swapped (tests/faults/servo_sense_swap.patch), the operating point of the servo bench put vint at a rail. The loop gain was then about 1e-7 at every frequency, the bench stopped with "loop gain never crosses unity", and signoff's faults check refused it as a catch, because a run that gives no value is no failing row.

The bench now holds the integrators of its closed copies at the level that nulls their output difference, through 1 TH that is a short at DC and open at every analysed frequency. The loop is then measured about its balance point, and the swapped servo reads -91.1 deg at tt.

A linear forcing source of gain 1e5 made the operating point of the ac analysis land at a nonphysical solution (vint near 9 V at ff_cold, a pair drain at 8.4 V) at ss_hot and ff_hot, and at ff_cold with a gain of 1e3, although the op just before it was correct. The forcing is now bounded, 0.73 vdd +-0.4 V through a tanh, and every corner measures.

## Runs

`signoff sim signoff/bloss.toml servo` on working trees of 6988dac, and `signoff run` of a scratch configuration holding only the servo row and this fault with `--only faults -j 2`, which reported the fault caught at every corner (-90.7 to -91.6 deg), all schematic.
