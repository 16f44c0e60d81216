# Bloss

Bloss is a subsampling downconverter for the L1 channel of a GNSS receiver on IHP SG13G2. It sits after the LNA and SAW filter, samples the 1575.42 MHz carrier with a 60 MHz clock, and delivers the carrier as a 15.42 MHz differential IF with at least 24 dB of conversion gain. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C.

```
               +-----------+   +------------------ bloss_th ------------------+   +-----------+
  rfp, rfn --->| bloss_buf |-->| rank 1               rank 2                  |-->| bloss_vga |--> ifp, ifn
  (tank in     | NMOS SF   |   | bootstrapped NMOS -> body-tied PMOS SF,      |   | folded    |    0.5 pF
   the bench)  +-----^-----+   | switch, C1, 0.3 V    PMOS switch, C2, 0.8 V  |   | cascode   |    a side
                     |         +-------^--------------------^-----------------+   +-^------^--+
                     |                 | p1, p1b            | p2b                   |      |
  clk ---------------+--------> bloss_clk ------------------+             g2 g1 g0 -+      |
                bloss_bias -- ibuf, ith, ivga --------------------------------------------+
```

Rank 1 tracks the carrier through a bootstrapped NMOS switch near 0.3 V. Rank 2 copies each held sample through body-tied PMOS followers during rank 1's hold, so the VGA never sees the RF and the output is a clean zero-order hold near 0.8 V. The VGA's triode degeneration takes its gate drive from a replica of the input pair, so the gain follows the constant-gm bias and not mobility or supply.

## Results

The figures below are the worst case over the five corners (tt; ss at 1.08 V and -40 or 105 C; ff at 1.32 V and -40 or 105 C) of `signoff run signoff/bloss.toml` in CI's check on commit 1b03961, all on the schematic. Per-corner tables are in `doc/results.md`, and the budgets behind them in `doc/design.md`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| IF from the L1 carrier | 15.32 to 15.52 MHz | 15.418 MHz | ss_cold | met |
| Conversion gain, top code | at least 24 dB | 25.4 dB | ss_cold | met |
| Conversion gain, lowest code | at most 6 dB | 3.5 dB | ff_cold | met |
| Top-code spread from typical (27.0 dB) | within 2 dB | 1.6 dB | ss_cold | met |
| Top-code gain, mismatch less typical | within 2 dB | +0.29 dB | tt, 16 samples | met |
| SFDR, 100 mV, code 0, 128 samples | at least 40 dB | 52.8 dB | ss_cold | met |
| Input noise at 105 C, folded .noise estimate | at most 70 nV/rtHz | 55.8 nV/rtHz | ff | met |
| Input noise, stretch | at most 50 nV/rtHz | 55.8 nV/rtHz | ff | missed (stretch) |
| Power | at most 15 mW at tt | 11.5 mW | tt | met |
| CMFB phase margin | at least 45 deg | 97 deg | ff_hot | met |
| Bias current after a 1 us or 100 us ramp | at least 5 uA | 13.2 uA | ss_cold | met |
| Top-code gain with 11 mV offset at the VGA input | at least 24 dB | 25.3 dB | ss_hot | met (own row) |
| Model agreement | within 0.5 dB | | | pending, no model yet |

The gain is the 15.42 MHz component of the continuous output over the amplitude at rfp minus rfn, so it includes the loss of the zero-order hold. The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench sums the .noise density of the tracking path over its aliases and adds kT/C of both ranks. What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending` |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd and their corner libraries |
| Tcl 8.6 with tcllib and tcltest | the measurement scripts and their tests |
| GNU make | the targets below |

## Use

The main job, the whole chain at the typical corner, printing gain and IF (CORNER and CODE may be set):

```
make l1
```

`signoff sim` judges every l1 row at the code it is given, so at code 7 it reports gain_low as missed and exits with status 1. The printed gain_db and if_mhz are the figures to read.

The whole check that CI runs, the measurement tests and then sign-off on every configuration in `signoff/`, ending with a line `N passed, N failed`:

```
make check
```

CI runs `.ci/run`, which installs Tcl and tcllib from Debian and then runs `make check`. On 8 cores the check took 23 minutes (the CI check on commit 1b03961, 140 CPU minutes, with the 128-sample SFDR runs as the longest path). It ends with SIGNOFF OPEN, because the model and its agreement row are still pending.

Runs too long for CI are make targets whose records are kept in `doc/runs/`: `make convergence` (sfdr and l1 with a tolerance ten times tighter and half the time step), `make l1-ss-hot` and `make vga-code0-ff-cold`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: `bloss` (top), `bloss_bias`, `bloss_buf`, `bloss_th`, `bloss_clk`, `bloss_vga` |
| `benches/` | ngspice decks, their Tcl post scripts, the mismatch command, and `design/` for runs outside CI |
| `signoff/` | the copy of the locked limits, the configuration, and the pending list |
| `tests/` | tcltest suites, `cases/` |
| `doc/` | the design review, design notes, and the records of runs outside CI |
