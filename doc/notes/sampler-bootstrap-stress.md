# Bootstrap gate stress

Each rank-1 switch has its own bootstrap: a 1 pF boost capacitor that is charged to vdd during hold and is placed between the input and the switch gate during track. The pass PMOS and the charge PMOS have their n-well on the boosted plate, and the gate pull-down is an NMOS pair with a cascode whose gate sits at vdd. The track gate-source voltage is 0.85 to 0.9 of vdd (1.05 V at tt, 1.12 V at ff_hot).

Two earlier versions broke the rule that no gate-source or gate-drain voltage exceeds vdd:
- With the bottom plate reset on p2, the plate floated at the input for the 0.5 ns between p1 falling and p2 rising. The boosted plate stayed at the input plus vdd while the gate was already at vss, so the charge PMOS saw 1.33 V gate-drain at tt.
- With the pass-gate pull-down returned to the bottom plate, the plate was pulled 0.3 V below vss at the start of track by the charge taken to lift the gate. The pass-gate pull-up and pull-down saw 1.51 to 1.53 V at tt.

The fix was to reset the bottom plate on p1b and to return the pass-gate pull-down to the input node. That left edge overshoots of 40 to 70 mV at ff from the charge dumped by the gate pull-down and the pass-gate pull-up when p1 rises. Dummy devices on the complementary phase (14 um NMOS on the pull-down midpoint, 6 um PMOS on the pass gate) cancel most of it.

The largest values in a three-period transient (two periods counted) are listed below.

| Corner | vdd | Largest gate-source | Largest gate-drain |
|---|---|---|---|
| ff_hot | 1.32 V | 1.321 V (cascode) | 1.321 V (cascode) |
| ff_cold | 1.32 V | 1.321 V | 1.321 V |
| tt | 1.2 V | 1.201 V | 1.223 V (reset NMOS) |
| ss_cold | 1.08 V | 1.081 V | 1.124 V (reset NMOS) |
| ss_hot | 1.08 V | 1.081 V | 1.108 V (reset NMOS) |

The remaining excess at tt and at the slow corners is an undershoot of the bottom plate, 20 to 45 mV below vss for about 20 ps at the start of hold, seen across the gate and drain of the reset NMOS. In the schematic the bottom plate and the n-well of the boosted plate have almost no capacitance to the substrate. The extracted layout adds both, and the check must be repeated there.
