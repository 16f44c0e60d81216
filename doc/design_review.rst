Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working
from the requirements and the plan alone. A second reading of the plan and the specification
added two cases later. Each finding is listed with its failing case, its severity, the fix
we adopted, and the test or run that covers it. No limit was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code-0 gain above 6 dB at ff_cold, because a triode device with its gate at vdd
       follows mobility and supply while the rppd load does not.
     - serious
     - Every triode device that is on takes its gate from a replica diode at the pair's
       source common mode, so R_deg tracks 1/gm. All triode devices and the replica share
       one channel length.
     - gain_low at every corner; the VGA alone at code 0 at ff_cold (``doc/runs``).
   * - 2
     - Top-code gain under 24 dB and a spread over 2 dB at ss_hot, from a slow track pole
       and a degeneration that grows with the corner.
     - serious
     - Track pole of 4 GHz or more at tt with the real C1 node, switch small beside the
       buffer's 1/gm, 3 mA a follower, gm R_deg / 2 near 0.15 at the top code.
     - gain_top at each corner, the spread goal, l1 at ss_hot code 7 as the first corner
       run (``doc/runs``).
   * - 3
     - The default solver tolerance accepts errors of the order of the SFDR limit on C1
       and of tens of percent of the l1 signal.
     - serious
     - ``method=gear reltol=1e-4 vntol=1e-7`` on every run, l1 at 10 mV peak.
     - ``make convergence``: sfdr and l1 at tt with the tolerance ten times tighter and half
       the time step, within 1 dB and 0.1 dB (``doc/runs``).
   * - 4
     - The rank-2 window and the VGA output room shrink at ss_hot, and a differential pair
       cannot sense a 0.45 V output directly at 1.08 V.
     - moderate
     - Headroom checked at both slow corners. The CMFB senses through rppd averaging
       resistors and lifts the sensed level and its reference by matched PMOS followers
       (a resistor shift could not stay in range at both slow corners).
     - l1 operating point at ss_cold and ss_hot with the tightest device printed; cmfb
       prints its pair and tail headroom.
   * - 5
     - A mismatch command that runs its sample header twice finds a deviation of exactly
       zero.
     - moderate
     - The nominal header is the sample's less the ``_mismatch`` suffixes and the seed; the
       tolerance stays.
     - ``tests/mismatch.test`` (header-1 to header-4) and gain_top_mismatch.
   * - 6
     - The CI budget left out faults, extraction and the layout configuration.
     - moderate
     - Budget redone with all of them.
     - CI run time, recorded in the README.
   * - 7
     - The noise budget held at typical only, without the rank-2 follower's sampled noise
       and with too low an alias cut-off.
     - moderate
     - Noise taken at every corner at 105 C, the follower term included, the alias sum run
       to at least eight times the track pole with the tail in closed form.
     - noise at every corner; ``tests/noise.test`` checks the alias sum against the one-pole
       closed form and refuses a sweep under eight poles; the error budget
       (``budget/budget.tcl``) sums each stage with its aliases and ``tests/budget.test``
       checks its alias sum against the same closed form.
   * - 8
     - A ground-referenced source or a grounded tank inductor pulls the inner input bias
       down and turns the followers off.
     - moderate
     - AC-coupled source, inductor across rfp and rfn, gain taken from rfp minus rfn.
     - every bench built on ``benches/lib/frontend.sp``; l1 prints the tank's Q and centre.
   * - 9
     - A failed operating point silently becomes a transient one, so a noise or loop figure
       can come from an undefined bias.
     - moderate
     - The noise and cmfb benches hold every switch in a defined state and stop with an
       error when the operating point is not the expected one.
     - noise and cmfb benches.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 2a
     - The once-a-period reads see neither the hold's sinc loss (0.97 dB at 15.42 MHz) nor
       the VGA pole, so they overstate the IF gain by about 1.4 dB.
     - serious
     - l1 takes its gain from the 15.42 MHz component of the continuous output, fitted with
       the held images beside it. The reads stay for SFDR and are printed as
       ``gain_read_db`` for comparison.
     - ``tests/measure.test`` (l1-1 checks both against a held waveform with known sinc and
       pole loss); the gain rows.
   * - 2b
     - The DC offset of the buffer, rank-2 and VGA pairs, times the top-code gain, can push
       a VGA output out of its room at 1.08 V, while mismatch runs only at tt.
     - moderate
     - The tt mismatch run now prints each sample's output offset. Their spread puts the
       3-sigma offset at 11 mV at the VGA input, more than the 6 mV of the case. A
       project row reruns l1 at ss_cold and ss_hot with 11 mV in each polarity. The VGA
       output level now follows vdd, which also cleared a PMOS cascode in triode at
       ff_hot. The sink at ss_hot and the cascode at ff_hot still leave saturation at the
       swing's peak with the offset, and that item is listed as pending.
     - gain_top_offset (25.3 dB or more at both slow corners); the pending item
       vga_offset_headroom.

