# Bloss

Bloss is a subsampling downconverter for GNSS receivers on IHP SG13G2. It sits after the LNA and SAW filter and samples the carrier with a 60 MHz clock: the GPS L1 carrier (1575.42 MHz) lands at a 15.42 MHz IF, and the L2C carrier (1227.6 MHz) at 27.6 MHz, each with at least 24 dB of conversion gain into a differential held output. Only the tank before the IP is retuned between the bands. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C.

```
               +-----------+   +------------------ bloss_th ------------------+   +-----------+
  rfp, rfn --->| bloss_buf |-->| rank 1               rank 2                  |-->| bloss_vga |--> ifp, ifn
  (tank in     | NMOS SF   |   | bootstrapped NMOS -> body-tied PMOS SF,      |   | folded    |    0.5 pF
   the bench)  +-----^-----+   | switch, C1, 0.3 V    PMOS switch, C2, 0.8 V  |   | cascode,  |    a side
                     |         +-------^--------------------^-----------------+   | servo     |
                     |                 | p1, p1b            | p2b                 +-^------^--+
  clk ---------------+--------> bloss_clk ------------------+             g2 g1 g0 -+      |
  en ------ to every block      bloss_bias -- ibuf, ith, ivga -----------------------------+
```

Rank 1 tracks the carrier through a bootstrapped NMOS switch near 0.3 V. Rank 2 copies each held sample through body-tied PMOS followers during rank 1's hold, so the VGA never sees the RF and the output is a clean zero-order hold near 0.8 V. The VGA's triode degeneration takes its gate drive from a replica of the input pair, so the gain follows the constant-gm bias and not mobility or supply. A gm-C servo inside the VGA senses its differential output and steers a small pair on the fold nodes, so the output offset falls to the servo's own and the IF response gains a high-pass corner near 100 kHz. For about 1.5 us after en rises, at power-on and after a code change, a wider integrator pair with its own tail takes the servo to its balance, so that, once the supply is up, the output offset settles within microseconds from any state. With en tied to the supply ramp, the offset fails its 3 us wake-up at ss_cold, so en should rise after the supply has settled.

The en pin powers the IP down. With en low the bias core is off with its start-up held off, the buffer's inputs are pulled to vss, both phases are held low whatever clk does, the VGA's and the servo's reference dividers are opened and the servo's integrator keeps its state, so that the IP draws only leakage.

## Results

