# Wake-up at ss_hot, CI run and 3 us run

The wake bench (benches/wake.sp) powers the chain up from an operating point with en low. The clock runs at 60 MHz and there is no RF. en rises at 50 ns through 1 kOhm, and each figure is taken from clock-period means. The settled value is the mean of the last 200 ns of each run, so the settled values of the CI run (2.05 us of record) are checked here against a run of 3.05 us.

Command, on commit 5468184 (no uncommitted changes in the sources), track-and-hold extracted, the other blocks bloss_bias, bloss_buf, bloss_clk, bloss_vga schematic:

```
make wake-ss-hot
```

| Figure | 2.05 us run | 3.05 us run | Unit | Agrees |
|---|---|---|---|---|
| Bias within 1 % | 0.1333 | 0.1333 | us | yes |
| Rank-2 level within 5 mV | 1.033 | 1.05 | us | yes |
| VGA output common mode within 5 mV | 1.133 | 1.133 | us | yes |
| Settled bias (degeneration drop) | 75.33 | 75.33 | mV | yes |
| Settled rank-2 level | 0.7981 | 0.7978 | V | yes |
| Settled output common mode | 0.3681 | 0.3678 | V | yes |
| Bias drift over the last 200 ns | 0 | 0 | % |  |
| Rank-2 level drift over the last 200 ns | -0.2214 | -0.0039 | mV |  |
| Output common mode drift over the last 200 ns | -0.6911 | 0.0164 | mV |  |
| Differential output offset at the end of the run | -14.68 | -14.62 | mV |  |

A settled value agrees when it lies within half its band of the 3 us run's (0.5 % of the bias, 2.5 mV of a level), and a wake-up time when it is the same within a clock period. The runs took 674.04 and 976.22 CPU seconds.