Two items were found on the way and were listed as pending rather than fixed: the VGA output
headroom with the offset (row 2b, carried on as row 14 below), and the rail overshoot of the
phase generator's outputs, which puts the bootstrap's reset, pull-down and pass-gate devices
a few tens of millivolts over vdd for tens of picoseconds. The second is now judged against
the device rating by row 13 below and closed there.

Review of the first circuit
---------------------------

The first whole circuit was read as built: the five netlists, the benches and their post
scripts, the output of the whole check on a clean clone, and the l1 waveforms at tt,
ss_cold and ff_hot at code 7. Its findings keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - ``make l1``, the main job, exits with status 1 at its defaults, because ``signoff
       sim`` judges gain_low at the forced code 7.
     - serious
     - The target keeps the run's log and passes when it holds both ``gain_db`` and
       ``if_mhz``. A failed simulation or post script prints neither and still fails.
     - ``make l1`` at tt (``doc/notes/bench-main-job-status.md``).
   * - 11
     - The rank-2 common mode is stated at 0.7 to 0.9 V and never measured.
     - moderate
     - l1 prints its mean, least and greatest over the window on both sides, and the own
       row rank2_level holds the mean. The crossings put it at 0.693 and 0.901 V, so the
       buffer now sets its level from a copy of the follower with its drain at vdd.
     - rank2_level at every corner, extracted, and its two own rows at ff, 105 C, 1.08 V and
       at ss, -40 C, 1.32 V; ``make crossings``
       (``doc/runs/crossings.md``, ``doc/notes/rank2-level-crossings.md``).
   * - 12
     - Headroom figures are read at the last time point, not at the swing's peak.
     - moderate
     - Each figure is the least drain-source voltage above saturation over the window.
       The rank-2 sources are read through copies biased from the block's own nodes,
       because the extracted block renumbers its devices. The output cascodes and sinks
       and the NMOS cascodes of the VGA are watched on both sides.
     - the l1 headroom figures at every corner (``doc/results.md``,
       ``doc/notes/bench-headroom-window.md``).
   * - 13
     - Gate overstress is judged against vdd and not against the device rating.
     - moderate
     - l1 prints the largest gate-source and gate-drain voltage over the window across the
       22 bootstrap and rank-1 switch devices. Own rows hold both at the kit's 1.65 V.
     - gate_source_stress and gate_drain_stress at every corner, extracted;
       ``tests/measure.test`` (stress-1 to stress-5).
   * - 14
     - With the 11 mV 3-sigma offset at the VGA input, the output sink (ss_hot) and the
       PMOS cascode (ff_hot) leave saturation at the top-code peak.
     - moderate
     - Cascode bias from an NMOS diode, lighter output sinks on their own diode and a
       lower output level. ff_hot now keeps its room in both polarities. At ss_hot three
       recorded attempts fail, because the output stack cannot hold 340 mV of output
       offset at 1.08 V and 105 C, and the item stays listed with its best figures.
     - gain_top_offset and the windowed headroom figures at ss_cold and ss_hot
       (``doc/notes/vga-offset-headroom.md``); the pending item vga_offset_headroom.