The figures below are the worst case over the five corners (tt; ss at 1.08 V and -40 or 105 C; ff at 1.32 V and -40 or 105 C) of the check that CI runs (`.ci/run`) on a clean clone of commit a9af81c with an empty HOME, on 8 cores. Every row runs with the track-and-hold as drawn and extracted, and with the buffer, phase generator, VGA and bias as schematics with estimated wire loads. signoff labels the chain's rows "schematic" because four of its five blocks are. That check did not pass. The model benches lost the operating point of their VGA deck at ss_cold, so the model's rows had no figure there, and three planted faults (servo polarity, logic, power-down) were not counted as caught, because their benches' operating points failed at ss_cold with the fault applied. The fixes (doc/notes/model-vga-operating-point.md, doc/notes/bench-fault-operating-points.md) were run at ss_cold alone with `signoff sim`, with and without each fault, and the model's figures from those runs are marked. The same check on a clean clone of 9893350, with the circuits of a9af81c and the benches' shunts of those notes, passed (231 passed, 0 failed): the model's rows had their figures at ss_cold and every planted fault was caught. Every figure of the table below reads the same there to the digits shown, except the servo's 3-sigma offset (11.4 mV, cause not traced) and the powered-down supply current (6.71 uA at ff_hot, which now holds the powerdown bench's shunt current). Per-corner tables of the check on 643cbd6, before this step, are in `doc/results.md`, the datasheet in `doc/datasheet.md`, and the budgets behind them in `doc/design.md` and `budget/`.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| IF from the L1 carrier | 15.32 to 15.52 MHz | 15.417 to 15.424 MHz | every corner | transistors | met |
| Conversion gain, top code | at least 24 dB | 27.72 dB | ss_cold | transistors | met |
| Conversion gain, lowest code | at most 6 dB | 4.11 dB | ff_cold | transistors | met |
| Top-code spread from typical (28.99 dB) | within 2 dB | 1.28 dB | ss_cold | transistors | met |
| Top-code gain, mismatch less typical | within 2 dB | -0.25 dB | tt, 16 samples | transistors | met |
| SFDR, 100 mV, code 0, 128 samples | at least 40 dB | 53.4 dB | ff_cold | transistors | met |
| Input noise at 105 C | at most 70 nV/rtHz | 46.0 nV/rtHz | ff | estimate | met |
| Input noise, stretch | at most 50 nV/rtHz | 46.0 nV/rtHz | ff | estimate | met (stretch) |
| Power | at most 15 mW at tt | 12.48 mW | tt | transistors | met |
| CMFB phase margin | at least 45 deg | 89.0 deg | ff_cold | transistors | met |
| Bias current after a 1 us or 100 us ramp | at least 5 uA | 13.0 uA | ss_cold | transistors | met |
| Phase order, periods of 16 with the ranks on together or a phase missing | 0 | 0 | every corner | transistors | met |
| Model's top-code gain less the transistors' | within 0.5 dB | 0.136 dB (0.111 at ss_cold, sim on cb22569) | tt | model | met |
| Model SFDR, 4096 samples, 2 ps rms jitter | at least 50 dB | 53.9 dB (55.45 at ss_cold, sim on cb22569) | ff_cold | model | met (stretch) |
| Model's top-code gain | at least 24 dB | 27.82 dB (sim on cb22569) | ss_cold | model | met (own row) |
| L2C: IF from the L2C carrier | 27.5 to 27.7 MHz | 27.598 to 27.605 MHz | every corner | transistors | met (own row) |
| L2C: conversion gain, top code | at least 24 dB | 24.66 dB | ss_cold | transistors | met (own row) |
| L2C: SFDR, 100 mV, code 0, 128 samples at 1227.65625 MHz | at least 40 dB | 48.2 dB | ss_cold | transistors | met (own row) |
| L2C: input noise at 27.6 MHz, 105 C | at most 70 nV/rtHz | 45.3 nV/rtHz | ff | estimate | met (own row) |
| L2C: model SFDR, 4096 samples, 2 ps rms jitter | at least 40 dB | 52.33 dB (sim on cb22569) | ss_cold | model | met (own row) |
| Power within the second phase's budget | at most 13.5 mW at tt | 12.48 mW | tt | transistors | met (own row) |
| Servo: 3-sigma output offset, code 7, 16 samples | at most 30 mV | 11.1 mV | tt | transistors | met (own row) |
| Servo: loop phase margin, and in acquisition | at least 60 deg | 86.2 and 70.6 deg | ff_cold | transistors | met (own rows) |
| Servo: loop gain at 1 Hz | at least 40 dB | 42.9 dB | ss_hot | transistors | met (own row) |
| Servo: high-pass corner of the IF response, codes 0 and 7 | 10 to 300 kHz | 63.7 to 151.5 kHz | ss_hot, ff_cold | transistors | met (own row) |
| Servo: input noise it adds at the IF, 105 C, L1 and L2C | at most 1 nV/rtHz | 1.48 and 1.88 nV/rtHz | ss | estimate | missed, pending (own rows) |
| Servo: output offset within 30 mV after en rises, en rising after the supply has settled, vint at either rail, +-14 mV | at most 3 us | 1.80 us | ss_cold | transistors | met (own row); fails at ss_cold with en on the supply ramp |
| Servo: output offset within 30 mV after a code step from 0 to 7, +-14 mV | at most 3 us | 0.32 us | ss_cold | transistors | met (own row) |
| Supply current with en low, clock running | at most 10 uA | 6.50 uA | ff_hot | transistors | met (own row) |
| Wake-up: bias within 1 % | at most 3 us | 0.13 us | ss_hot | transistors | met (own row) |
| Wake-up: rank-2 level and output common mode within 5 mV | at most 3 us | 1.12 and 1.13 us; no figure at ss_cold | ff_hot, ss_hot | transistors | pending at ss_cold (own rows) |
| Bias current with en rising 10 us after a 1 us ramp | at least 5 uA | 13.0 uA | ss_cold | transistors | met (own row) |
| Top-code gain with the 3-sigma offset (14 mV) at the VGA input | at least 24 dB | 27.65 dB | ss_cold | transistors | met (own row) |
| VGA output sinks and injection tail, cascodes and folding sources, above saturation with that offset | at least 20 mV | 41.7 and 64.1 mV | ss_hot | transistors | met (own rows) |
| Rank-2 level, mean over the window | 0.7 to 0.9 V | 0.772 and 0.822 V | ff_cold, ss_cold | transistors | met (own row) |
| Rank-2 level at the crossings of supply and temperature | 0.7 to 0.9 V | 0.723 and 0.869 V | ff_hot at 1.08 V, ss_cold at 1.32 V | transistors | met (own rows) |
| Largest gate-source or gate-drain voltage, bootstrap and rank-1 switch | at most 1.65 V | 1.350 V | ff_cold | transistors | met (own rows) |
| Phase gaps at half the supply, both edges | at least 0.3 ns | 0.48 ns | ff_cold | transistors | met (own rows) |
| Track-and-hold alone, SFDR of the rank-2 output | at least 40 dB | 55.1 dB | ss_hot | transistors | met (its own configuration) |
| Track-and-hold area | at most 36,000 um² | 32,636 um² | | layout | met (its own configuration) |
| Track-and-hold layout, DRC and LVS | no error, a match | none, 49 devices and 11 ports | | layout | met |

