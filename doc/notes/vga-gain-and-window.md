# VGA: open points after the first cut

These targets of the first cut of bloss_vga are not met, and the reason for each is given.

- Top-code gain is 29.8 dB settled at tt (29.5 dB at 15.42 MHz), against about 31.5 dB. The output pole at ss_hot (50.4 MHz, rppd at wcs) limits the load, and 12 % of the signal current is lost at the fold node. We estimate that about 15 % more pair current would recover 1 dB.
- Supply current is 2.22 mA at tt, against about 2 mA. The extra goes to the output sinks and the common-mode pair.
- The input common mode must be at least 0.75 V at ss_hot and ss_cold. At 0.70 V and ss_hot the tails keep 4 mV and the replica sink -3 mV of headroom at the signal peak.
- The common-mode loop gain is only about 2.4, so the output common mode sits up to 77 mV (ff_cold) from the reference. The phase margin is above 90 degrees at every corner.

## Runs

The figures come from hand-written ngspice decks of the block during its design, kept outside the repository, AC and DC runs of the first cut on the schematic with a stand-in bias. The sign-off runs of the whole chain supersede them (doc/results.md).
