# vdb of a computed vector

The first VGA block bench reported 1.96 dB at code 0 at tt, where the VGA bench of the design runs had shown 5.4 dB. The bench took `vdb(gain)` of a vector computed with `let`. ngspice treats the argument of vdb as a node name, and the result was not the decibel value of that vector.

The bench now computes `db(gain)` into its own vector and measures that, which gives 5.8 dB at tt with the bias block in place.

## Runs

Both figures come from `signoff sim benches/design/design.toml vga --corner tt` on the schematic, before and after the change, on the tree committed as d3c679f.