The gains are the IF component of the continuous output over the amplitude at rfp minus rfn, so they include the loss of the zero-order hold (0.97 dB at 15.42 MHz, 3.27 dB at 27.6 MHz). The noise figures are estimates: ngspice has no periodic noise analysis, so the bench sums the .noise density of the tracking path over its aliases and adds kT/C of both ranks.

At L2C the chain loses 2.8 to 2.9 dB against L1 at the top code, most of it in the hold's sinc. The VGA was reworked for it: the input pair runs at 1.5 times its first current, the loads are 10 % shorter, and the VGA with its servo draws 3.98 mW of the chain's 12.64 mW at tt (`doc/notes/vga-l2c-gain.md`). `make l2c` records the L2C gain at every code and corner and its SFDR at the four corners that CI does not run (`doc/runs/l2c.md`), and `make codes` the same gains at L1 (`doc/runs/codes.md`).

The servo's integrator settles in every operating point, so each transient bench starts from its settled state. Its corner is far below the IF, and its loop gain, not the l1 record, takes out the offset that sampling adds once the clock runs. The mismatch bench therefore reads the settled output offset as the operating point's plus the clocked change over the servo's least DC loop gain, the bound that the own row servo_dc_gain holds (`doc/notes/vga-servo-mismatch-settling.md`).

The real-number model (`model/bloss.sv`) is fitted at each corner from the model bench's own runs of the front end and of the VGA, which give its odd terms from a transient at the IF and the servo's high-pass from an AC sweep, and runs in Icarus and Verilator, which must agree. Its top-code gain is within 0.091 dB of the transistor chain at every corner, and its L2C gain within 0.42 dB (`make model-l2c`, `doc/runs/model-l2c.md`). The model takes en too: its outputs read zero while en is low and for the wake-up time after en rises, which the model benches fit at each corner from the servo_wake bench (the longest of its two rails at -14 mV). The planted faults are the bias core's degeneration resistor ten times too long (bias_startup), the VGA's loads at half length (the model's gain, on model_sfdr, which fits the model without the transistor chain), the phase generator's rank-2 phases swapped at its pins (phase_order), the servo's sense polarity swapped (the servo's phase margin), the VGA reference divider's foot switch left out (the powered-down supply current), and two C1 units left with floating top plates in the layout (LVS).

