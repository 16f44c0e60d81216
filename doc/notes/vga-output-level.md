# VGA: output common-mode level

The output common mode of bloss_vga follows the reference node ref of the common-mode loop. The reference is now an rppd divider from vdd (118u over 62u at 0.5u wide, 0.345 vdd, 13 uA at tt, since moved to 116u over 64u and 0.356 vdd) in place of a 20 uA mirror copy into a single rppd.

## What failed

In the l1 bench at ff_hot (code 7, no offset) the tightest VGA device was the PMOS output cascode xcasp_p, at -76 mV from saturation at the end of the run. With the old reference the output sat at 0.69 V in the VGA bench, because the constant-gm current times rppd grows at ff_hot (the VGA draws 3.8 mA there against 2.38 mA at tt). At the same corner the folding source takes about 0.41 V, so the cascode was left with no room at DC.

## Fix

The room between the folding source and the output sinks follows vdd far better than it follows the bias current, so the reference divides vdd. The ratio was chosen to balance the cascode and sink margins at ss_hot and ff_hot. The loop gain of the common-mode loop is only about 2.4, so the output still sits 10 to 95 mV above the reference, depending on corner and input common mode. The divider also removes one 20 uA branch.

## Results

DC margins come from a hand deck (bloss_bias and bloss_vga, code 7, input common mode 0.8 V) with a differential DC input swept until the output swing reaches the value given a side. The l1 figure is headroom_vga_mv.

| Corner | Output CM | Tightest at DC | At 0.1 V a side | At 0.2 V a side | l1 headroom |
|---|---|---|---|---|---|
| tt | 0.455 V | 86 mV (pair) | 82 mV (pair) | 79 mV (pair) | 88 mV |
| ss_cold | 0.386 V | 45 mV (folding source) | 36 mV (folding source) | 28 mV (folding source) | not run |
| ss_hot | 0.383 V | 54 mV (replica source) | 50 mV (NMOS cascode) | -13 mV (sink) | not run |
| ff_cold | 0.528 V | 77 mV (pair) | 73 mV (pair) | 70 mV (pair) | not run |
| ff_hot | 0.517 V | 60 mV (NMOS cascode) | 52 mV (NMOS cascode) | -28 mV (PMOS cascode) | 80 mV |

| Corner | Settled gain, code 0 | Code 7 | Output pole, code 7 | CMFB phase margin | VGA current |
|---|---|---|---|---|---|
| tt | 5.76 dB | 30.15 dB | 62.1 MHz | 101 deg | 2.34 mA |
| ss_cold | 4.88 dB | 28.77 dB | 56.6 MHz | 109 deg | 1.42 mA |
| ss_hot | 5.22 dB | 30.10 dB | 55.7 MHz | 102 deg | 2.34 mA |
| ff_cold | 6.30 dB | 30.04 dB | 69.5 MHz | 121 deg | 2.38 mA |
| ff_hot | 5.86 dB | 31.11 dB | 67.4 MHz | 97 deg | 3.69 mA |

The l1 gain at code 7 is 27.93 dB at ff_hot (27.30 dB before) and 27.01 dB at tt.

## Open points

- The full peak with a 6 mV input offset (about 0.2 V a side) does not fit at ss_hot or ff_hot. At those corners the PMOS cascode and the sinks each need close to 0.2 V for saturation, and the folding source at ff_hot keeps 190 mV more than it needs. The cascode bias (xcas_ref with xcas_drop) makes the folding-source drop grow with the bias current faster than the source's own saturation voltage. We tried other densities for xcas_ref and other lengths for xcas_drop, and none of them reduced the spread between ss_cold and ff_hot below about 100 mV. A fix needs a cascode bias whose drop carries a fixed part as well as the overdrive part. Such a bias is now in place (note 'VGA: room for the input offset at the output', section Attempts), and the folding source keeps 78 to 162 mV at DC over the corners.
- The folding source at ss_cold kept only 45 mV at DC. This was 48 mV before the change, so it was not caused by the output level. The new cascode bias gives it 162 mV.
- The output common mode falls by about 45 mV when the input common mode rises from 0.75 V to 0.9 V, because the loop gain is low. At an input of 0.9 V, xreplica_src at ss_hot (-36 mV) and xcasn_p at ff_hot (-26 mV) leave saturation. Both were like this before the change.

The tables above describe the VGA of commit 7177c61. The cascode bias, sinks, folding sources, load and divider have changed since, and the current gains, poles and phase margins are in the note 'VGA: room for the input offset at the output', section Results.

## Runs

The VGA gains, poles and phase margins come from `signoff sim benches/design/design.toml vga` and `signoff sim signoff/bloss.toml cmfb` at each corner, and headroom_vga_mv from `signoff sim signoff/bloss.toml l1` at tt and ff_hot, all on the schematic of the tree committed as 7177c61. The DC margins come from a hand deck of the bias and VGA on the schematic, kept outside the repository.
