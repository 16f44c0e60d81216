# VGA servo: the mismatch run does not see the settled servo

The 16-sample mismatch run at tt gave a 3-sigma output offset of 243.7 mV at code 7 (servo_offset allows 30 mV). The samples' offsets spread from -119 to 148 mV (sigma 72 mV, 115 mV before the servo).

At t = 0 the same runs read only -6.5 to 9.5 mV between ifp and ifn (samples 1 to 6), so the servo does settle in the operating point. The offset appears during the clocked transient: the operating point holds the track-and-hold in the state of its first instant, which does not carry the sampled offset of the front end, and the servo's time constant (3.5 us at a 45 kHz corner) is ten times the whole l1 transient (0.37 us), so it cannot follow within the window. The offset set by the l1 bench on the VGA's own input device is inside the operating point and is removed (6 to 9 mV left at ss_hot and ss_cold with +-14 mV).

The circuit was not changed for this. The figure needs a bench in which the servo sees the clocked average of its input, either a transient long enough for the loop (several tens of microseconds at 60 MHz) or a settling pass that carries the window's output offset back into the integrator before the measured run. Neither is built yet, so servo_offset stays on the pending list.

## Runs

`signoff sim signoff/bloss.toml mismatch --samples 16 -j 2` on 6988dac, VGA schematic, track-and-hold extracted, 983 s wall and 1954 CPU seconds. The values at t = 0 were read from each sample's l1.dat.
