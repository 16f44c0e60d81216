# Bootstrap gate stress

Each rank-1 switch has its own bootstrap: a 1 pF boost capacitor that is charged to vdd during hold and is placed between the input and the switch gate during track. The pass PMOS and the charge PMOS have their n-well on the boosted plate, and the gate pull-down is an NMOS pair with a cascode whose gate sits at vdd. The track gate-source voltage is 0.85 to 0.9 of vdd (1.05 V at tt, 1.12 V at ff_hot).

Two earlier versions broke the rule that no gate-source or gate-drain voltage exceeds vdd:
- With the bottom plate reset on p2, the plate floated at the input for the 0.5 ns between p1 falling and p2 rising. The boosted plate stayed at the input plus vdd while the gate was already at vss, so the charge PMOS saw 1.33 V gate-drain at tt.
- With the pass-gate pull-down returned to the bottom plate, the plate was pulled 0.3 V below vss at the start of track by the charge taken to lift the gate. The pass-gate pull-up and pull-down saw 1.51 to 1.53 V at tt.

The fix was to reset the bottom plate on p1b and to return the pass-gate pull-down to the input node. That left edge overshoots of 40 to 70 mV at ff from the charge dumped by the gate pull-down and the pass-gate pull-up when p1 rises. Dummy devices on the complementary phase (14 um NMOS on the pull-down midpoint, 6 um PMOS on the pass gate) cancel most of it.

## Ideal phases

The largest values in a three-period transient of bloss_buf and bloss_th with ideal phases (100 ps linear edges, two periods counted) are listed below.

| Corner | vdd | Largest gate-source | Largest gate-drain |
|---|---|---|---|
| ff_hot | 1.32 V | 1.321 V (cascode) | 1.321 V (cascode) |
| ff_cold | 1.32 V | 1.321 V | 1.321 V |
| tt | 1.2 V | 1.201 V | 1.223 V (reset NMOS) |
| ss_cold | 1.08 V | 1.081 V | 1.124 V (reset NMOS) |
| ss_hot | 1.08 V | 1.081 V | 1.108 V (reset NMOS) |

The excess at tt and at the slow corners is an undershoot of the bottom plate, 23 to 44 mV below vss for about 20 ps at the start of hold. With ideal phases p1b has just reached vdd when it happens, so the undershoot adds fully to the gate-drain voltage of the reset NMOS.

## Cause of the undershoot

The boost capacitor and the parasitics of its two plates form a floating pair. In the schematic neither plate has much capacitance to a fixed node. The gate falls by about 1.3 V in 40 ps, and the pair follows it through the gate-drain overlap of the lift NMOS (about 7 fF, which stays after the lift has turned off) and through the channel that forms in the charge PMOS as it turns on. At ss_cold the lift and the charge PMOS together draw about 0.23 mA out of the pair while the gate completes its fall. That current has to come through the reset NMOS from vss, so the bottom plate goes below vss.

Two changes were tried at ss_cold with the real phase generator:
- A 12 um pass-gate pull-up (from 6 um) turns the pass PMOS off about 15 ps earlier but leaves the undershoot at 47 mV.
- A wider reset NMOS reduces the undershoot from 46 mV to 28 mV (8 um), 20 mV (12 um) and 19 mV (16 um). It does not remove it, and every micron adds drain capacitance on the buffer output, where the track pole has little margin. The undershoot does not fall with the reset resistance as the picture above predicts, so part of it has a path we have not identified.

Neither change went into bloss_th. A fix at the cause has to cancel the charge coupled from the gate into the pair at the same time, or give the pair capacitance to a fixed node without loading the buffer output in track. The extracted layout adds the well and plate capacitance that the schematic lacks, and the check must be repeated there.

## Real phase generator

We repeated the check on bloss_bias, bloss_buf, bloss_th and bloss_clk with the chain bench (clk through 50 Ohm with 100 ps edges, 10 mV tone, C1 started at 0.3 V), four periods simulated and the last two counted. The values are the largest |Vgs| and |Vgd| over both halves.

