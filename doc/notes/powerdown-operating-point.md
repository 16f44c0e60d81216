# Power-down: the operating point with en low

The powerdown and wake benches take their operating point with en low, so that every node that only leakage holds (the held capacitors, the idle VGA and the rank-2 followers) starts at its long-run level. In the first runs at tt the operating point did not converge. Dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point. The wake bench's post script stopped on it, and the powerdown bench, which had no post script then, printed a figure from the fallback state.

The cause is the many nodes held between two devices that are both off, where Newton's method has almost no conductance to work with. More iterations and steps (`itl1=1000 gminsteps=100 srcsteps=100`) made it worse, and the fallback transient then failed too.

We added `.option rshunt` to both decks, which puts a resistor from every node to ground. At 1 TOhm the operating point converged at tt, ss_hot and ff_hot but still fell back at ss_cold and ff_cold, where the leakage is smaller. At 10 GOhm it converged at every corner by true gmin stepping. The shunts carry at most 0.1 nA per volt on each node. At tt the powered-down current less the VGA's dividers read 1.47 uA with 1 TOhm and 1.35 uA with 10 GOhm, so the shunts do not add to the figure. The powerdown bench now has a post script that fails the run on a fallback operating point, as the wake bench does.

## Runs

`signoff sim signoff/bloss.toml powerdown --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the working tree of 35dd1ef, track-and-hold extracted, the other blocks schematic. The operating points with other options were copies of the tt and ss_cold run decks with `.tran` replaced by `op`, kept outside the repository.

## With the reworked VGA

Once the VGA's power-down switches, its servo hold and its acquisition timer were merged with the other blocks, the wake bench's operating point fell back to a transient one again at ss_cold with 10 GOhm, after dynamic and true gmin stepping and source stepping had all failed. With 1 GOhm (1 nA a volt on each node) source stepping converged. The wake bench now uses 1 GOhm, which moves the held integrator by under 1 mV over the run (5 pF through 1 GOhm is a 5 ms time constant). The powerdown bench keeps 10 GOhm, where it converged at tt, ss_cold and ff_hot on the merged tree.

`signoff sim signoff/bloss.toml wake --corner ss_cold` with 10 GOhm and, with `--at twake=20n` for the operating point alone, with 1 GOhm, on the merged tree after 349200c.
