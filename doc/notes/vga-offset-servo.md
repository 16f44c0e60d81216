# VGA: offset servo

The servo inside bloss_vga holds the differential DC at the output near zero, so the output stack no longer has to carry the input offset times the top-code gain on top of the swing. It is a gm-C integrator that senses the outputs and steers a small degenerated pair on the fold nodes. The ports of the block are unchanged.

## Design

- Two PMOS source followers (4u/1u, own well, 1.67 uA each from vbpl) lift outp and outn by about 0.44 V into the range of an NMOS pair. Each follower's gate is bootstrapped, so it adds about 5 fF to its output (Cgg of 26 fF at tt, gain 0.98).
- The integrator is an NMOS pair (0.5u/40u, 0.12 uA a side, gm_int = 0.95 uS at tt) with a PMOS mirror load (8u/2u, weak inversion). Its output reaches vint, on 5.05 pF of MIM to vss (10.1 pF before the wake-up rework), through a hold gate that opens while en is low. An acquisition pair runs beside it for about 1.5 us after en rises (note 'VGA servo: acquisition after en rises'). The pair is long and strongly inverted, so its sources sit near 0.42 V at tt and vint can swing from about 0.63 V to vdd less 0.1 V.
- The injection pair (40u/1u, 490 Ohm of rppd in each source, 326 uA tail at tt) has its gates on vint and on a reference at 0.73 vdd, and its drains on foldp and foldn. Its degenerated gm is 0.97 mS a side. The reference comes from its own rppd divider with 4 pF on it.
- Each folding source has 7 more units (140 um), about the tail's half, so that the cascode current is what it was. They are separate instances (xfold_servo_p, xfold_servo_n), so that the noise deck counts them as the servo's.

The polarity is set by the integrator: the output side of its pair has its gate on the outn follower, so vint rises when outp > outn, and the injection device on foldp then pulls more and lowers outp.

## Loop

The loop gain is T(s) = A_f gm_int (g_inj R_eff) / (s C_int), where g_inj R_eff = 3.1 is the output's differential change for a change of vint (the fold-node loss included). At tt this gives a unity-gain frequency of 45 kHz, and the IF response has its high-pass corner there. The loop enters after the input pair, so the corner moves by under 2 % between codes 0 and 7. Every other pole is far above it: the mirror pole is near 5 MHz and the output pole near 60 MHz, which leaves about 89 deg of phase margin. The DC loop gain is about 170 (gm_int over the 17 nS at vint, times A_f g_inj R_eff), so 14 mV at the input, about 440 mV at the output without the servo, leaves about 2.5 mV.

When the input pair's current or the load changes, T scales with R_L and with the fold-node loss. The corner is restored with C_int or the integrator tail (gm_int goes roughly with the square root of the tail current, because the pair is near strong inversion).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase margin (deg) | 88.9 | 89.0 | 89.3 | 88.4 | 88.8 |
| Unity-gain frequency (kHz) | 45.2 | 38.4 | 30.1 | 65.4 | 49.5 |
| High-pass corner, code 7 (kHz) | 46.4 | 39.3 | 30.8 | 67.4 | 51.0 |
| High-pass corner, code 0 (kHz) | 47.0 | 39.6 | 31.5 | 67.9 | 51.9 |
| vint at balance (V) | 0.875 | 0.788 | 0.788 | 0.963 | 0.963 |
| Injection tail above saturation (mV) | 217 | 187 | 67 | 360 | 206 |

## Range

The correction is limited by the swing of vint, between the integrator pair leaving saturation at the bottom and the mirror at the top. In a DC hand deck of bloss_bias and bloss_vga at code 7, with a threshold shift on one input device, the output offset left by the servo was:

| Input offset | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| -20 mV | 4.2 mV | 5.0 mV | 19.2 mV | 2.5 mV | 4.6 mV |
| -14 mV | 2.3 mV | 3.7 mV | 4.3 mV | 1.4 mV | 0.7 mV |
| +14 mV | -2.9 mV | -0.6 mV | -4.2 mV | -3.0 mV | -6.2 mV |
| +20 mV | -4.7 mV | -1.9 mV | -13.8 mV | -4.0 mV | -9.2 mV |
| +30 mV | -34.5 mV | -113 mV | -75 mV | -11.4 mV | -38.5 mV |

Without the servo, 14 mV gives about 440 mV. The range is therefore at least +-20 mV at every corner, with ss_hot at its edge on the negative side, where vint reaches 1.0 V.

## Noise

In a .noise run of the VGA alone at tt and 105 C, code 7, the servo adds 20 nV/rtHz at the output at 15.42 MHz, 0.66 nV/rtHz at the VGA input. The degeneration resistors give most of it (10.1 nV/rtHz each at the output), then the injection devices (8.9 and 9.1) and the reference divider (5.1). The integrator and the followers are filtered by C_int and add under 1 nV/rtHz at the output. The chain's folded estimate moved from 53.75 to 53.79 nV/rtHz.

## Results

