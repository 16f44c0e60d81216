# Output offset of the extracted chain

With the schematic track-and-hold the chain's output offset without mismatch is under 0.1 mV. With the drawn block it is 7.7 to 10.9 mV at code 7 and 0.5 to 0.7 mV at code 0 over the five corners, about 0.3 mV at the VGA input. The layout is mirrored, and the wiring of each pair of nodes differs by little: c1p and c1n by 0.5 fF (66.3 and 66.8 fF), levelp and leveln by 1.1 fF, outp and outn by 0.25 fF, gp and gn by 0.14 fF, and the bootstrap nodes by less than 0.01 fF.

We have not traced which coupling makes it. It is under a tenth of the 4.6 mV (1 sigma) that mismatch gives at the VGA input, so it is left as it is and counted inside the offset that the next stage must remove.

## Runs

The offsets are the `output_offset_mv` figures of l1 in the check on a clean clone of 50fd84f, track-and-hold extracted. The wiring figures are the sums of the wiring capacitors of each net in the joined netlist of that check.
