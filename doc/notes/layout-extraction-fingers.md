# Simulation time of the extracted track-and-hold

Magic extracts each finger of a generated transistor as its own device. The drawn track-and-hold came out with 185 MOS instances where its schematic has 29, and one l1 run at tt took 5 min 21 s against 2 min 57 s with the same netlist once its fingers were joined. Every chain row and the track-and-hold's own 128-sample runs simulate the extraction, so every run of the check would have taken about 1.8 times as long.

`make layout` now takes Magic's extraction through `signoff extract` and joins the fingers that share gate, bulk, length and diffusion nets into one device (`layout/fingers.tcl`, with w and the junction areas and perimeters summed and ng the finger count). Both configurations name that netlist as the block's `extracted`, and signoff checks that it matches the schematic and holds Magic's wiring capacitance. The check on a clean clone of 133d231 then took 34 minutes.

## Runs

The two times come from ngspice on one l1 deck at tt, written by `signoff sim`, with the extraction of an early draft of the layout as it was and with its fingers joined, on the working tree of 2026-12-20. Both runs shared the machine with other simulations.
