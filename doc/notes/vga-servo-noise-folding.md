# VGA servo: noise of its folding units

Seven units of each folding source (140 um a side) exist only to carry half of the servo's injection tail. They are now their own instances (xfold_servo_p, xfold_servo_n), and the noise deck adds their output noise to the servo's share. At 105 C and tt the servo then added 1.28 nV/rtHz at the L1 IF and 1.62 nV/rtHz at the L2C IF, against 1 nV/rtHz, where the servo's own devices alone gave 0.65. The L2C figure is higher because the hold's sinc is weaker at 27.6 MHz. The 350 Ohm degeneration that the injection tail's headroom needed (note 'VGA servo: the injection tail left saturation at ss_hot') raised them a little more:

| Servo noise at 105 C (nV/rtHz) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| L1, 15.42 MHz IF | 1.32 | 1.46 | 1.46 | 1.19 | 1.19 |
| L2C, 27.6 MHz IF | 1.66 | 1.83 | 1.83 | 1.50 | 1.50 |

The chain's total stays at 52.8 to 53.4 nV/rtHz at L1 and 51.2 to 52.5 at L2C.

The units carry about 163 uA each side at a gm/Id near 10, so their drain noise current is close to that of the injection pair itself. A lower gm at the same current needs a larger overdrive, which the folding sources cannot spare (they keep 80 to 160 mV over saturation at the slow corners), and a smaller injection tail would shorten the servo's range, which is already short at ss_hot. The row stays open on the pending list.

## Runs

`signoff sim signoff/bloss.toml noise --corner tt --at temp=105` and the same with `--at fin=1227.6e6 --at ctank=7.8p`, track-and-hold extracted, VGA schematic, on 9c88279 and, for the table, on the commit after it.
