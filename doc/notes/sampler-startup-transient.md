# Start of a transient

Two effects made the first periods of our transients unrepresentative.

A DC operating point taken in hold leaves C1 and C2 floating. At one ss_cold run ngspice failed gmin and source stepping and continued from a transient operating point without an error, and the bloss_th supply current came out at half its value. The design decks then started with p1 high, so that C1 was tied to the buffer output at the operating point, set nodesets on C1, C2 and the rank-2 level, and flagged any run whose log reported failed stepping.

The gate filters of the two mirrors first used 52 kOhm. With the sink and source gate capacitance the time constants were 220 ns in bloss_buf and 110 ns in bloss_th. Any step of C1 or of the rank-2 level at the start of a run kicked the PMOS gate through the sources' gate-drain overlap, and the rank-2 current ran 45 % high for the first few periods. Both filters now use about 20 kOhm, which puts the poles at 1.7 MHz and 2.4 MHz. The kicks are common mode on a shared gate node, so they do not reach the differential output.

## Runs

The figures come from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic with ideal phases. The project's own benches take another route to the same end, described in doc/notes/bench-operating-point.md.
