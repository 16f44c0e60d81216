# Bias start-up

The start-up of bloss_bias is a weak long PMOS (0.15/20 um) that pulls the kick node up, an NMOS kick device from gp to gn, and an NMOS sense device on gn that pulls the kick node back down once the core carries current. In operation the kick device is off (under 1 pA) and the pull-up draws 0.14 to 0.53 uA over the five corners.

The startup bench ramps the supply from 0 V with `uic` and prints the reference current 39 us after the ramp ends.

| Corner | ref_ua, 1 us ramp | ref_ua, 100 us ramp | ibuf at 10 uA, 1 us ramp |
|---|---|---|---|
| tt | 19.87 | 19.87 | 0.75 us |
| ss_cold | 12.19 | 12.19 | 0.94 us |
| ss_hot | 21.02 | 21.02 | 0.82 us |
| ff_cold | 19.37 | 19.37 | 0.65 us |
| ff_hot | 32.11 | 32.11 | 0.41 us |

## The zero-current state does not hold in the models

We removed the kick device and ran the same bench at every corner. The core started on both ramps at every corner and settled to the same currents. At tt, ss_cold and ff_hot a DC operating point seeded at gn = 0 V and gp = vdd also converged to the running state. The cause is the core itself: near zero current every device is in weak inversion, where the K = 4 device carries four times the current of the diode at the same gate voltage, so the loop gain is about 4 and the zero state is unstable. Only the speed differs. Without the kick device the 1 us ramp at ss_cold reaches 10 uA in ibuf at 4.0 us instead of 0.94 us, and at the other corners the two runs differ by 0.3 us at most.

As a consequence the startup row passes with the start-up removed, so a fault that only disables the start-up is not caught by ref_ua. A start-up that never turns off (sense device gate on vss) raises ref_ua at tt from 19.9 to 34.1 uA, which the row's 5 uA minimum does not catch either. We did not add a leak to make the zero state stable, because that would make the block depend on its start-up for no gain in operation.

The planted fault aimed at this bench (fault_circuit_loop, `tests/faults/bias_degeneration.patch`) is therefore a slip that the row does see: the core's degeneration resistor drawn at ten times its length. It drops ref_ua to 3.6 uA at tt and 4.1 uA at ff_hot after either ramp (`signoff sim signoff/bloss.toml startup --corner tt,ff_hot` on a patched copy, working tree of 2026-12-20), and the faults check of the CI check on 133d231 caught it.

## Runs

The start-up figures come from `benches/startup.sp` on the schematic at each corner, run through `signoff sim` with the first-cut core. The runs without the kick device and the seeded operating points were copies of that bench, kept outside the repository. The sign-off run of the current core gives 13.2 to 33.3 uA (doc/results.md).
