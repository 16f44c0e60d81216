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

The figures below are the worst case over the five corners (tt; ss at 1.08 V and -40 or 105 C; ff at 1.32 V and -40 or 105 C) of `signoff run signoff/bloss.toml` and `signoff run signoff/bloss_th.toml` in the check on a clean clone of commit 133d231 (`.ci/run` with an empty HOME, 8 cores). Every row runs with the track-and-hold as drawn and extracted, and with the buffer, phase generator, VGA and bias as schematics with estimated wire loads. signoff labels the chain's rows "schematic" because four of its five blocks are. Per-corner tables are in `doc/results.md`, and the budgets behind them in `doc/design.md`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| IF from the L1 carrier | 15.32 to 15.52 MHz | 15.420 MHz | ss_cold | met |
| Conversion gain, top code | at least 24 dB | 25.6 dB | ss_cold | met |
| Conversion gain, lowest code | at most 6 dB | 3.4 dB | ff_cold | met |
| Top-code spread from typical (26.8 dB) | within 2 dB | 1.2 dB | ss_cold | met |
| Top-code gain, mismatch less typical | within 2 dB | +0.23 dB | tt, 16 samples | met |
| SFDR, 100 mV, code 0, 128 samples | at least 40 dB | 53.0 dB | ss_cold | met |
| Input noise at 105 C, folded .noise estimate | at most 70 nV/rtHz | 54.4 nV/rtHz | ff | met |
| Input noise, stretch | at most 50 nV/rtHz | 54.4 nV/rtHz | ff | missed (stretch) |
| Power | at most 15 mW at tt | 11.3 mW | tt | met |
| CMFB phase margin | at least 45 deg | 68 deg | ff_cold | met |
| Bias current after a 1 us or 100 us ramp | at least 5 uA | 13.2 uA | ss_cold | met |
| Top-code gain with the 3-sigma offset at the VGA input | at least 24 dB | 25.5 dB at 11 mV | ss_cold | met (own row, now at 14 mV) |
| Rank-2 level, mean over the window | 0.7 to 0.9 V | 0.777 and 0.826 V | ff_cold, ss_cold | met (own row) |
| Largest gate-source or gate-drain voltage, bootstrap and rank-1 switch | at most 1.65 V | 1.351 V | ff_cold | met (own rows) |
| Track-and-hold alone, SFDR of the rank-2 output | at least 40 dB | 56.6 dB | ss_hot | met (its own configuration) |
| Track-and-hold layout, DRC and LVS | no error, a match | none, 49 devices and 11 ports | | met |
| Phase order of the phase generator | 0 periods | | | pending, no bench yet |
| Model agreement | within 0.5 dB | | | pending, no model yet |

The gain is the 15.42 MHz component of the continuous output over the amplitude at rfp minus rfn, so it includes the loss of the zero-order hold. The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench sums the .noise density of the tracking path over its aliases and adds kT/C of both ranks.

The offset row's 3-sigma offset comes from the tt mismatch run. On 133d231 its output offsets spread by 145 mV, 4.6 mV at the VGA input, so the row now applies 14 mV in each polarity (11 mV on the first circuit, whose run gave 115 mV). At 14 mV the check on a clean clone of 50fd84f (same circuits, track-and-hold extracted) gives 24.9 dB at ss_hot and 25.4 dB at ss_cold. With the offset, the VGA output sink and cascode still leave saturation at the swing's peak at ss_hot (and the sink at ss_cold at 14 mV), which stays on the pending list.

The track-and-hold is drawn by `layout/bloss_th.tcl` (32,422 um², 818 fF of extracted wiring, picture in `doc/layout_th.png`). Magic extracts each finger of a generated transistor as its own device, and `make layout` joins the fingers of each device into one instance before simulation. That netlist is the same circuit and ran about 1.8 times faster in one l1 run at tt on an early draft of the layout (5 min 21 s with the fingers apart, 2 min 57 s joined). signoff checks that it matches the schematic and holds Magic's wiring capacitance.

The shortest bench of each block was also run outside CI at the crossings of the ranges: ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, and ss with bcs passives and ff with wcs passives at both temperatures. The record is `doc/runs/crossings.md` (commit de599de, schematic), and every row is met there. The rank-2 level had missed at the first two of these (0.693 and 0.901 V) until the buffer's level was mended, so two own rows keep those cases in CI, at ff_hot with 1.08 V and at ss_cold with 1.32 V. The check on 50fd84f gives 0.733 and 0.874 V there, extracted.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending` |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, their corner libraries and Magic generators |
| Magic | the track-and-hold's layout script, its GDS and its extraction |
| KLayout, and its Python module under `$PYTHON_EXE` | the rppd's EXTBlock layer in the GDS, the layout picture, and (through signoff) DRC |
| netgen | LVS, through signoff |
| Tcl 8.6 with tcllib and tcltest | the measurement scripts, the error budget, the finger merge and their tests |
| Icarus Verilog 13 and Verilator 5 | the real-number model, built and run by the model benches (Verilator through g++) |
| GNU make | the targets below |
| gnuplot | the datasheet's plots (`make plots`), not run by CI |

## Use

The main job, the whole chain at the typical corner, printing gain and IF (CORNER and CODE may be set). It needs the layout, so run `make layout` first:

```
make layout
make l1
```

`make l1` exits 0 when the chain ran and printed gain_db and if_mhz, and non-zero when either is missing. `signoff sim` also judges every l1 row at the code it is given, so at code 7 its table shows gain_low as missed, which is expected.

The whole check that CI runs, the measurement tests, the layout, and then sign-off on both configurations in `signoff/` side by side, ending with a line `N passed, N failed`:

```
make check
```

CI runs `.ci/run`, which installs Tcl, tcllib and make from Debian and then runs `make check`. On 8 cores the check took 34 minutes (the check on a clean clone of commit 133d231, 240 CPU minutes, with the 128-sample runs of both configurations as the longest paths). It ends with SIGNOFF OPEN for the chain, because the phase generator's bench and the model are still pending, and with SIGNOFF PASS for the track-and-hold.

Runs too long for CI are make targets whose records are kept in `doc/runs/`: `make crossings` (the shortest benches at the crossings of the corner ranges), `make convergence` (sfdr and l1 with a tolerance ten times tighter and half the time step), `make l1-ss-hot` and `make vga-code0-ff-cold`. `make layout-picture` redraws `doc/layout_th.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file: `bloss` (top), `bloss_bias`, `bloss_buf`, `bloss_th`, `bloss_clk`, `bloss_vga` |
| `benches/` | ngspice decks, their Tcl post scripts, the mismatch and model commands, and `design/` for runs outside CI |
| `model/` | the real-number SystemVerilog model of the chain and its testbench |
| `budget/` | the error budget in Tcl, its parameter file and its notes |
| `layout/` | the Magic Tcl script of the track-and-hold, the GDS fix, the finger merge and the picture generator |
| `signoff/` | the copies of the locked limits, the two configurations, and the pending list |
| `tests/` | tcltest suites, `cases/`, and `faults/` with the planted faults |
| `doc/` | the datasheet and its plots, the design review, design notes, and the records of runs outside CI |
