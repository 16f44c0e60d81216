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

Every figure below is from the schematic (no layout is drawn yet), with the kit's corner models.

RESULTS_TABLE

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

The whole check that CI runs, the measurement tests and then sign-off on every configuration in `signoff/`, ending with a line `N passed, N failed`:

```
make check
```

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: `bloss` (top), `bloss_bias`, `bloss_buf`, `bloss_th`, `bloss_clk`, `bloss_vga` |
| `benches/` | ngspice decks, their Tcl post scripts, the mismatch command, and `design/` for runs outside CI |
| `signoff/` | the copy of the locked limits, the configuration, and the pending list |
| `tests/` | tcltest suites, `cases/` |
| `doc/` | the design review, design notes, and the records of runs outside CI |
