# VGA servo: loading of the fold nodes

The first servo cut the VGA's settled gain at code 7 from 30.07 to 29.96 dB and its gain at the IF from 29.81 to 29.55 dB at tt, in the VGA bench of the design configuration.

Two causes were separated by replacing the injection pair with ideal current sinks. The larger folding source alone gave 29.94 and 29.68 dB, because it took 181 uA more a side while the pair drew 167 uA, and more conductance on the fold node takes signal current from the cascode. The injection devices (60u/0.5u) then cost another 0.13 dB at the IF with their drain capacitance and output conductance on the fold node. A longer extra source (L = 2 or 4 um) did not help.

We matched the folding source to the tail (7 units instead of 7.5) and lengthened the injection devices to 40u/1u. The VGA then gave 30.04 dB settled and 29.64 dB at the IF (6988dac), and the chain at tt 26.65 dB at code 7 (26.83 dB before) and 2.28 dB at code 0 (2.46 dB).

## Runs

`signoff sim benches/design/design.toml vga --corner tt --at code=7` on working trees before 5f1a662 and, for the values before, on 1b0cd78, schematic. The chain gains come from the l1 runs named in 'VGA: offset servo'.
