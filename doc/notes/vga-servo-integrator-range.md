# VGA servo: integrator output range

The first integrator used a wide NMOS pair (20u/2u, 64 nA a side) in weak inversion. Its gate-source voltage was only 0.15 V at tt, so its sources sat at 0.73 V and the output side of the pair ran in triode with vint at 0.75 V (21 mV across it). The integrator's gain was then near 1, and the servo bench read a systematic output offset of -24 mV at tt with no mismatch and a phase margin of 103 deg, the sign of a loop with little DC gain.

A long, strongly inverted pair (0.5u/40u) moved the sources to about 0.42 V, which gave a DC loop gain near 170 and a systematic offset under 3 mV at every corner.

The same pair with the reference of the injection pair at 0.62 vdd still left too little swing below the reference at 1.08 V. In a DC hand deck at code 7, +14 mV at the VGA input left -62 mV at the output at ss_hot and -32 mV at tt, where the integrator pair left saturation, while -14 mV left 1 to 2 mV. We moved the reference to 0.73 vdd, the middle of vint's range at 1.08 V (0.63 to 0.98 V at ss_hot), and degenerated the injection pair to 0.97 mS with a 300 uA tail, so that +-20 mV fits inside that range. The table in 'VGA: offset servo' gives the residual offsets of the final circuit.

## Runs

All from `signoff sim` of the servo bench and of hand decks of bloss_bias and bloss_vga kept outside the repository, on the working trees before 5f1a662, schematic.