There is no synthesised logic in the design. The only logic is the phase generator, built from transistors, and the gain code is three static pins, so there is no RTL, no reset test and no place-and-route flow. The model is a verification view, not a design source.

The track-and-hold is drawn by `layout/bloss_th.tcl` (32,636 um² against its 36,000 um² budget, with C2 at 2 pF a side, 829 fF of extracted wiring, picture in `doc/layout_th.png`). Magic extracts each finger of a generated transistor as its own device, and the layout targets join the fingers of each device into one instance before simulation. signoff checks that the joined netlist matches the schematic and holds Magic's wiring capacitance. The other four blocks are not drawn yet.

The shortest bench of each block, the servo's bench among them, was also run outside CI at the crossings of the ranges, before this step: ff at 1.08 V and 105 C, ss at 1.32 V and -40 C, and ss with bcs passives and ff with wcs passives at both temperatures (`make crossings` on commit 1f278dc, schematic, `doc/runs/crossings.md`). Every row is met there, the closest being the rank-2 level at 0.713 V (ff at 1.08 V and 105 C, code 0). Two cases of the rank-2 level stay in CI as own rows.

What is not met or not built yet is listed in `signoff/pending`, which CI prints: the wake-up of the rank-2 level and of the VGA output common mode at ss_cold, where both still drift at the end of the 2 us wake run and so have no figure; the output offset's wake-up at ss_cold with en on the supply ramp; the servo's share of the noise once its 7 folding units a side are counted (1.20 to 1.48 nV/rtHz at L1 and 1.52 to 1.88 at L2C, against 1); the servo's correction range at ss_hot (about -18 to +20 mV against the plan's +-20 mV); and the drawing of the other four blocks, which the second phase adds next.

### CI time

The check on a clean clone of 9893350 ran for 36 minutes on 8 cores, within this step's bound of 40 minutes and 300 CPU minutes: its children used 208.5 CPU minutes of user time and 1.4 of system time (the check's own `times` line). By that CPU time it would take about 105 minutes on 2 cores, under the 120 that CI allows there, with little margin. The check on a9af81c, with the same circuits, took about 100 minutes and 650 CPU minutes; bench for bench its runs took about 2.7 times as long, which was not traced further. The sfdr runs (70 minutes, 12.6 the slowest), the model benches with their fault (42), the track-and-hold's runs (35), the l1 runs (32), the 2 us wake runs (23) and the mismatch samples (18) carry it. Shortening the sfdr and th records with recorded convergence evidence, and the wake run back to about 1 us once the level loop wakes faster, are the levers left. The sfdr bench is allowed 60 minutes a run.

