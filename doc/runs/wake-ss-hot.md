# Wake-up at ss_hot, CI run and 3 us run

The wake bench (benches/wake.sp) powers the chain up from an operating point with en low. The clock runs at 60 MHz and there is no RF. en rises at 50 ns through 1 kOhm, and each figure is taken from clock-period means. The settled value is the mean of the last 200 ns of each run, so the settled values of the CI run (2.05 us of record) are checked here against a run of 3.05 us.

Command, on commit 6bdc1ef (no uncommitted changes in the sources), track-and-hold extracted, the other blocks bloss_bias, bloss_buf, bloss_clk, bloss_vga schematic:

```
make wake-ss-hot
```

| Figure | 2.05 us run | 3.05 us run | Unit | Agrees |
|---|---|---|---|---|
| Bias within 1 % | 0.1333 | 0.1333 | us | yes |
| Rank-2 level within 5 mV | 1.717 | 2.017 | us | no |
| VGA output common mode within 5 mV | 1.65 | 1.817 | us | no |
| Settled bias (degeneration drop) | 75.32 | 75.32 | mV | yes |
| Settled rank-2 level | 0.7917 | 0.799 | V | no |
| Settled output common mode | 0.4021 | 0.3982 | V | no |
| Bias drift over the last 200 ns | 0 | 0 | % |  |
| Rank-2 level drift over the last 200 ns | 4.502 | 0.2623 | mV |  |
| Output common mode drift over the last 200 ns | -2.719 | -0.0528 | mV |  |
| Differential output offset at the end of the run | -287.5 | -248.4 | mV |  |

A settled value agrees when it lies within half its band of the 3 us run's (0.5 % of the bias, 2.5 mV of a level), and a wake-up time when it is the same within a clock period. The runs took 549.79 and 823.54 CPU seconds.

The CI run does not agree on rank2_wake_us, vga_cm_wake_us, rank2_settled_v, vga_cm_settled_v.