Review of the second-phase plan
-------------------------------

The plan's second phase (L2C from the same clock, the offset servo, a quieter rank 2, the
power-down pin, the other blocks drawn and the CI time) was read by a reviewer who had no part
in it, with the requirements and the whole plan, and worked through by hand. Its five
findings, and two from the review of the release, keep their numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A servo behind a passive rppd and MIM filter gives a loop gain of only 0.5 (R_L near
       5 kOhm, a 100 uS servo pair), so the 436 mV output offset falls only to about 290 mV.
       The correction needs about 64 uA a side for 14 mV at the VGA input, not 42 uA.
     - serious
     - A gm-C integrator on MIM supplies the DC gain, and the injection pair on the fold
       nodes is sized for the +-20 mV range (about +-92 uA a side).
     - servo_stability and servo_highpass at every corner (the servo bench), the 3-sigma
       output offset row of the 16-sample mismatch run, the offset headroom rows, and the
       noise rows.
   * - 16
     - The VGA's reference divider (360 squares of rppd across vdd, 13 to 16 uA) and the
       switching clock input keep drawing current with en low, over the 10 uA power-down row.
     - serious
     - An NMOS foot switch on en opens the divider, and the clock is gated at its input.
     - the powered-down current row at every corner, with the power-down pin (not built
       yet, listed in ``signoff/pending``).
   * - 17
     - A held servo integrator leaks to a rail over a long power-down at 105 C, and then
       needs about 9 us to bring the output offset back under 30 mV.
     - serious
     - The wake-up row holds the differential output offset within 30 mV from the
       integrator's worst state, within 3 us, so the servo needs a fast acquisition after
       en rises or a stated longer wake-up.
     - the wake-up row at every corner, with the power-down pin (not built yet, listed in
       ``signoff/pending``).
   * - 18
     - 250 CPU minutes take 125 minutes on two cores, over the 120-minute limit of CI.
     - serious
     - Each step of the phase ends at or under 40 minutes on 8 cores and 300 CPU minutes,
       budgeted from each bench's slowest corner. The L2C SFDR runs on the model at every
       corner and on transistors at ss_cold, and ``make l2c`` records the other corners.
     - the CPU table and the CI time in the README, from the final clean-clone check.
   * - 19
     - A quieter rank-2 current source needs about 135 mV of degeneration, while the source
       keeps about 70 mV at ss_hot.
     - moderate
     - C2 alone grows to at least 2 pF a side.
     - the noise rows and the stretch row at every corner, with the larger C2 (not built
       yet, listed in ``signoff/pending``).
   * - 20
     - On a fresh clone ``make l1``, the main job, stops because the extracted track-and-hold
       has not been built.
     - moderate
     - ``make l1`` builds the layout and its extraction when they are missing or older
       than their sources.
     - ``make l1`` alone on a fresh clone.
   * - 21
     - The model's planted fault reruns the model bench at every corner, and each run
       simulates the whole transistor chain, so its five runs took 16 minutes nearly alone
       at the end of CI.
     - moderate
     - The fault is aimed at model_sfdr, which fits the model from its own front-end and
       VGA runs without the transistor chain, through the own row model_gain.
     - fault_circuit_model; the CPU table and the CI time in the README.

Review of the servo and L2C as landed
-------------------------------------

