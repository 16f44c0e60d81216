# VGA: gain lost at the fold node

The first cut of bloss_vga gave 26.1 dB at code 7 at tt instead of about 31 dB, with 300 fF of input capacitance per side.

The PMOS cascode carried only the output current, about 90 uA (0.45 V over the 5 kOhm load), so its gm was near 1.1 mS. The fold node also saw the output conductance of the short input pair (0.6 to 0.9 mS at L = 0.13 um, nearly independent of its drain voltage), of the folding source and of the common-mode pair. Only 55 % of the signal current reached the output, and the swing on the fold node multiplied the pair's gate-drain capacitance.

We fixed it in three steps:

- NMOS cascodes (500u/0.5u, weak inversion) between the pair and the fold node, with their gate on the tracking level vtrack, so that the pair's drain sits about 0.2 V above its source at every corner.
- NMOS sinks of 7 units (about 140 uA) on each output, which raise the PMOS cascode current to about 250 uA and its gm to about 3 mS.
- Folding sources at L = 1 um.

Code 7 rose to 29.8 dB and the input capacitance fell to 170 fF. About 1 dB is still lost between the pair and the output (0.88 of the current arrives).

The sinks have since been cut to 3 units (60 uA) at a third of the unit density, with the folding sources at 39 units, to make room for the input offset (note 'VGA: room for the input offset at the output'). Less sink conductance on the output makes up for the lower cascode gm, and the load is 38 um long instead of 42 um for the same gain.

## Runs

The figures come from hand-written ngspice decks of the block during its design, kept outside the repository, AC runs of the VGA on the schematic at tt.