| Device | tt (1.2 V) | ss_cold (1.08 V) | ss_hot (1.08 V) | ff_cold (1.32 V) | ff_hot (1.32 V) |
|---|---|---|---|---|---|
| switch | 1.057 / 1.057 | 0.978 / 0.978 | 0.970 / 0.970 | 1.134 / 1.134 | 1.122 / 1.121 |
| charge | 1.201 / 1.200 | 1.081 / 1.080 | 1.081 / 1.080 | 1.321 / 1.320 | 1.322 / 1.320 |
| pass | 1.058 / 1.213 | 0.979 / 1.099 | 0.972 / 1.091 | 1.135 / 1.332 | 1.124 / 1.325 |
| lift | 1.057 / 1.057 | 0.978 / 0.978 | 0.970 / 0.970 | 1.134 / 1.134 | 1.122 / 1.122 |
| reset | 1.216 / 1.216 | 1.105 / 1.105 | 1.095 / 1.095 | 1.337 / 1.337 | 1.334 / 1.334 |
| passoff | 1.221 / 1.218 | 1.111 / 1.108 | 1.101 / 1.098 | 1.342 / 1.339 | 1.338 / 1.334 |
| passon | 0.933 / 1.218 | 0.803 / 1.108 | 0.832 / 1.098 | 1.043 / 1.339 | 1.077 / 1.334 |
| cascode | 1.201 / 1.201 | 1.081 / 1.081 | 1.081 / 1.081 | 1.321 / 1.321 | 1.322 / 1.322 |
| off | 1.216 / 1.216 | 1.105 / 1.105 | 1.095 / 1.096 | 1.337 / 1.337 | 1.334 / 1.334 |
| dummy | 1.175 / 1.175 | 1.062 / 1.062 | 1.057 / 1.057 | 1.287 / 1.287 | 1.272 / 1.272 |
| dummypass | 0.843 / 0.843 | 0.896 / 0.896 | 0.811 / 0.811 | 0.862 / 0.862 | 0.802 / 0.802 |

The bottom plate still undershoots at the start of hold (24 mV at tt, 46 mV at ss_cold, 29 mV at ss_hot, 11 mV at ff_cold). The real p1b approaches vdd with a slow tail and is about 0.1 V short of it at that moment, so the reset NMOS stays within vdd there (1.198 V at tt, 1.075 V at ss_cold, 1.073 V at ss_hot, 1.320 V at ff_cold). The margin is only a few millivolts at tt and ff_cold.

Every excess in the table comes from the phases themselves. The bloss_clk drivers overshoot their rails as their inputs switch: p1b rises 14 to 25 mV above vdd and p1 falls 18 to 31 mV below vss just before track, and p1 rises 31 to 53 mV above vdd just before hold. The reset NMOS, the gate pull-down and the pass-gate pull-up and pull-down carry these directly. The pass PMOS (1.213 V at tt) sees the pass gate kicked 13 mV above vdd when p1 rises with this edge shape, which the pass dummy cancels only for symmetric edges. These excesses must be removed in bloss_clk.

## Runs

Both tables come from hand-written ngspice decks of the block during its design, kept outside the repository, on the schematic: the first with ideal phases, the second with the whole chain and the real phase generator.

## Against the device rating

The overshoots above are judged against the kit's rating for its low-voltage MOS, 1.65 V gate-source at 125 C (SG13G2 Process Specification, section 2.1), and not against vdd. l1 prints the largest gate-source and gate-drain voltage over its window across the eleven bootstrap and switch devices of each side, from node voltages written before the record is linearised, and two own rows hold them at 1.65 V at every corner with the track-and-hold extracted.

| Corner | Gate-source | Gate-drain |
|---|---|---|
| tt | 1.224 V | 1.233 V |
| ss_cold | 1.109 V | 1.120 V |
| ss_hot | 1.101 V | 1.111 V |
| ff_cold | 1.346 V | 1.351 V |
| ff_hot | 1.346 V | 1.345 V |

The largest value stays 0.3 V under the rating, at the crossings too (1.345 V at ss, 1.32 V and -40 C, doc/runs/crossings.md), so the phases' rail overshoot is no longer an open item. These figures come from the CI check on a clean clone of commit 133d231.
