# Clock non-overlap delay

bloss_clk is a pair of cross-coupled NANDs. Each NAND output goes through a predriver, splits into an inverter and a matched pass gate, and drives its phase and complement. The delay back to the other NAND starts at the complement output (p1b or p2b), so the gap covers the output drivers. The falling edge of p1 is four stages from clk (169 to 365 ps over the corners).

## First attempt

The first delay was a chain of four minimum inverters, each loaded with 24 fF of MIM. The gap was 1.16 ns at tt, 0.70 ns at ff_cold and 2.04 ns at ss_cold. The gap grew by a factor of 2.9 from ff_cold to ss_cold, because weak inverters driving large loads slow down most at ss and 1.08 V, and the chain made up most of the gap.

## Fix

The delay is now one inverter driving a 10 kOhm rppd into 35 fF of MIM, followed by one inverter. The RC part moves by about 1.5 over the corners (rppd and MIM both at wcs against bcs), against 2.5 to 3.4 for the gates. We also made the predriver and the chain inverters stronger, and put the late NAND input next to the output, so that gate delay is a smaller part of the loop. The gap now runs from 0.50 ns at ff_cold to 1.09 ns at ss_cold.

| Corner | p1 fall to p2 rise | p2 fall to p1 rise | Same, 10 % points | p1 duty | p2 duty | Power |
|---|---|---|---|---|---|---|
| tt | 0.69 ns | 0.70 ns | 0.61, 0.62 ns | 45.7 % | 46.0 % | 88 uW |
| ss_cold | 1.06 ns | 1.08 ns | 0.95, 0.97 ns | 43.3 % | 43.8 % | 70 uW |
| ss_hot | 0.99 ns | 1.02 ns | 0.87, 0.90 ns | 43.7 % | 44.2 % | 70 uW |
| ff_cold | 0.50 ns | 0.51 ns | 0.44, 0.45 ns | 46.9 % | 47.1 % | 109 uW |
| ff_hot | 0.51 ns | 0.52 ns | 0.44, 0.46 ns | 46.8 % | 47.0 % | 114 uW |

Gaps are between 50 % crossings unless marked. The 10 % columns run from the falling phase reaching 10 % of vdd to the rising phase reaching 10 %. The complements give gaps within 30 ps of these. Loads are 150 fF on p1 and p1b and 100 fF on p2 and p2b.

## Runs

All figures come from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic at each corner with the stated loads and a clock through 50 Ohm with 100 ps edges. The phase generator also runs inside every chain bench.

## Sign-off bench

The clk bench (`clk-order-bench.md`) now measures the same gaps with the extracted track-and-hold as the load. At ff_cold they are 0.48 and 0.52 ns, and at ss_cold 1.02 and 1.09 ns. Two own rows hold both gaps at 0.3 ns or more at every corner, the figure that the architecture gives. The figures come from `signoff sim CONFIG clk --corner CORNER` on the working tree with the bench files added, at commit b18e4f9, whose circuits are those of 50fd84f (the configuration is described in `clk-order-bench.md`).
