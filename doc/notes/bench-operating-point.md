# Operating point of the chain benches

The first full sign-off run lost l1 at ss_cold (both codes) and every mismatch sample. At ss_cold the DC operating point failed gmin and source stepping, and the transient fallback then stopped with "timestep too small". At tt the nominal mismatch run converged only through the transient fallback, which the mismatch command refuses.

The cause is the held capacitor. With the clock high at time zero rank 1 tracks, but the bootstrap capacitor, the switch gate and the bottom plate form an island that only stored charge defines. With the clock low rank 1 holds, and C1 is left with leakage alone. In the run that did converge, C1 settled at 72 mV instead of near 0.3 V, which took the rank-2 level to 0.64 V and the VGA input pair out of its window.

The fix keeps the clock low at time zero, so the bootstrap is reset and rank 2 tracks, and gives C1 its held level with `.ic` (0.3 V, near the buffer output). `.ic` holds the node only for the transient's initial solution, so the hold capacitor floats from the first step on. The transient's initial solution then converges directly at every corner.

The noise bench had the same trouble in its capacitance probes, where a switch is opened on purpose. Its noiseless ties on C1 and C2 went from 1 GOhm to 10 MOhm, which still loads the 100 MHz probe by less than 0.1 %, and rank 1 is opened with its bootstrap in the reset state of hold. Each post script now fails when its ngspice log shows a transient fallback.

## Runs

The failing runs were the first whole `signoff run signoff/bloss.toml`, on the schematic of commit 3edcfc6. The fix was checked with l1 at ss_cold and the noise bench at tt through `signoff sim` on the tree committed as d3c679f.
