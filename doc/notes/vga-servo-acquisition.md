# VGA servo: acquisition after en rises

The integrator's 0.24 uA tail slews 5.05 pF at 48 mV/us, and vint may start from a rail after a long power-down, so the servo gets a second, fast path for about 1.5 us after en rises. The same path runs at power-on, where en rises with the supply, and after any change of the gain code.

## Design

| Part | Devices | Sizing |
|---|---|---|
| Acquisition pair | xacq_pair_p, xacq_pair_n, NMOS 1u/2u | about 40 uS at 5 uA a side, so that the loop's unity gain stays near 3 MHz |
| Tail | xacq_tail, NMOS 7u/2u from ib, half a unit | 10 uA, which slews C_int at 2 V/us |
| Tail switch | xacq_switch, NMOS 2u/0.13u on acq | |
| Mirror | xacq_diode, xacq_mirror, PMOS 20u/1u | weak inversion, so vint can still reach vdd less about 0.12 V |
| Idle state | xacq_gate_* (transmission gates and pull-downs), xacq_src_off | gates held at vss and sources at vdd while acq is low |
| Hold | xhold_n, xhold_p, 2u/0.13u | opens integ from vint (C_int) while en is low |
| Timer | xtimer_res (rppd 0.5u/1055u, about 540 kOhm), xtimer_cap (MIM 52u/52u, 4 pF) | RC about 2.2 us, threshold near vdd/2 |
| Logic | en inverter and buffer, inverter on the delayed en, NAND, inverter | acq = en and not delayed en |
| Code-step retrigger | per bit: rppd 0.5u/100u, MIM 8u/8u, two inverters, a transmission-gate XOR, a 4u NMOS on the delayed en | a code change pulls the delayed en low for about 4 ns |

Both pairs drive the node integ, which reaches C_int through the hold gate. The gate's on-resistance in series with C_int adds a zero far above either unity-gain frequency. The acquisition pair is not preset from servoref, because that divider is open while en is low.

We chose 10 uA against 20 uA because the phase margin in acquisition fell to 65 deg at tt with a 2u/2u pair on 20 uA (6.2 MHz unity gain). With 1u/2u on 10 uA it is 70.6 to 78.9 deg over the corners, with the injection pair's final 350 Ohm degeneration.

## Figures

Servo, wake and code-step benches on b09e01f, schematic. The acquisition rows hold the timer in its acquisition state through the bench's `acquire` parameter, a 1 S conductance from the delayed en to ground.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase margin in acquisition (deg) | 74.9 | 76.5 | 78.9 | 70.6 | 74.7 |
| Unity gain in acquisition (MHz) | 3.48 | 2.69 | 2.22 | 5.20 | 3.89 |
| Acquisition length, wake bench (us) | 1.48 | 1.80 | 1.82 | 1.18 | 1.19 |
| Wake-up of the offset, worst of both rails and polarities (us) | 0.89 | 1.45 | 1.02 | 0.79 | 0.62 |
| Settling after a code step from 0 to 7, worst polarity (us) | 0.20 | 0.32 | 0.30 | 0.15 | 0.17 |

The wake row reads the time from en crossing 0.6 vdd until the differential output offset stays within 30 mV of its settled value, the mean of the run's last microsecond (the drift from the microsecond before is printed beside it, 0.2 to 1.3 mV). From vss, the mean slope of vint from 10 to 90 % of its way is 1.0 to 2.8 V/us at tt, ss_hot and the fast corners, and 0.70 to 0.85 V/us at ss_cold, against the 2 V/us that the tail could give. Near vss the injection pair is off, so the output error, and with it the pair's drive, is small until vint comes within reach of servoref. The offset still settles within 1.5 us there.

## Runs

`signoff sim signoff/bloss.toml servo -j 2` and `signoff sim signoff/bloss.toml wake code_step -j 2`, each at the five corners, on b09e01f, schematic (the wake and code-step sweep took about 4 minutes on two cores). The bias block of this tree does not yet turn off with en, so the wake runs start with the bias core running and the VGA's own references footed off. After the merge the bias core's start adds to the times.
