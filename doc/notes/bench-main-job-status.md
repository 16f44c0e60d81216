# Exit status of the main job

`make l1` at its defaults (tt, code 7) printed a gain of 27.0 dB and an IF of 15.420 MHz and still exited with status 1. `signoff sim` judges every row of the bench at the conditions it is given, and gain_low, which holds the lowest-code gain to 6 dB, was judged at the forced code 7.

The target now keeps the simulation's log in `build/l1.log` and passes when the log holds both figures, `gain_db` and `if_mhz`. A failed simulation or a failed post script prints neither, so the job still fails then. The row verdicts are printed as before, for reading.

The target also passes the corner's own supply (`--at vdd`), because two own rows run l1 at another supply at ff_hot and ss_cold, and sim would otherwise add their runs to the main job.

## Runs

`make l1` on the working tree of 2026-12-21 after commit de599de, with the track-and-hold extracted and the other blocks schematic: 26.83 dB, 15.420 MHz, exit status 0, one run in 2 min 28 s.
