# VGA servo: the idle acquisition pair fed the integrator

With only a switch in its tail, the idle acquisition pair left its sources floating. They rose above integ, and the pair with its mirror fed about 30 nA into the integrator, whose own pair runs at 0.12 uA a side. In a DC hand deck of bloss_bias and bloss_vga at tt, code 7, +14 mV at the VGA input left -38.5 mV at the output, against -7.9 mV on the tree before the acquisition path.

The pair's gates were then held at vss outside acquisition, through transmission gates from the sense followers and pull-downs. That brought the offset back to -10 mV in the wake bench at tt, but at ff_hot an NMOS leaks about 25 nA/um with its gate at vss, and the servo's loop gain at 1 Hz fell to 39.4 dB (41.7 dB before, limit 40).

The sources are now pulled to vdd while acq is low, with the tail switch kept, so that both devices of the pair are off by about a volt. The loop gain at 1 Hz is 41.4 dB at ff_hot again.

## Runs

`signoff sim signoff/bloss.toml servo --corner ff_hot --at code=7` and `wake --corner tt`, schematic, on the working trees before the acquisition path was committed. The DC deck was a copy of the wake deck with en high and an operating point for each offset, kept outside the repository.
