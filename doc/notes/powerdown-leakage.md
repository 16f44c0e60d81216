# Power-down: leakage at ff_hot

With en low the chain drew 123 uA at ff_hot (1.32 V, 105 C) in the first powerdown run, against a limit of 10 uA. The VGA's two reference dividers, which stay on in this branch, took 23.1 uA of it. We read the drain current of every large device in an operating point at ff_hot, and then the supply current of each block through a 0 V source in its vdd line.

In bloss_bias, xp_off holds gp at vdd, so the core's 80 um degeneration device (xn_deg) had the whole supply across it with its gate at 0 V and leaked 2.7 uA. The ith output device leaked 0.8 uA into the pulled-up ith line. We put an NMOS switch on en in series with the drain of each (4/0.5 um), so that two off devices share the voltage. The core's leakage fell to 0.12 uA. The switch in the core drops about 10 mV at 33 uA, and the reference after a 1 us ramp went from 21.25 to 20.98 uA at tt. The bias outputs are also pulled to the rails (ibuf and ivga to vss, ith to vdd), so that the receiving mirrors sit at zero gate drive.

After these changes the split at ff_hot is as follows.

| Block | Supply current with en low, ff_hot |
|---|---|
| bloss_bias | 0.26 uA |
| bloss_buf | 3.13 uA |
| bloss_th | 0.65 uA |
| bloss_clk | 0.44 uA |
| bloss_vga | 87.7 uA, of which 23.1 uA in the two dividers |

The buffer's share is the leakage of its output sinks (486 um each) under the followers, whose gates are at vss. It is not cut further, because a switch in series with the sinks would take headroom that the sinks need.

The VGA's remaining 64.5 uA does not depend on its bias line, which is at 0 V. Its 714 um tails and 1240 um folding sources leak at zero gate drive, and its input pair is on, because the rank-2 outputs float to about 1.05 V with their sources off. This part is in bloss_vga, which another branch owns. A foot switch or a gate pulled to the far rail on each tail and folding source would be needed there for the row to be met at the hot corners.

## Runs

`signoff sim signoff/bloss.toml powerdown --corner ff_hot` on the working tree of 753c406 with the en gating first added, track-and-hold extracted, the other blocks schematic. The device currents and the block split came from copies of the ff_hot run deck with `.tran` replaced by `op`, kept outside the repository.
