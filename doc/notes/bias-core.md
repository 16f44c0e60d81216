# Bias core

The core is a beta multiplier with K = 4: an NMOS diode, a four-times-wider NMOS over an rppd, and a 16/2 um PMOS mirror. With K = 4 the diode's gm is 1/R in strong inversion. The outputs are copies of the core devices, two PMOS sourcing ibuf and ivga and one NMOS sinking ith.

The first cut used a 4/1 um diode over 5 kOhm, with these results:

| Corner | Reference (uA) | gm R of the diode | gm/Id (1/V) | Bias power with loads |
|---|---|---|---|---|
| tt | 19.7 | 1.01 | 10.3 | 0.120 mW |
| ss_cold | 12.1 | 0.98 | 15.0 | 0.065 mW |
| ss_hot | 20.9 | 0.92 | 7.9 | 0.112 mW |
| ff_cold | 19.0 | 1.10 | 12.9 | 0.130 mW |
| ff_hot | 31.8 | 0.99 | 6.8 | 0.213 mW |

The current moves by a factor of 2.6 across the corners while gm R stays within 0.92 to 1.10, which is the intent of a constant-gm bias.

## Longer NMOS pair

We tried the NMOS pair at L = 2 um (same W/L per unit current) to raise the output resistance of ith. gm R fell to 0.80 to 0.96 and the tt current to 15.7 uA, so the pair went back to L = 1 um. The NMOS output then changes its current by 7 to 12 % over a 0.38 to 0.63 V drain range at 1.08 V, which is the full range of the receiving PMOS diode over the corners. The PMOS outputs change by 1.5 % or less from 0.4 to 0.65 V.

## Output headroom at 1.08 V

Over the receiving ranges at a 1.08 V supply, the PMOS outputs keep 0.13 to 0.27 V above their saturation voltage and the NMOS output keeps 0.13 to 0.25 V. The startup bench loads ith with a 4/1 um PMOS diode, which needs 0.75 V at ss_hot and 0.80 V with ss transistors, 105 C and bcs resistors. That leaves ith at 0.28 to 0.33 V, close to its saturation voltage of about 0.23 V. A wider receiving diode keeps it inside the 0.45 to 0.7 V range.

## Core at the VGA pair's current density

The first cut ran its core at 5 uA a square, in strong inversion, while the VGA input pair runs near 0.7 uA a square. The pair's gm then drifts against the core's, and the VGA's top-code gain moved by -1.6/+1.0 dB across the corners with this bias, against -0.7/+0.6 dB with a bias at the pair's density (doc/notes/vga-bias-tracking.md). The core is now a 20/1 um diode and an 80/1 um device over 3.3 kOhm (1 um by 12 um of rppd), which gives about 1 uA a square.

| Corner | Reference into a diode load (uA) | gm R of the core diode |
|---|---|---|
| tt | 21.1 | 1.19 |
| ss_cold | 13.0 | 1.14 |
| ss_hot | 21.8 | 1.07 |
| ff_cold | 20.4 | 1.30 |
| ff_hot | 33.1 | 1.19 |

These come from an operating point of the block with a 2/1 um NMOS diode on ibuf at each corner.

## Runs

The first-cut table comes from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic at each corner. The second table comes from an operating point of the block on the schematic, after the density change, with the same kind of deck. The whole-chain figures that now cover the bias are the startup row and the l1 runs of the sign-off (doc/results.md).
