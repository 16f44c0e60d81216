# Model: L2C

The model runs at the L2C carrier (1227.6 MHz, IF 27.6 MHz) with the same 60 MHz clock and the same parameter file as at L1. Its input is rfp minus rfn, so the tank before the IP, which is retuned for L2C (7.8 pF with the bench's 2.10 nH), does not enter it.

## SFDR at the L2C tone

model_sfdr reads the model 4096 times at a coherent tone near the L2C carrier, 100 mV at code 0 with 2 ps rms clock jitter, and prints the SFDR as sfdr_l2c_db. The IF of the carrier falls on bin 27.6 / 60 x 4096 = 1884.16. The tone sits on bin 1885, the nearest odd bin, so that its cycle count is prime to the 4096 reads and every read falls on its own phase of the tone. Bin 1884 is a multiple of four and would give only 1024 phases, each read four times. Bin 1885 puts the tone at 60 x (20 + 1885 / 4096) = 1227.6123047 MHz, its second harmonic on bin 326 and its third on bin 1559. The own row model_sfdr_l2c holds the figure to at least 40 dB at every corner. The L2C reads run in Verilator alone; the L1 reads check the two simulators against each other.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model SFDR at L2C, 4096 reads | 59.10 dB | 51.00 dB | 59.67 dB | 54.76 dB | 59.09 dB |
| Model SFDR at L1, 4096 reads | 57.67 dB | 53.84 dB | 57.76 dB | 54.29 dB | 58.32 dB |

These are from commit 707ed30, before the VGA's offset servo and its rework for L2C. On 1ba060a the L2C SFDR reads 60.00, 52.78, 59.54, 55.59 and 59.09 dB in the same order (note 'Model: the offset servo's high-pass').

## Gain at L2C against the transistors

`make model-l2c` compares the model's top-code gain at 1227.6 MHz with the l1 deck's at `--at fin=1227.6e6 --at ctank=7.8p`, code 7, at every corner (`doc/runs/model-l2c.md`). The model reads high by 0.24 to 0.59 dB, most at ss_cold, where at L1 it reads high by 0.06 dB.

The model is fitted at L1 only: the front end from a run at the L1 carrier with the L1 tank, and the VGA's pole and odd terms at 15.42 MHz. We split the error at ss_cold by hand runs with that corner's header and netlist from the record run:
- The VGA is a one-pole to 27.6 MHz. An AC run of the model's VGA deck ending at 27.6 MHz gives 25.910 at code 7, where the pole fitted at 15.42 MHz (54.7 MHz) predicts 25.917, 0.002 dB apart.
- The front end is not. The model's front-end deck at the L2C carrier with the tank retuned (`.param fin=1227.6e6 ctank=7.8p nwin=8`) gives a gain from rfp minus rfn to the rank-2 reads of -2.12 dB, where the model's front end, fitted at L1 and run at 1227.6 MHz, gives -1.68 dB. The difference is mostly hold_gain, the held level at the rank-2 copy over the tracked one, which is 1.174 at L1 and 1.095 at L2C (+1.39 and +0.79 dB). It holds the carrier that reaches C1 through the open switch in hold, and that depends on the carrier's phase at the copy, so it does not carry over from one carrier to the other.

That accounts for 0.44 of the 0.59 dB. The rest we have not traced. A front end that models the feedthrough itself, as a carrier term on C1 during hold with its amplitude and phase fitted from the front-end run, would carry over to L2C, and so would a second front-end run at the L2C carrier in model_sfdr, at about 30 s more a corner. Neither is built yet, so the model's L2C gain and SFDR use the L1 front end.

## Runs

The SFDR figures come from the model_sfdr runs of `make model-l2c` on commit 707ed30 (track-and-hold extracted, other blocks schematic). The hand runs used `benches/model/frontend.sp` and `benches/model/vga.sp` through `modelfit` with the ss_cold header and netlist of that run's model_sfdr folder, and the model parameters it wrote.