The landed servo and L2C work was read by one reviewer from the netlists, the servo, mismatch,
l1 and noise benches, their notes and the sign-off configuration, with the plan's power-down
and drawing sections as the next steps. The mismatch bench's settled offset (the operating
point's plus the clocked change over a loop gain of 100) was read and found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The integrator's tail is 0.24 uA on 10.1 pF, so vint slews at 24 mV/us. From a rail
       (power-on, or a held integrator after a long power-down) the output offset took 22 to
       40 us to come within 30 mV, and a code step from 0 to 7 with the 3-sigma offset 10 to
       16 us, against a 3 us wake-up.
     - serious
     - C_int halved to 5.05 pF. An acquisition path, a wider integrator pair with its own
       tail switched in beside the slow one, runs for about 1.5 us after en rises and at
       power-on, timed by an rppd and MIM delay inside the VGA. vint is never preset from
       servoref, whose divider is off while en is low.
     - servo_highpass, servo_stability and servo_dc_gain with the halved C_int;
       servo_stability_acquire (the servo bench with the timer held in acquisition);
       wake_offset (the bias and the VGA alone, vint at each rail, +-14 mV, every
       corner); code_step_settle, whose figure the datasheet gives.
   * - 23
     - The VGA's devices alone cover about 26,000 um^2 and the drawn track-and-hold is 5.8
       times its device area, so the whole IP does not fit 0.12 mm^2 without block budgets.
     - serious
     - Area budgets by block (track-and-hold 36,000 um^2 with C2 at 2 pF, VGA 45,000, buffer
       12,000, bias 4,000, phase generator 3,000, top 20,000). C_int halved saves about
       3,400 um^2. MIM may lie over the MOS arrays.
     - the track-and-hold's area row (th_area) with the larger C2; the other blocks' area
       rows come with their drawing (``signoff/pending``, drawn_blocks).
   * - 24
     - A 3 us clocked wake-up at five corners and both rails costs 170 to 190 CPU minutes,
       against about 108 left under the 300-minute cap.
     - serious
     - The wake-up is split: a clocked chain of about 1 us with no RF at every corner for
       the bias, the rank-2 level and the output common mode; the bias and the VGA alone,
       unclocked, with vint at each rail, for the differential offset; one whole clocked
       3 us run at ss_hot as a make target whose record shows that the split agrees.
     - wake_bias, wake_rank2_level and wake_output_cm (the clocked chain with no RF, 2 us,
       every corner), wake_offset, and ``make wake-ss-hot`` (``doc/runs/wake-ss-hot.md``);
       the CPU table in the README. wake_rank2_level and wake_output_cm have no figure at
       ss_cold and stand in ``signoff/pending``.
   * - 25
     - The servo's own reference divider (about 200 kOhm) draws 6 to 7.4 uA in power-down,
       which leaves about 2.6 uA of the 10 uA for all leakage at ff_hot.
     - minor
     - An NMOS foot switch on en, like the VGA's reference divider.
     - the powered-down current row at every corner; the fault that leaves the VGA
       divider's foot switch out.
   * - 26
     - servo_noise sums the servo's own devices but not the 7 folding units a side that
       exist only for its injection tail, and does not run at L2C, where the weaker hold
       refers the servo's noise about 1.3 times higher.
     - minor
     - Each folding source is split into its 55 and 7 units, and the servo's share counts
       the 7. The row runs at the L2C carrier too.
     - servo_noise and servo_noise_l2c at every corner.
   * - 27
     - The injection tail and the second folding source are not watched by l1, and a 14 mV
       correction may take most of the tail's room at ss_hot. Two comments are stale (the
       +-20 mV claim and the sense followers' 2 uA).
     - minor
     - l1 watches both with +-14 mV at the slow corners, in the sink and cascode headroom
       figures. The comments follow the figures.
     - headroom_sink_offset and headroom_cascode_offset at ss_cold and ss_hot, both
       polarities.
   * - 28
     - With en on a 1 us supply ramp at ss_cold, acquisition ends before the rank-2 level
       is up; the offset exceeds 30 mV 3 us after power-on.
     - minor
     - Documents: raise en after the supply settles.
     - ``signoff/pending``, wake_offset_supply_ramp.
