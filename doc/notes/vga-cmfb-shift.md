# VGA: level shift of the common-mode sense

The plan shifts the averaged output up into the NMOS pair's input range with a bias current through a resistor. We did not build that version, because the numbers from the bias model already rule it out at the slow corners.

With a constant-gm bias the product of bias current and rppd resistance moves with the overdrive. In our bias model it is 0.78 times its typical value at ss_cold and 1.14 times at ss_hot (1.31 at ff_hot), while the NMOS pair's gate-source voltage moves the other way. The shifted level must stay above the pair's gate-source voltage plus the tail's saturation voltage (about 0.67 V at ss_cold) and below vdd less the shift source's saturation voltage (about 0.93 V at 1.08 V). A resistor shift that meets the lower bound at ss_cold breaks the upper bound at ss_hot.

The sense and reference levels are therefore lifted by two matched PMOS source followers (80u/0.3u, body on source, 20 uA each). The output common mode was at first set by a current through rppd (xref, 0.45 V at tt), and the averaging resistors (78k each) carry no DC current. The follower's source-gate voltage falls with temperature while the reference rises, so the shifted level stays between 0.79 and 0.89 V at every corner, and the shift sources keep at least 94 mV of headroom at ss_hot.

## Runs

The bias-model factors come from the hand decks of the VGA's design, on the schematic; the resistor version was not simulated. The output common-mode reference has since become an rppd divider from vdd (doc/notes/vga-output-level.md), and the cmfb bench of the sign-off prints the loop's phase margin and headroom at every corner (doc/results.md).
