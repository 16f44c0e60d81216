# VGA: current with en low

With the bias off (ib undriven) and en low, the VGA with only its two divider feet drew 1.56 uA at tt and 64.6 uA at ff_hot. In this kit an NMOS leaks about 25 nA/um at ff_hot with its gate at vss and vdd across it, even at L = 2u (1.6 uA for 64u/2u), while a PMOS leaks about 0.3 nA/um. Three paths carried most of it:

- Each NMOS reference unit (xbias_fold, xbias_low, xbias_cas) leaked about 0.45 uA into its PMOS diode, and the PMOS sources copied that up to 62 times (27 uA in each folding source).
- With the divider open, ref and refshift rose to vdd and turned xcmfb_ref on, whose drain was on vdd.
- The short xcmfb_ref alone leaked 1.5 uA from vdd with its gate at vss.

The fixes, all on en through its own buffer:

- NMOS feet (40u/0.13u) under the three reference units, about 1 mV at 20 uA, and PMOS pull-ups on vbp, vbpl, vbq and vbc. Pulling vbc high stacks the output cascodes on the folding sources.
- A pull-down on refshift, and a PMOS header (20u/0.3u) on the drain of xcmfb_ref.
- The feet of both dividers (10u/0.13u) drop 0.94 and 0.44 mV at ss_hot, which moves ref by about 0.6 mV.

With the divider's foot left out (tests/faults/vga_divider_foot.patch) the same deck reads 13.1 uA at tt and 17.5 uA at ff_hot.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VGA supply current, en low, bias off (nA) | 33 | 12 | 206 | 74 | 1827 |

At ff_hot the folding sources still leak 0.36 uA each into the fold nodes, whose paths to vss are all NMOS or the rppd loads, so the VGA stays above 1 uA there. It fits the 10 uA of the whole IP. Cutting it further would need a header on the folding sources, which carry 2.5 mA and have no room for one.

## Runs

A hand deck of bloss_vga alone (en low, ib left open, vint preset to 0.6 V, current averaged over 2 to 3 us of a transient) run through `signoff sim` from build/ at each corner, schematic, kept outside the repository, on c85c19b (the fault figures on b09e01f). The bias block of this tree does not turn off with en yet, so the bias's own current is not in these figures.
