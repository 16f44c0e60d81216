# VGA servo: the mismatch run did not see the settled servo

The 16-sample mismatch run at tt gave a 3-sigma output offset of 243.7 mV at code 7 (servo_offset allows 30 mV). The samples' offsets spread from -119 to 148 mV (sigma 72 mV, 115 mV before the servo).

At t = 0 the same runs read only -6.5 to 9.5 mV between ifp and ifn (samples 1 to 6), so the servo does settle in the operating point. The offset appears during the clocked transient: the operating point holds the track-and-hold in the state of its first instant, which does not carry the sampled offset of the front end, and the servo's time constant (3.5 us at a 45 kHz corner) is ten times the whole l1 transient (0.37 us), so it cannot follow within the window. The offset set by the l1 bench on the VGA's own input device is inside the operating point and is removed (6 to 9 mV left at ss_hot and ss_cold with +-14 mV).

The circuit was not changed for this. A transient long enough for the loop (several tens of microseconds at 60 MHz) would cost more CPU than the whole mismatch run.

## Fix

Two changes to the benches, none to the circuit:
- The operating point now holds C1 at the buffer's output with its offset, through a 1 GOhm tie from each buffer output to its C1 node in `benches/lib/frontend.sp`, instead of `.ic` at 0.3 V. The servo then settles on the chain's own DC offset. The tie moves a held sample by under 1 uV in a period.
- In steady state the integrator's DC gain T0 divides whatever the clocked chain adds to the operating point's offset (the sampling pedestals, the held level against the tracked one), so the settled offset is the operating point's plus that change over 1 + T0. The mismatch bench prints this as output_offset_mv, with T0 taken as 100, the bound of the own row servo_dc_gain (40 dB at 1 Hz in the servo bench, 41.4 to 44.8 dB over the corners). It also prints both parts, output_offset_start_mv and output_offset_clocked_mv.

The 16-sample run at tt then gave output offsets from -8.1 to 10.1 mV (sigma 5.9 mV), a 3-sigma figure of 17.9 mV against 30, and the clocked change spread from -19 to 98 mV.

## Runs

`signoff sim signoff/bloss.toml mismatch --samples 16 -j 2` on 6988dac, VGA schematic, track-and-hold extracted, 983 s wall and 1954 CPU seconds. The values at t = 0 were read from each sample's l1.dat. The fixed run was `signoff sim signoff/bloss.toml mismatch --samples 16 -j 4` on 0dd45b0, and the servo's DC loop gain came from `signoff sim signoff/bloss.toml servo --at code=7` on its working tree.