| Row or figure | Before (1b0cd78) | With the servo | Limit |
|---|---|---|---|
| Code 7 gain, tt | 26.83 dB | 26.65 dB | |
| Code 0 gain, tt | 2.46 dB | 2.28 dB | at most 6 dB |
| Power, tt | 11.33 mW | 11.74 mW | at most 15 mW |
| Noise, tt, 105 C | 53.75 nV/rtHz | 53.79 nV/rtHz | at most 70 nV/rtHz |
| Sink headroom, ss_hot, -14 / +14 mV | -90 / -83 mV | 89 / 107 mV | at least 20 mV |
| Cascode headroom, ss_hot, -14 / +14 mV | -63 / -61 mV | 121 / 107 mV | at least 20 mV |
| Sink headroom, ss_cold, -14 / +14 mV | -35 / -23 mV | 162 / 174 mV | at least 20 mV |
| Cascode headroom, ss_cold, -14 / +14 mV | 7 / 12 mV | 197 / 183 mV | at least 20 mV |
| Code 7 gain, ss_hot, -14 / +14 mV | 24.89 / 25.12 dB | 25.86 / 25.86 dB | at least 24 dB |
| Code 7 gain, ss_cold, -14 / +14 mV | 25.37 / 25.39 dB | 25.39 / 25.36 dB | at least 24 dB |
| Output offset in the l1 window, ss_hot, -14 / +14 mV | | 9.0 / 6.0 mV | |
| CMFB phase margin, worst corner | 68.0 deg (ff_cold) | 77.1 deg (ff_cold) | at least 45 deg |
| VGA alone, code 7, settled / at the IF, tt | 30.07 / 29.81 dB | 30.04 / 29.64 dB | |
| Output offset, 3 sigma of 16 samples, tt | | 243.7 mV | at most 30 mV |

The mismatch row was missed on that tree. The servo settles in the operating point, but the sampled offset of the front end only appears in the clocked transient, which is far shorter than the loop's time constant. The benches now give C1 the buffer's level in the operating point and read the settled offset (note 'VGA servo: the mismatch run did not see the settled servo').

The code 7 and code 0 gains at tt each lose 0.18 dB. About 0.1 dB of it is the larger folding source and 0.1 dB the injection devices' capacitance on the fold nodes (note 'VGA: servo loading of the fold nodes'). The l1 bench still reads an output offset of about 7 mV at tt with no offset set. The operating point settles the servo with the track-and-hold in its DC state, and the difference between that and the clocked average is too slow for the 0.37 us transient to correct (the loop's time constant is 3.5 us).

## With the reworked VGA

The servo was merged with the VGA's rework for L2C (1.5 times the pair's current, loads of 34 um), with its sizes unchanged and the folding sources at 55 units and 7 for the servo's tail. The whole check on 01611b0 gave, at every corner:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase margin (deg) | 89.1 | 89.2 | 89.5 | 88.7 | 89.1 |
| Loop gain at 1 Hz (dB) | 43.5 | 44.4 | 41.4 | 44.8 | 41.7 |
| Unity-gain frequency (kHz) | 40.3 | 34.4 | 26.6 | 58.6 | 43.4 |
| High-pass corner, code 0 / 7 (kHz) | 42.1 / 41.3 | 35.6 / 35.2 | 28.0 / 27.2 | 60.9 / 60.3 | 45.7 / 44.6 |
| Servo noise at the IF, 105 C (nV/rtHz) | 0.65 | 0.73 | 0.73 | 0.58 | 0.58 |

With 14 mV at the VGA input the sink and cascode keep at least 63.4 and 64.0 mV at ss_hot, 155.9 and 128.9 mV at ss_cold, and the gain 27.89 dB or more. The 16-sample run at tt gives a 3-sigma settled output offset of 17.9 mV. The corner is lower than on the first VGA because the lower load and larger pair changed g_inj R_eff, and it stays inside 10 to 300 kHz with a factor of 2.7 to spare at the low end.

## Range with the reworked VGA

The reworked pair has about 1.5 times the gm, so an offset at the VGA input needs 1.5 times the correction current, while the servo's pair and vint's swing stayed as they were. With the offset of the l1 bench at -20 and +20 mV, code 7, ss_hot, the clocked output offset came out at 153 and -53 mV, against 1 to 15 mV at +-14 mV. Divided by the top-code gain, the servo runs out at about -16 and +19 mV there. A tail of 22 units and a pair of 60 um (with 4 more folding units) reached only -18 and +19 mV, because vint itself reaches the end of its swing, and it cost the cascode 30 mV of room at +14 mV through the output level, so it was not kept. The +-20 mV target of the plan therefore stands open at ss_hot on the pending list, while the 3-sigma offset (14 mV) and the rows built on it are met.

## Range at ss_hot, second attempt

With the servo reworked for the wake-up we tried once more at ss_hot. A DC hand deck of bloss_bias and bloss_vga at code 7 (the wake deck with en high and an operating point for each offset) gives the output offset that the servo leaves:

