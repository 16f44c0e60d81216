# Headroom at 1.08 V

Two devices lost saturation at the slow corners in the first pass.

The replica's PMOS source (8 um by 1 um at 30 uA) feeds the input common-mode node, which sits at 0.89 V at ss_cold. Its drain-source voltage was 0.19 V against a saturation voltage above 0.2 V, so the margin was -16 mV at ss_cold and -35 mV at ss_hot, and the input level followed the PMOS into triode. It is now 48 um by 0.4 um, with 92 mV of margin at ss_cold.

The rank-2 PMOS current source (180 um by 0.3 um at 0.3 mA) had 57 mV of margin at ss_hot with the rank-2 level taken at its track value. We widened it to 270 um and lowered the buffer level by about 25 mV (80 um level diode, 2 um level resistor). The margin is now 91 mV at ss_hot in track and 99 mV in hold with 35 mV of signal peak added to the held level. The level diode and resistor were later replaced by a loop around a follower copy, which keeps the rank-2 level inside its window at the crossings with the same source margin at ss_hot (doc/notes/rank2-level-crossings.md).

The bias used in these runs is a bench constant-gm stand-in whose 20 uA moves from 12 uA at ss_cold to 34 uA at ff_hot. The buffer and rank-2 currents follow it, so the headroom was checked again with the real bias block (below).

## Runs

The figures above come from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic with a stand-in constant-gm bias. With the real bias block the l1 runs of the sign-off print the tightest devices at the end of each run: the buffer keeps 86 mV at ss_cold and the rank-2 source 111 mV at ss_hot (doc/results.md).
