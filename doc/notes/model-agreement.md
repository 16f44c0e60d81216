# Model: fit at each corner and agreement with the transistors

The real-number model in `model/bloss.sv` reads its parameters from one file, `model.par`, which the model benches write in their run folder at each corner. Two block runs feed it:
- the front end (`benches/model/frontend.sp`): bias, buffer, track-and-hold and phase generator with the chain's wire estimates and the l1 stimulus at the top code, rank 2 loaded by 0.2 pF a side for the VGA's input pair and by the VGA's bias diode,
- the VGA alone at all eight codes in one deck (`benches/model/vga.sp`), each copy with its own bias, driven through 1 kOhm and 1 pF at the rank-2 level of the front-end run. An AC sweep from 1 kHz to the IF gives the mid-band gain, the offset servo's corner and the pole, a transient of two IF periods gives the harmonics at the IF, and one DC sweep up from zero with the servos held gives the transfer curves (note 'Model: the offset servo's high-pass').

The model bench then runs the transistor chain (the l1 deck at code 7) on its own, as the reference for the agreement figure. The front-end and chain runs cover 8 clock periods after 6 of settling (`doc/runs/model-cost.md`). The first cut fitted the front end from the chain run itself, which made the model's path to the VGA input exact by construction, so the agreement tested only the VGA fit and the hold. The front end now has its own run, and the agreement covers the whole model.

model_sfdr fits the model in the same way and runs no transistor chain, so the model's own top-code gain row (model_gain) and its planted fault are on that bench.

| Parameter | Fitted from | tt |
|---|---|---|
| buffer_gain | buffer output over rfp minus rfn in rank 1's hold, times the tank's lift of the input in track | 0.842 |
| track_pole | C1 tracking, over the input in track and the buffer gain, as a one-pole magnitude | 4.92 GHz |
| hold_gain | C1 read as p2b rises (the rank-2 copy) over the tracked C1 amplitude | 1.045 |
| rank2_gain | rank-2 reads over the C1 copy reads | 0.952 |
| rank2_offset | mean of the rank-2 reads | 0.29 mV |
| sample_delay, transfer_delay | p1 falling after the clock falls, p2b falling after p1 falls | 0.28 ns, 0.69 ns |
| vga_gain, vga_pole | mid-band gain of the AC sweep, and the one-pole corner that gives the gain at 15.42 MHz, with the servo's high-pass taken out | 41.9, 54.0 MHz at code 7 |
| vga_cubic, vga_quintic | third and fifth harmonics of the transient at the IF, with the code's pole and excess phase taken out (note 'Model: the VGA's transfer and its odd terms') | |
| vga_limit | input of 1.5 dB compression of the DC transfer, cut back to where the stage stops rising | |
| vga_offset | transfer at zero input, servos held at their operating point | |
| vga_highpass | the offset servo's corner from the same AC sweep (note 'Model: the offset servo's high-pass') | 41.2 kHz at code 7 |

Every gain is referred to rfp minus rfn over the whole window of the front-end run, as the l1 gain is, and every tone is fitted on a uniform 10 ps grid. The tt column of the front end is from the first cut's fit on the chain run, and that of the VGA from the tt run on 1ba060a.

## What failed

The plan took the buffer gain from bp minus bn over rfp minus rfn in rank 1's track windows, and the track pole from the rank-1 held samples over that gain. At tt the held samples came out 5 % above the buffer's tracked output, a one-pole magnitude of 1.05, which no pole can give. Two effects add up:
- C1 is not still in hold. The carrier reaches it through the open switch and the bootstrap at 7 % of the buffer's amplitude, and rank 2 copies C1 at the end of p2. At tt the C1 level at the copy is 4.5 % above the tracked amplitude, and it moves by about 1 % when the read moves by 0.2 ns.
- The tank's amplitude at rfp minus rfn is 2.5 % higher in track than in hold (9.96 and 9.72 mV at tt), because the buffer's input load changes with the switch.

The first tone fits also ran on the solver's own time points, which crowd at the clock edges. They put the input at 9.835 mV, where l1's fit on its linearized record gives 9.807 mV.

## Fix

The buffer gain is now taken in hold, where the buffer drives no C1, and the track pole from the tracked C1 over it, so the pole is that of the buffer's output resistance, the switch and C1, as the design notes define it. The held level at the copy has its own ratio, hold_gain. Rank 2's gain is taken from the copy reads. The product of the four is the rank-2 read amplitude over the input amplitude of the front-end run.

## Results

