# Clock complement skew

Each phase and its complement split after the predriver. The true phase goes through an inverter and the complement through a pass gate, and a weak cross-coupled pair between the two nodes pulls the crossings together.

In the first cut the predriver (1/2 um) also charged the complement driver through a 1/1 um pass gate. The complement lagged by up to 48 ps at tt and 86 ps at ss_cold. On one edge the pass gate was slower than the inverter and on the other it was faster, because the split inverter's pull-up was weak beside its pull-down.

We widened the predriver to 2.5/5 um, made the pass gate 2 um NMOS and 4 um PMOS, and widened the split inverter's PMOS to 5.5 um. The skew between each phase and its complement at the 50 % crossings is now at most 13 ps at every corner (12.6 ps at ss_cold, 7.5 ps at tt).

| Corner | p1/p1b skew | p2/p2b skew | 10-90 % edges, p1 and p1b | 10-90 % edges, p2 and p2b |
|---|---|---|---|---|
| tt | 2, 8 ps | 1, 8 ps | 84 to 107 ps | 75 to 95 ps |
| ss_cold | 2, 12 ps | 1, 13 ps | 117 to 147 ps | 106 to 132 ps |
| ss_hot | 1, 9 ps | 0.5, 10 ps | 130 to 163 ps | 117 to 147 ps |
| ff_cold | 1, 5 ps | 1, 5 ps | 60 to 75 ps | 53 to 67 ps |
| ff_hot | 3, 4 ps | 2, 4 ps | 70 to 91 ps | 63 to 82 ps |

## Runs

All figures come from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic at each corner with 150 fF on p1 and p1b and 100 fF on p2 and p2b.
