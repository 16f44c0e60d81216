# Headroom read over the window

The l1 bench printed each block's headroom from the device's drain-source voltage less its saturation voltage at the last time point. A device that leaves saturation only at the peak of the swing passed, which is how the VGA's offset headroom could only be seen in a separate DC sweep.

The bench now saves vds and vdss of the watched devices during the transient and measures the least difference over the measurement window. The VGA's output cascodes and sinks are watched on both sides, because an offset lifts one output and drops the other, and its NMOS cascodes were added after the crossings showed them to be the tightest devices at ss and 105 C with bcs passives.

Two slips were met on the way:
- The extracted track-and-hold renumbers its devices, so the rank-2 current sources cannot be named in a probe. The bench copies each source outside the chain, with its gate, drain and supply driven from the block's own nodes by unity controlled sources. The first copies ran from the bench's vdd, and their current showed up in the power figure (12.47 mW at tt for 11.50 mW). They now run from a copy of vdd. A copy's vds and vdss equalled the block's own device to all printed digits at tt on the schematic.
- Measuring each margin in volts and then printing it in millivolts gave every figure twice. Each margin is now measured once, in millivolts.

## Runs

`signoff sim signoff/bloss.toml l1 --corner tt --at code=7 --at offset_mv=0` on the working tree of 2026-12-20, schematic, before and after the supply of the copies was moved. The comparison of a copy with the block's device came from a hand copy of the same deck, kept outside the repository.
