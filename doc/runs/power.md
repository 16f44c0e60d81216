# Power of each block at tt

The l1 bench reads the supply power of the whole chain. The design deck `benches/design/power.sp` runs the same stimulus (the L1 carrier at 10 mV peak, code 7, the 60 MHz clock) with every block's vdd through its own 0 V source, so that the split can be read from one run. The blocks and wire loads are those of `circuits/bloss.spice`, with the track-and-hold as drawn and extracted (fingers joined by `make layout`) and the other four blocks as schematics. Each figure is the mean over the same 16 clock periods that l1 uses.

Command, `make budget-runs` on commit b99508d, with the VGA reworked for L2C and its offset servo (`benches/design/budget.toml`):

```
signoff sim benches/design/budget.toml power --corner tt --out build/budget/power_tt
```

| Block | Power | Current at 1.2 V |
|---|---|---|
| Buffer | 7.450 mW | 6.21 mA |
| VGA | 3.972 mW | 3.31 mA |
| Track-and-hold | 1.039 mW | 0.87 mA |
| Bias | 0.102 mW | 0.08 mA |
| Phase generator | 0.073 mW | 0.06 mA |
| Sum of the blocks | 12.636 mW | 10.53 mA |

The supply source of the same run reads 12.636 mW, and the l1 bench gave 12.63 mW at tt in the whole check on 01611b0. Each block's figure includes the bias current that it draws from its own vdd, so the 20 uA of ith counts in the track-and-hold and those of ibuf and ivga in the bias. The code pins and the clock are driven by bench sources and are not in any figure.

