# Track pole and the buffer sink

The rank-1 track pole is set by the follower's 1/(gm+gmb), the switch and every capacitance on the buffer output and on C1. Our first buffer used 0.5 um sinks at 150 times the 20 uA diode. With the gate forced at the bootstrap level the pole came out at 3.9 GHz at tt, short of the 4 GHz target.

The cause was the sink itself. A 900 um wide sink at 0.5 um presents about 0.55 pF on the buffer output, most of it gate-drain overlap and sidewall rather than bottom junction, because the gate node is an AC ground. A bare follower with an ideal current source and 0.75 pF of load reaches 7.8 GHz, and the same follower with the sink's capacitance added falls to 5.1 GHz.

We fixed it in three steps:
- the sinks went to 0.25 um and 486 um (0.09 V overdrive at tt), which roughly halves the drain load,
- the follower went from 500 um to 600 um, for 19.4 Ohm at tt,
- the switch went from 50 um to 55 um, for 15 Ohm at the measured bootstrap level.

| Corner | Track pole | Loss at 1575.42 MHz |
|---|---|---|
| tt | 4.22 GHz | -0.44 dB |
| ss_hot | 3.39 GHz | -0.71 dB |
| ff_cold | 4.95 GHz | -0.30 dB |

The pole is measured by AC from the buffer input to c1 with gp and gn forced to the buffer output plus the track gate-source voltage taken from a transient at the same corner, and with 10 fF of estimated wiring on each of the buffer output and C1 nodes. The shorter sink costs some output resistance (gds near 2.7 mS against 52 mS of gm+gmb), which is part of the buffer's -1.5 dB at low frequency.

## Runs

The figures come from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic with a stand-in constant-gm bias. The noise bench of the sign-off measures the same pole with the real bias at 105 C: 4.52 GHz at tt and 3.57 GHz at ss (doc/results.md).