| Part | Bench | Runs | Minutes, all runs | Slowest run, minutes (run) |
|---|---|---|---|---|
| chain rows | clk | 5 | 1.2 | 0.3 (ss_cold) |
| chain rows | cmfb | 5 | 0.3 | 0.1 (ff_hot) |
| chain rows | code_step | 10 | 1.0 | 0.1 (ss_cold_offset_mv_-14) |
| chain rows | l1 | 21 | 31.5 | 1.7 (ff_cold_code_0) |
| chain rows | mismatch | 16 | 18.1 | 1.2 (tt_sample_8) |
| chain rows | model | 5 | 15.6 | 3.2 (ff_cold) |
| chain rows | model_sfdr | 5 | 9.4 | 2.1 (tt) |
| chain rows | noise | 10 | 2.2 | 0.3 (ss_cold_temp_105) |
| chain rows | powerdown | 5 | 1.4 | 0.3 (ss_cold) |
| chain rows | servo | 15 | 0.9 | 0.1 (ff_cold_code_7) |
| chain rows | servo_wake | 20 | 1.4 | 0.1 (ff_cold_offset_mv_-14_vint_start_0) |
| chain rows | sfdr | 6 | 70.0 | 12.6 (ff_cold) |
| chain rows | startup | 15 | 0.3 | 0.0 (ff_cold_ramp_us_100) |
| chain rows | wake | 5 | 23.2 | 4.8 (ff_cold) |
| fault_circuit_loop | startup | 10 | 0.3 | 0.1 (ff_cold_ramp_us_100) |
| fault_circuit_model | model_sfdr | 5 | 16.7 | 3.9 (tt) |
| fault_logic | clk | 5 | 1.8 | 0.4 (ff_cold) |
| fault_power_down | powerdown | 5 | 2.9 | 0.9 (tt) |
| fault_servo_polarity | servo | 5 | 0.5 | 0.2 (ss_hot_code_7) |
| track-and-hold | DRC, LVS and extraction (report's seconds) | 1 | 7.3 | 7.2 (DRC, 433.2 s) |
| track-and-hold rows | th | 5 | 35.1 | 7.5 (ff_cold) |

Each run is one ngspice thread. The minutes are `make cpu`'s, each run's length from its first file to its last, which holds its waits for a core too (nine runs shared eight cores), so the simulations' sum (234 minutes) exceeds the check's 210 CPU minutes. The DRC, LVS and extraction times are the seconds of signoff's report (433.2, 1.3 and 1.3 s). The shortest bench of each block was run at the crossings of the corner ranges on 1f278dc, before this step (`make crossings`, `doc/runs/crossings.md`), and not again with the power-down and acquisition circuits.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending` |
| ngspice 45 | every simulation, with the kit's OSDI models |
| IHP SG13G2 kit under `$PDK_ROOT` | sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, their corner libraries and Magic generators |
| Magic | the track-and-hold's layout script, its GDS and its extraction |
| KLayout, and its Python module under `$PYTHON_EXE` | the rppd's EXTBlock layer in the GDS, the layout picture, and (through signoff) DRC |
| netgen | LVS, through signoff |
| Tcl 8.6 with tcllib and tcltest | the measurement scripts, the error budget, the finger merge, the records and their tests |
| Icarus Verilog 13 and Verilator 5 | the real-number model, built and run by the model benches (Verilator through g++) |
| GNU make | the targets below |
| gnuplot | the datasheet's plots (`make plots`), not run by CI |

## Use

The main job, the whole chain at the typical corner at L1, printing gain and IF (CORNER and CODE may be set). On a fresh clone it first draws and extracts the track-and-hold:

```
make l1
```

`make l1` exits 0 when the chain ran and printed gain_db and if_mhz, and non-zero when either is missing. `signoff sim` also judges every l1 row at the code it is given, so at code 7 its table shows gain_low and the L2C rows as missed, which is expected.

The whole check that CI runs, the measurement tests, the layout, and then sign-off on both configurations in `signoff/` side by side, ending with the check's user time and a line `N passed, N failed`:

```
make check
```

CI runs `.ci/run`, which installs Tcl, tcllib and make from Debian, checks that the tools of the machine are there (ngspice, Magic, netgen, KLayout, Icarus, Verilator, g++, signoff and the kit), and then runs `make check`.

The error budget prints its noise breakdown with the servo's share, the jitter-limited SNR at L1 and L2C, the gain line-up and the power of each block against the limits:

```
make budget
```

Runs too long for CI are make targets whose records are kept in `doc/runs/`: `make l2c` (L2C at every code and corner and its SFDR outside ss_cold), `make codes` (the L1 gain at every code and corner), `make model-l2c` (the model's L2C gain against the transistors'), `make convergence` (the windows at tt and ss_cold, and sfdr and l1 with a tolerance ten times tighter and half the time step, in `convergence.md` and `tolerance.md`), `make crossings` (the shortest benches at the crossings of the corner ranges), `make budget-runs` (the noise data and power split behind the budget), `make wake-ss-hot` (the clocked chain's wake-up for 2 and 3 us at ss_hot, with the differential output offset at 3 us, in `doc/runs/wake-ss-hot.md`), `make l1-ss-hot` and `make vga-code0-ff-cold`. `make results` and `make cpu` tabulate the last whole sign-off run, `make plots` redraws the datasheet's plots from it and from `make codes` and `make l2c` (it needs gnuplot), and `make layout-picture` redraws `doc/layout_th.png`.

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