| Input offset | -20 mV | -18 mV | -16 mV | -14 mV | +14 mV | +16 mV | +18 mV | +20 mV |
|---|---|---|---|---|---|---|---|---|
| servoref at 0.73 vdd, as built (mV) | 145.3 | 91.3 | 49.6 | 22.9 | -19.0 | -32.1 | -50.5 | -74.7 |
| vint (V) | 1.061 | 1.049 | 1.032 | 1.009 | 0.560 | 0.528 | 0.497 | 0.467 |
| servoref at 0.71 vdd (mV) | 112.7 | 64.9 | 31.7 | | | -43.3 | -65.0 | -92.4 |

The tree before the wake-up rework gave the same figures within 4 mV, so the hold gate and the idle acquisition path cost no range. A wider swing of vint is not to be had: at +-20 mV it already reaches 0.47 V, where the integrator pair leaves saturation, and 1.06 V, 20 mV under vdd. Moving servoref down to 0.71 vdd only traded one side for the other. What is left is more correction per volt of vint (less degeneration or a larger tail), which the servo's noise row, already missed, cannot afford, and which the first attempt showed costs cascode room. That was the second attempt.

The third came from the injection tail's headroom (note 'VGA servo: the injection tail left saturation at ss_hot'): 350 Ohm of degeneration in place of 490 Ohm, with the tail at the sinks' density. In the same DC deck at ss_hot it left -34.8 and +71.5 mV at +20 and -20 mV (vint 0.51 and 1.04 V), and -22.0 and +38.6 mV at +-18 mV, so the range to 30 mV of residual grew from about +-15.5 to about +-17.5 mV there. It is kept, because the tail needed it, and three attempts are now recorded. In the clocked l1 bench at ss_hot, code 7, the output offset came out at 78.5 and -12.6 mV with -20 and +20 mV at the VGA input (153 and -53 mV before), so +20 mV is corrected and the negative side runs out near -18 mV.

## With C_int halved

For the wake-up C_int is one 5.05 pF unit, the integrator is held while en is low, and an acquisition pair runs beside it for about 1.5 us after en rises (note 'VGA servo: acquisition after en rises'). With the 350 Ohm degeneration of the third range attempt, the servo bench gives:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase margin (deg) | 87.2 | 87.5 | 88.1 | 86.2 | 87.1 |
| Phase margin in acquisition (deg) | 74.9 | 76.5 | 78.9 | 70.6 | 74.7 |
| Unity-gain frequency (kHz) | 96.4 | 81.1 | 62.1 | 143.7 | 103.8 |
| Unity gain in acquisition (MHz) | 3.48 | 2.69 | 2.22 | 5.20 | 3.89 |
| Loop gain at 1 Hz (dB) | 45.5 | 46.2 | 42.9 | 47.1 | 43.4 |
| High-pass corner, code 0 / 7 (kHz) | 102.8 / 100.8 | 85.5 / 84.5 | 66.6 / 64.6 | 152.4 / 150.7 | 111.8 / 109.0 |
| Injection tail above saturation at balance (mV) | 243 | 208 | 111 | 370 | 244 |

The corner stays inside 10 to 300 kHz with a factor of 2 to spare at the top. These come from `signoff sim signoff/bloss.toml servo -j 2` at the five corners on b09e01f, schematic.

## Runs

The servo figures come from `signoff sim signoff/bloss.toml servo -j 2` on 6988dac (schematic, 24 s wall and 43 CPU seconds for the ten runs). The l1 figures come from `signoff sim signoff/bloss.toml l1 --corner tt --at code=0,7 -j 2` and `signoff sim signoff/bloss.toml l1 --corner ss_hot,ss_cold --at code=7 --at offset_mv=-14,14 -j 2` on 5f1a662, whose circuits are those of 6988dac (VGA schematic, track-and-hold extracted; 1149 and 1248 CPU seconds, signoff also ran the vdd and offset combinations of the other rows). The CMFB margins come from `signoff sim signoff/bloss.toml cmfb -j 2` and the VGA gains from `signoff sim benches/design/design.toml vga --corner tt --at code=0,7`, both on 6988dac, and before from doc/results.md and 1b0cd78. The mismatch figure comes from `signoff sim signoff/bloss.toml mismatch --samples 16 -j 2` on 6988dac (1954 CPU seconds). The noise comes from `signoff sim signoff/bloss.toml noise --corner tt --at temp=105` on 5f1a662 and, for the value before, on 1b0cd78. The "before" headroom and gain with the offset are those of the release run on 671ea3d (doc/results.md). The range table and the noise split come from hand decks of bloss_bias and bloss_vga on the schematic, run through signoff sim from build/ and kept outside the repository. The range table ran on the working tree of 5f1a662 with C_int at 11.9 pF, which plays no part at DC. The noise split ran on an earlier working tree with the reference at 0.75 vdd and C_int at 11.9 pF. The figures with the reworked VGA come from `tests/check` on 01611b0 (8 cores, VGA schematic, track-and-hold extracted). The range runs were `signoff sim signoff/bloss.toml l1 --corner ss_hot --at code=7 --at offset_mv=-20,20 --at vdd=1.08 --at fin=1575.42e6 --at ctank=4.662p` on the tree of 95eee16, and the same with the larger tail on a working copy of it. The clocked figures of the third attempt come from the same command on the tree after 7d55640, and its DC table from the wake deck changed by hand (en high, an operating point for each offset), kept outside the repository.
