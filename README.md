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

The figures below are the worst case over the five corners (tt; ss at 1.08 V and -40 or 105 C; ff at 1.32 V and -40 or 105 C) of the release run, `signoff run --release` of `signoff/bloss.toml` and `signoff/bloss_th.toml` on commit 671ea3d (8 cores). Every row runs with the track-and-hold as drawn and extracted, and with the buffer, phase generator, VGA and bias as schematics with estimated wire loads. signoff labels the chain's rows "schematic" because four of its five blocks are. Per-corner tables are in `doc/results.md`, the datasheet in `doc/datasheet.md`, and the budgets behind them in `doc/design.md` and `budget/`.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| IF from the L1 carrier | 15.32 to 15.52 MHz | 15.421 MHz | ff_hot | transistors | met |
| Conversion gain, top code | at least 24 dB | 25.6 dB | ss_cold | transistors | met |
| Conversion gain, lowest code | at most 6 dB | 3.4 dB | ff_cold | transistors | met |
| Top-code spread from typical (26.8 dB) | within 2 dB | 1.2 dB | ss_cold | transistors | met |
| Top-code gain, mismatch less typical | within 2 dB | +0.23 dB | tt, 16 samples | transistors | met |
| SFDR, 100 mV, code 0, 128 samples | at least 40 dB | 53.0 dB | ss_cold | transistors | met |
| Input noise at 105 C | at most 70 nV/rtHz | 54.4 nV/rtHz | ff | estimate | met |
| Input noise, stretch | at most 50 nV/rtHz | 54.4 nV/rtHz | ff | estimate | missed (stretch) |
| Power | at most 15 mW at tt | 11.3 mW | tt | transistors | met |
| CMFB phase margin | at least 45 deg | 68 deg | ff_cold | transistors | met |
| Bias current after a 1 us or 100 us ramp | at least 5 uA | 13.2 uA | ss_cold | transistors | met |
| Phase order, periods of 16 with the ranks on together or a phase missing | 0 | 0 | every corner | transistors | met |
| Model's top-code gain less the transistors' | within 0.5 dB | 0.09 dB | ss_cold | model | met |
| Model SFDR, 4096 samples, 2 ps rms jitter | at least 50 dB | 47.1 dB | ss_cold | model | missed (stretch) |
| Model's top-code gain | at least 24 dB | 25.7 dB | ss_cold | model | met (own row) |
| Top-code gain with the 3-sigma offset (14 mV) at the VGA input | at least 24 dB | 24.9 dB | ss_hot | transistors | met (own row) |
| Rank-2 level, mean over the window | 0.7 to 0.9 V | 0.777 and 0.826 V | ff_cold, ss_cold | transistors | met (own row) |
| Rank-2 level at the crossings of supply and temperature | 0.7 to 0.9 V | 0.733 and 0.874 V | ff_hot at 1.08 V, ss_cold at 1.32 V | transistors | met (own rows) |
| Largest gate-source or gate-drain voltage, bootstrap and rank-1 switch | at most 1.65 V | 1.351 V | ff_cold | transistors | met (own rows) |
| Phase gaps at half the supply, both edges | at least 0.3 ns | 0.48 ns | ff_cold | transistors | met (own rows) |
| Track-and-hold alone, SFDR of the rank-2 output | at least 40 dB | 56.6 dB | ss_hot | transistors | met (its own configuration) |
| Track-and-hold layout, DRC and LVS | no error, a match | none, 49 devices and 11 ports | | layout | met |

The gain is the 15.42 MHz component of the continuous output over the amplitude at rfp minus rfn, so it includes the loss of the zero-order hold. The noise figure is an estimate: ngspice has no periodic noise analysis, so the bench sums the .noise density of the tracking path over its aliases and adds kT/C of both ranks.

The offset row's 3-sigma offset comes from the tt mismatch run, whose output offsets spread by 145 mV at code 7, 14 mV at the VGA input. With that offset the gain holds (24.9 dB at ss_hot), but the VGA output sink and cascode leave saturation at the swing's peak at ss_hot (and the sink at ss_cold), which stays on the pending list. The next stage must be AC-coupled or cancel the offset (`doc/datasheet.md`).

The real-number model (`model/bloss.sv`) is fitted at each corner from the model bench's own runs of the front end and of the VGA, and runs in Icarus and Verilator, which must agree. Its top-code gain is within 0.09 dB of the transistor chain at every corner. The planted faults are all caught in the release run: the bias core's degeneration resistor ten times too long (bias_startup), the VGA's loads at half length (the model's gain), the phase generator's rank-2 phases swapped at its pins (phase_order), and two C1 units left with floating top plates in the layout (LVS).

There is no synthesised logic in the design. The only logic is the phase generator, built from transistors, and the gain code is three static pins, so there is no RTL, no reset test and no place-and-route flow. The model is a verification view, not a design source.

The release run, `signoff run --release` on commit 671ea3d, ends with SIGNOFF PASS for both configurations: every locked and own row met at every corner, DRC, LVS and extraction of the track-and-hold, and all four planted faults caught. The two stretch rows are printed as missed and gate nothing (input noise 54.4 against 50 nV/rtHz, the model's SFDR 47.1 against 50 dB at ss_cold). `signoff/pending` keeps them with their figures, and vga_offset_headroom, the output stage's room with the 3-sigma offset, which three recorded attempts did not close.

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

CI runs `.ci/run`, which installs Tcl, tcllib and make from Debian, checks that the tools of the machine are there (ngspice, Magic, netgen, KLayout, Icarus, Verilator, g++, signoff and the kit), and then runs `make check`. The release run took 72 minutes on 8 cores with the two configurations side by side (the chain's rows 48 minutes at -j 6, its faults 22 minutes, and the track-and-hold's configuration, with its DRC and its five 128-sample runs at -j 2, 62 minutes), so the check runs for about an hour, over the 30 minutes that CI aims at. The model benches and the model's fault added most of that, because each model run simulates the front end, the VGA and the transistor chain at its corner.

The error budget prints its noise breakdown, the jitter-limited SNR at L1 and L2C, the gain line-up and the power of each block against the limits:

```
make budget
```

Runs too long for CI are make targets whose records are kept in `doc/runs/`: `make crossings` (the shortest benches at the crossings of the corner ranges), `make convergence` (sfdr and l1 with a tolerance ten times tighter and half the time step), `make codes` (the gain at every code and corner), `make budget-runs` (the noise data and power split behind the budget), `make l1-ss-hot` and `make vga-code0-ff-cold`. `make plots` redraws the datasheet's plots from the last whole sign-off run and `make codes` (it needs gnuplot), and `make layout-picture` redraws `doc/layout_th.png`.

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