| Corner | Model, top code | Transistors (chain) | Error | Model offset | Chain offset |
|---|---|---|---|---|---|
| tt | 29.144 dB | 29.072 dB | 0.072 dB | 10.35 mV | 10.11 mV |
| ss_cold | 27.971 dB | 27.931 dB | 0.040 dB | 9.14 mV | 11.09 mV |
| ss_hot | 28.332 dB | 28.258 dB | 0.074 dB | 9.43 mV | 9.54 mV |
| ff_cold | 29.333 dB | 29.279 dB | 0.054 dB | 11.59 mV | 10.44 mV |
| ff_hot | 29.549 dB | 29.516 dB | 0.032 dB | 12.14 mV | 9.09 mV |

| Corner | buffer_gain | track_pole | hold_gain | rank2_gain | VGA pole, code 7 | c3, code 0 | c3, code 7 |
|---|---|---|---|---|---|---|---|
| tt | -1.50 dB | 4.92 GHz | +0.38 dB | -0.42 dB | 54.0 MHz | -0.56 per V^2 | -71.2 per V^2 |
| ss_cold | -1.47 dB | 2.24 GHz | +1.38 dB | -0.46 dB | 49.4 MHz | -1.04 per V^2 | -90.5 per V^2 |
| ss_hot | -1.65 dB | 3.51 GHz | +0.53 dB | -0.51 dB | 50.9 MHz | +0.30 per V^2 | -119.7 per V^2 |
| ff_cold | -1.38 dB | 6.00 GHz | +0.31 dB | -0.41 dB | 54.7 MHz | -1.02 per V^2 | -57.6 per V^2 |
| ff_hot | -1.54 dB | 6.84 GHz | +0.27 dB | -0.43 dB | 56.9 MHz | -0.23 per V^2 | -89.9 per V^2 |

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model SFDR at L1, 4096 reads (stretch, at least 50 dB) | 58.83 dB | 56.14 dB | 57.77 dB | 55.05 dB | 58.31 dB |
| Model top-code gain, model_sfdr (model_gain, at least 24 dB) | 29.14 dB | 27.97 dB | 28.33 dB | 29.33 dB | 29.55 dB |

The output offsets are means over the window, 8 clock periods after the operating point, where the offset that the clocked ranks add has not yet decayed with the servo's corner (note 'Model: the offset servo's high-pass').

At ss_cold the split is the least physical: the track pole falls to 2.24 GHz and the held level stands 1.4 dB above the tracked one. Only the product of the four front-end gains reaches the model's output. The front end without the VGA gives each front-end gain within 0.003 dB of its fit inside the chain run at tt, so the 0.2 pF that stands for the VGA's input moves nothing that the agreement can see. With the odd terms from the IF, the model's SFDR meets the stretch row at every corner, where with the DC curve it gave 47.1 dB at ss_cold (note 'Model: the VGA's transfer and its odd terms').

The model's 1 dB compression point comes from its own VGA stage, referred to rfp minus rfn. Its cubic term is fitted at the level of the SFDR rows and its limit is where the DC curve is 1.5 dB compressed, so the point is an extrapolation beyond the fitted level. At ss_hot the third harmonic of code 0 has a small in-phase part of the expanding sign, so the model compresses there only near its limit (1225 mV). The model leaves out the compression of the buffer and the track-and-hold.

With the VGA's loads at half length (the planted fault of model_gain), model_sfdr gives a top-code gain of 23.29 dB at ss_cold, under the row's 24 dB, by 0.71 dB. Before the VGA's rework for L2C it gave 20.96 dB (commit 707ed30).

## Runs

The tables come from `signoff sim signoff/bloss.toml model` and `model_sfdr` at each corner on commit 1ba060a (tt and ss_cold one bench at a time, the other three corners with `--corner ss_hot,ff_cold,ff_hot -j 2`), track-and-hold extracted, other blocks schematic. The fault's figure comes from `signoff sim signoff/bloss.toml model_sfdr --corner ss_cold` on a copy of 1ba060a with `tests/faults/vga_load_length.patch` applied. Before the VGA's servo and its rework for L2C, on commit 707ed30, the model agreed within 0.072 dB at every corner, with its top-code gain from 25.66 dB (ss_cold) to 27.49 dB (ff_hot). The first cut's figures, with the front end fitted from the chain run, came from `signoff sim` of the model bench at each corner on the tree of commit 847c3fb with the model files added, and agreed within 0.10 dB. The release run on 671ea3d, with the odd terms from the DC curve and windows of 16 periods, agreed within 0.09 dB.
