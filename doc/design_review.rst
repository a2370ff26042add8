.. ============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ============================================================================

Design review
=============

1 Findings of the plan's review
-------------------------------

The table lists each finding of the plan's design review with its failing
case, severity, fix and the run that covers it, with the result of stage 1
where there is one. Results name their bench and corner. Rows that a later
stage covers say so.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and stage 1 result
   * - R1
     - The card's gap (EA 1.056 eV, XIS 2.30) puts VR0 well below 1.2 V;
       the planned gain put VREF 3.7 % high.
     - serious
     - vbe_fit runs first; VR0 of the free fit is the trim target and the
       core gain is set from the simulated VB0.
     - vbe_fit at every corner: VR0 = 1.06385 V at typ (not the 1.09 V the
       review estimated, because the fit also absorbs the card's NF(T)), VG(0)
       0.981 V, m' 4.19, residue 0.07 mV; VG(0) held at 1.17323 V gives
       m' = -2.97 with 4.8 mV of residue. The committed target is held to the
       fit by the project's row vr0_constant. function at typ: +0.068 %.
   * - R2
     - PSRR of the Miller stage equals the loop gain; with rhigh bias f_u
       spreads 2.5 times and slow_cold falls below 45 dB.
     - serious
     - Op-amp biased from Q3's PTAT current with an rhigh trickle; f_u held
       between 400 and 800 kHz.
     - psrr and loop at every corner. PSRR at 1 kHz is 55.2 dB at typ,
       53.0 dB at slow_cold and 57.3 dB at fast_hot; the main loop's unity
       gain lies at 591 kHz (typ), 488 kHz (slow_cold) and 280 kHz
       (fast_hot) (signoff run, commit 08b75dc). The fast_hot figure lies
       below the planned window of 400 to 800 kHz, and both rows are met.
   * - R3
     - Q2 collector-substrate leakage raises VREF by several mV at 125 C.
     - serious
     - p = 2 with I2 = 6 uA; Q2 as 128 instances of Nx = 4.
     - trim_tc, whose DC sweeps reach 125 C in 5 C steps. With the core
       extracted, VREF after trim stays within 1.60 mV over -40 to 125 C at
       typ (9.09 ppm/C, signoff sim trim_tc, typ, nominal sample).
   * - R4
     - A model of VG(0), m' and a ratio misses the transistors by 8 to 14 mV
       at 125 C.
     - serious
     - Model takes NF(T) and a leakage term.
     - model_agreement at every corner: the model of model/vref_model.sv,
       with NF(T), the leakage of Q1 and Q2 and the base currents, is within
       0.321 mV of the transistors (signoff run, commit 1e6683f). Without
       NF(T) it misses by 10.1 mV at 125 C, without the leakage by 2.1 mV
       (the datasheet's table of the model's terms).
   * - R5
     - Qc at half Q1's density leaves a standing offset of 18 mV.
     - serious
     - Qc is 64 instances at Q1's density.
     - vref_curv holds 64 Qc instances of Nx = 1; function at typ +0.068 %
       and trim_tc untrimmed error at typ +0.07 %.
   * - R6
     - ec has 0.3 V of headroom at -40 C and a follower there would leave
       saturation.
     - serious
     - Iconst made in its own branch and mirrored into ec.
     - trim_tc prints ec_headroom_v (V(ec) less the mirror's saturation
       voltage, least over the sweep), held at 0.1 V by the project's row
       ec_mirror_headroom: 0.154 V at typ.
   * - R7
     - A circuit fault on a trim row reruns 120 samples and CI passes 30 min.
     - serious
     - At most 25 s a sample, fault aimed at a row run once per corner,
       CI time recorded.
     - The planted fault (the input pair's gates swapped) aims at the row
       vref_mid_code_typical, run once at typ; it moves VREF to 3.27 V and
       its check takes 10 s. The CI time is in the README.
   * - R8
     - Poles at c2 and the Q2 collector were misplaced or missing.
     - minor
     - Budget lists the output, c2 and Q2 collector poles against 2 f_u.
     - loop_phase_margin at every corner: 69.5 deg at typ, 78.1 deg at
       slow_cold, 79.1 deg at fast_hot (signoff run, commit 08b75dc).
   * - R9
     - Corner shift of VBE understated; the worst pairing exceeded the span.
     - minor
     - Corners pair res and hbt; the calculator fails a clamped code whose
       residue exceeds 0.3 %.
     - vref_trimmed at every corner; the calculator test with a clamped
       code passes.
   * - R10
     - The curvature loop's margin could not be measured.
     - minor
     - Ports ota_out and fgate, joined in vref_loop.
     - loop bench breaks the curvature loop at ota_out/fgate
       (curvature_pm_deg): 84.1 deg at typ, 84.8 deg at slow_cold,
       82.8 deg at fast_hot (signoff run, commit 08b75dc).
   * - R11
     - Area left out the Miller capacitor.
     - minor
     - 0.09 mm2 budgeted.
     - The core is drawn in 204.0 by 285.4 um (58,220 um2, lvs of
       signoff run signoff/vref_core.toml). The op-amp's capacitors are
       now 18 pF and 4 pF (about 15,000 um2), outside the drawn core. The
       datasheet estimates the macro at about 0.13 mm2 from the device areas
       of the other blocks, over the 0.09 mm2 budgeted, mainly because of
       those capacitors.
   * - R12
     - The core runs below the card's stated VBE range.
     - minor
     - No design change; the figures say that they extrapolate the card.
     - vbe_fit prints a note that VBE runs from about 0.35 to 0.77 V at
       Q1's current, below the stated 0.65 to 0.96 V at the hot end, and the
       datasheet's section on the bandgap fit says so.
   * - R13
     - The untrimmed row read as a 3 sigma spread.
     - minor
     - None; the row holds sigma/mean at 0.5 %.
     - vref_untrimmed_spread at every corner; trim_tc also prints
       untrimmed_error_pct.

2 Cases from the second review
------------------------------

The second review of the plan raised two cases. Both held for the plan and
are kept as rows of the project's configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Case held for the plan
     - Resolution
   * - 1
     - A start-up that releases at 0.6 V leaves VREF where the core barely
       conducts at -40 C, so 3 sigma of op-amp offset can hold VREF there.
     - The start-up released at 0.70 to 0.78 V at the -40 C corners and
       0.62 to 0.70 V elsewhere in stage 1. Its detector is now 1 by 22 um,
       because mismatch samples at slow_cold sat at a release near 0.73 V
       for over 15 us, and it releases at 0.861 V (typ), 0.862 V
       (slow_cold) and 0.903 V (fast_hot) (start-up block bench). The bench
       startup_offset runs the held-low restart and the 1 ms ramp at
       slow_cold with +4 and -4 sigma of op-amp offset (3.1 mV in stage 1,
       5.2 mV since the compensation branches were added), now set on the
       load mirror's threshold because the drawn core renumbers the pair. Its rows startup_offset_restart and
       startup_offset_level hold the final error under 1 % and VREF above
       1.0 V. With the release moved to 0.6 V the same bench sticks at
       0.598 V, so the case is real and the rule is needed.
   * - 2
     - No bench ran the outer trim codes on transistors, so a miswired
       range would pass every row.
     - The bench codes steps all 32 codes on transistors at 27 C, typical
       corner. Rows trim_step_min, trim_step_max, trim_span_low and
       trim_span_high hold every step between 0.10 and 0.16 % and the ends
       beyond -2.0 % and +2.0 % about code 15.5. It found that equal ladder
       segments reached only -1.93 %, and the ladder is now graded.

3 Findings of the review of stage 1
-----------------------------------

The review of stage 1 read every netlist and bench, reran CI on a clean
clone and ran its own transient cases on the schematic. The table gives each
finding with its fix and the run that covers it now, with the core
extracted unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 27 33

   * - Finding
     - Case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VREF rose 51 % above final during a 100 us ramp at typ, and up to
       90 % after a supply dip, because the core has no headroom for VDD
       between 1.6 and 2.2 V and M6 then sources about 15 uA into VREF.
       Ten of 40 mismatch samples at slow_cold did not simulate.
     - serious
     - A headroom limiter in the op-amp turns M6 off while the input
       pair's tail is collapsed, and current-buffer compensation removes
       the supply coupling through the Miller capacitor (failure notes 8
       and 9).
     - Bench overshoot, rows overshoot_ramp_10us, overshoot_ramp_100us,
       overshoot_ramp_1ms, overshoot_dip and overshoot_dip_fast_edge at
       every corner, with the lowest VDD within 1 % of final as a stretch
       row. Bench ramp10us with 40 fixed-seed samples a corner, rows
       ramp_settle_mismatch and ramp_peak_mismatch.
   * - S2
     - No bench measured the npn collector-emitter voltage against the
       1.2 V limit.
     - serious
     - None needed in the circuit.
     - Row npn_vce_transient (overshoot bench, over every ramp and dip)
       and row npn_vce_sweep (trim_tc, over -40 to 125 C after trim, 40
       samples) at every corner, each over Q1, Q2, Q3 and the Qc group.
   * - S3
     - PSRR fell 20 dB a decade from below 1 kHz (55 dB at 1 kHz at typ).
     - moderate
     - Current-buffer compensation (failure note 9).
     - Row psrr_1k at every corner and the stretch rows psrr_10k_stretch,
       psrr_100k_stretch and psrr_1m_stretch. The psrr bench holds the
       operating point from its own power-up (failure note 11).
   * - S4
     - The trim bench's operating point after the alter to the chosen code
       failed for one of 40 further samples at fast_hot.
     - serious
     - The code is changed in a transient from the settled mid-code state,
       and the sweeps start from that sample's settled state (failure
       note 3).
     - trim_tc at every corner with 40 samples in CI, and the run of 120
       further seeds a corner recorded in the crossings document.
   * - S5
     - The trim document and failure note 3 described an older sweep, the
       box method used only the 15 C points, and three sources lacked the
       ruled banner.
     - minor
     - The box method uses every 5 C point, both documents were rewritten,
       and the banners were added.
     - The trim document and failure note 3.

4 Review of the changed op-amp
------------------------------

The limiter and the current-buffer compensation change a loop, so the
changed plan went to one reviewer who had no part in it, with the
specification and the plan only. It worked the cases below through the new
op-amp before the fix was built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 28

   * - Case
     - Finding
     - Severity
     - Fix
     - Covered by
   * - C1
     - The inner loop through M6, the capacitor and the common gate
       crosses 0 dB again near 2.3 to 2.6 MHz, with as little as 34 degrees
       at ff, 3.6 V, -40 C when the capacitor from d1 to VDD is 2 pF.
     - serious
     - 4 pF from d1 to VDD, and the margin is taken at the first and the
       last falling crossing.
     - Row loop_phase_margin at every corner; the ff 3.6 V -40 C crossing
       in the crossings document.
   * - C2
     - The input offset sigma rises from 0.82 to 1.29 mV with the
       compensation branches, so 4 sigma is 5.2 mV.
     - moderate
     - startup_offset applies 5.2 mV at the inputs.
     - Rows startup_offset_restart and startup_offset_level at slow_cold.
   * - C3
     - The systematic offset is -0.35 mV and drifts by -0.41 mV over -40
       to 125 C, with d1 and d2 195 mV apart.
     - minor
     - None; the trim takes the offset up and the drift enters the
       trimmed curve.
     - Row tc_trimmed at every corner, 40 samples.
   * - C4
     - In regulation the tail sits at 1.08 V at ss, 3.0 V, 125 C, not at
       1.36 V or more as planned; the limiter keeps 0.62 V of margin.
     - minor
     - None.
     - The ss 3.0 V 125 C crossing in the crossings document.
   * - C5
     - A dip to 1.5 V and back peaked at 3.4 to 4.5 % with a stand-in
       core.
     - moderate
     - None in the circuit; the whole circuit is run.
     - Rows overshoot_dip and overshoot_dip_fast_edge at every corner.
   * - C6
     - Cd's bottom plate belongs on VDD.
     - minor
     - Done.
     - The op-amp netlist.

The compensation branches add about 6.8 uA of supply current at typ.

5 Review of the output current limit
------------------------------------

A current limit was added in the source of the op-amp's output device M6
(a PMOS biased from the bias block's mirror gate q3c) to close the fast-dip
overshoot of failure note 13. A reviewer with no part in the change worked
cases through its first size, 64 by 8 um (24 uA at 27 C), with the
project's benches and scratch decks. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 22 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 1 ms supply ramp, tt, 3.0 V, -40 C: VREF peaked 16.2 % above
       final (1.83 % before the change). Q3 carries only its trickle near
       VDD = 2.05 V, the limit starves M6, the op-amp winds up, and M6
       dumps its current once the bias rises.
     - serious
     - Limit of 96 by 6 um (48 uA at 27 C), whose gate on q3c still lets
       the bias start at slow_cold.
     - Row overshoot_ramp_1ms_typical_cold_low (0.089 % in a scratch run
       of the final size).
   * - L2
     - 1 ms ramp at slow_cold with the 1 uA load that VREF may drive: VREF
       peaked 21.7 % above final (0.014 % before the change).
     - serious
     - As L1.
     - Row overshoot_ramp_1ms_loaded at every corner; the overshoot bench
       runs the loaded ramp (0.065 % at slow_cold in a scratch run).
   * - L3
     - The main loop's unity-gain frequency fell by about 20 %, to 390 kHz
       at typ, below the plan's window of 400 to 800 kHz.
     - minor
     - None; the phase margin rose at every corner and the supply
       rejection at 1 kHz stayed above 78 dB.
     - loop_phase_margin and psrr_1k at every corner.

The same mechanism as L1 showed at the fast cold crossing (ff, 3.6 V,
-40 C), 16.8 % on the 1 ms ramp, in the crossing runs; the row
overshoot_ramp_1ms_fast_cold holds it. A limit of 128 by 8 um cured the
ramps but its gate load on q3c left VREF 9.8 % low 20 us after the 10 us
ramp at slow_cold, which the 96 by 6 um limit does not (failure note 13).
The reviewer found no fault in the start-up with offset, the 10 us ramp on
40 samples at slow_cold, the limit's saturation current against M6's
current (at least 4 times M6's current in every case run at 64 by 8 um), the headroom at
3.0 V, or the curvature loop.

6 Review of stages 2 and 3, as built
------------------------------------

The changed netlists, the layout script, both configurations and the
datasheet were read, CI was run again on a clean clone, and transient and
noise cases were run with the core extracted. The findings and their state
after stage 4 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 37 9 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - After a supply dip to 0 to 1.2 V held 20 us with 1 us edges, VREF
       peaked up to 61.7 % above final (typ), 46.1 % (slow_cold) and
       35.9 % (fast_hot).
     - serious
     - The common-gate bias vcg led VREF on the return and Cc drew its
       charge from d1 (failure note 18). A clamp holds vcg within one
       threshold of VREF, and the limiter holds M6 off until VREF is above
       about 0.6 V. Dips to 0 to 1.0 V held 2 us with 1 us edges still
       overshoot; five attempts are recorded.
     - Rows brownout_fast_short, brownout_fast_long, brownout_slow_short
       and brownout_slow_long (peak and settle) and ramp_1us at every
       corner; brownout_fast_short_peak stands in the pending list.
   * - T2
     - Noise from 0.1 to 10 Hz of 8.6 to 12.2 uV and 1.11 to 1.58 uV/rtHz
       at 10 Hz, against 5 uV and 1 uV/rtHz.
     - moderate
     - Load mirror at 32 by 8 um (four times the gate area). Three
       attempts are recorded (failure note 19); the five largest
       contributors are in the datasheet.
     - Stretch rows noise_10hz_stretch and noise_0p1_10hz_stretch at every
       corner.
   * - T3
     - A 10 us ramp with a 0.2 us step limit stopped with a time step too
       small on some seeds.
     - moderate
     - Not self-heating (failure note 21). With today's design a 0.2 us
       limit runs 40 samples at every corner and 0.5 us does not; with
       trtol=1 no limit is needed, and the ramp bench uses it.
     - Rows ramp_settle_mismatch, ramp_peak_mismatch and ramp_settle_time
       on 40 samples at every corner; datasheet section 11.
   * - T4
     - Macro estimated at 0.13 mm2 against the plan's 0.09 mm2.
     - minor
     - Every block drawn; Cc and Cd of the op-amp lie over its own
       devices. The drawn blocks' areas are in the datasheet; the macro's
       own area comes with its assembly.
     - Each block's configuration reports its area.
   * - T5
     - On the 10 us ramp at slow_cold VREF settled about 15 us after the
       ramp's end, against 20 us.
     - moderate
     - None yet (failure note 22); the settling time is printed for every
       corner and sample.
     - Row ramp_settle_time (20 us) and stretch row
       ramp_settle_time_stretch (10 us) on 40 samples at every corner.

The brown-out repair stays inside the op-amp (two devices), so the blocks,
their ports and the plan are unchanged.

7 Review of the plan of stages 4 to 6
-------------------------------------

The findings on the trim-search sequencer were taken into the plan of
stage 6, which is not built yet. They are listed here so that the stage
that builds it covers each with a test.

.. list-table::
   :header-rows: 1
   :widths: 5 45 9 41

   * - Finding
     - Failing case
     - Severity
     - Fix in the plan
   * - P1
     - The logic supply absent while VDD ramps: level shifters latch at
       random and hand the ladder a random code.
     - serious
     - A detector in the VDD domain holds the sequencer's code off the
       ladder while the logic supply is absent; both supply orders benched.
   * - P2
     - A half step taken at 27 C but the search judged at -40 and 125 C.
     - serious
     - The search runs at 27 C with each corner's process and supply.
   * - P3
     - Two microseconds of settling per trial is short.
     - serious
     - Four clocks a trial at 1 MHz, the search starting from code 16.
   * - P4
     - No report of a part outside the trim span or an open target.
     - serious
     - A sixth decision raises a range flag; a single-compare mode.
   * - P5
     - CI time and aborts of the longest runs.
     - serious
     - Every sample judged with the model and a comparator model; one
       transistor search per corner with the logic in d_cosim.

8 Review of stage 4, as landed at first
---------------------------------------

CI was run again on a clean clone, and brown-out cases of other depths,
hold times and edges were run with the blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 37 9 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The grid's dips to 0 to 1.0 V held 2 us with 1 us edges peaked 67 to
       93 % above final, and other holds and edges 10 to 49 %.
     - serious
     - The brown-out reset of section 9 (datasheet section 2.4): every dip
       below the falling threshold restarts the macro as a fresh power-up.
     - Rows brownout_fast_short, brownout_fast_long, brownout_slow_short
       and brownout_slow_long (peak, settle, READY) and brownout_vdip at
       every corner.
   * - U2
     - CI took 2,971 s on 8 cores, and its benches about 23,000 CPU-seconds.
     - serious
     - One ngspice process a trim sample with DC steps in place of the
       code-change transient, the grid's dips in one run a bench, the 1 ms
       ramps split from the overshoot bench so that its crossings run them
       alone, and trtol=1 in place of step limits. Later, a step limit
       of 0.2 us on the grid, the overshoot, start-up and step benches,
       and 200 us power-ups for the small-signal benches. The CI run of
       commit d848286 took 33 min and 13,026 CPU-seconds, still above the
       30 min and 12,000 s aims; open. Two thirds of a run's time goes into
       evaluating the devices, so fewer time points help less than hoped.
       The CI run of commit 6b16862 took 73 min and 30,061 CPU-seconds,
       for reasons not yet found (README, section 5).
     - The CPU time that .ci/run prints for make test.
   * - U3
     - The circuit faults patched only schematics of drawn blocks, so only
       LVS caught them.
     - moderate
     - mirror_diode_on_d1 and ec_mirror_one_to_three patch the schematic
       and the layout script alike, with build = "make layout", so LVS
       matches and a bench must catch the slip.
     - Rows opamp_vref_mid_code (signoff/vref_opamp.toml) and
       curvature_current_match (signoff/vref.toml).
   * - U4
     - The supply monitor's npn13G2 reached 1.35 V VCE at typ and 1.66 V on
       a 1 us ramp at ff, 3.6 V, -40 C; no VCE row measured them.
     - serious
     - Collector cascodes on a divider tap with a capacitor to VDD
       (failure note 41).
     - Every npn_vce row.

9 Review of the plan of the brown-out reset
-------------------------------------------

The plan's brown-out reset and READY flag were reviewed before they were
built. Each fix was taken into the plan and then built as below.

.. list-table::
   :header-rows: 1
   :widths: 5 37 9 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - On a 1 ms ramp READY rose near 2.1 V while the loop regulated only
       from 2.2 V, and a dip to 2.0 V held 100 us kept READY high.
     - serious
     - READY needs the limiter idle for its settling delay and falls when
       the limiter's hold node rises, when the injector runs, when the
       reset comes, when the supply falls fast by one PMOS threshold, and
       when the loop holds M6 off (failure note 36).
     - Rows ready_error_ramp_1ms, ready_error_ramp_10us,
       ready_error_ramp_1us, ready_error_restart and the four grid READY
       rows at every corner.
   * - B2
     - A dip from 3.3 V to 2.5 V with 1 us edges resets nothing, and VREF
       moves by more than 1 % while READY stays high.
     - serious
     - READY means that the loop regulates. Its rows judge ramps, resets,
       restarts and holds, and the datasheet gives VREF's excursion against
       the supply's slope for steps that stay above the thresholds.
     - Bench supply_steps (datasheet section 5.1) and its row
       reset_in_supply_range.
   * - B3
     - The reset let go partway up a fast return, and a V-shaped dip just
       below the falling threshold gave a reset too short to discharge VREF.
     - serious
     - The reset is held 2 to 5 us after the supply passes its rising
       threshold, by an rppd and MIM timer that any reset empties at once.
       A V-shaped dip 50 mV below the falling threshold leaves no reset at
       all (failure note 28) and the limiter holds it.
     - Rows bor_stretch (40 samples a corner), brownout_vdip peak, settle
       and READY; brownout_vdip_stretch stands open with three attempts.

10 Review of the built supply monitor
------------------------------------

The monitor departs from the plan: its threshold is a bandgap comparator of
npn13G2 rather than rhigh and hv MOS alone, because MOS thresholds move by
about 1 V over the corners against the 1.2 V window between 1.6 V falling
and 2.8 V rising. It also gained a fast-fall path and a fast-drop sensor
for READY, and for a while a start-up kick. One reviewer who had no part in it read the
specification, the plan and the change, and ran cases of its own on the
start-up block's schematic with every other block extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 37 9 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A V-shaped dip to 50 mV below the falling threshold leaves no reset,
       and VREF peaks 6.18 % above final at slow_cold with 1 us edges.
     - serious
     - None found (failure note 28, four attempts).
     - Rows brownout_vdip_stretch and brownout_vdip_peak, in the pending
       list.
   * - F2
     - A dip to 2.0 V held 2 us at slow_cold: READY stays high 0.68 us
       after the bottom while VREF is 2.3 to 2.6 % off.
     - serious
     - None found (failure note 32, three attempts).
     - Row brownout_fast_short_ready, in the pending list.
   * - F3
     - A return that stops at 2.22 V for 30 us and then steps to 3.0 V in
       1 us: the reset lets go at 2.22 V and the last edge moves VREF by
       1.95 % with READY high.
     - minor
     - None; a step above the thresholds, which READY does not bound
       (B2). The datasheet gives the excursion against the slope.
     - Bench supply_steps.
   * - F4
     - The step row judged 0.2 V and 0.5 V steps, not the 0.6 V step from
       3.6 V to 3.0 V.
     - minor
     - The bench steps by 0.2, 0.6 and 0.8 V.
     - Row reset_in_supply_range.
   * - F5
     - The V-dip bench found its threshold on a 1 ms triangle, which
       reads the falling threshold 85 mV low at slow_cold.
     - minor
     - The V-dip bench uses the threshold bench's triangle (2 ms each way).
     - Bench brownout_vdip.
   * - F6
     - The start-up kick draws 1.44 to 1.55 uA, not a few hundred nA as
       described, and sits 25 % of current from an overshoot edge.
     - minor
     - The kick was taken out after CI showed overshoots on samples and
       restarts (failure note 27).
     - Rows ramp_peak_mismatch, brownout_slow_short_peak and
       brownout_slow_long_peak; startup_after_release in the pending list.

The reviewer found these held: no reset on steps from 3.6 V down to 2.4 V
with 0.3 to 10 us edges at fast_hot (start-up block alone), no reset and
READY high on a 3.6 V to 3.0 V step in 1 us at fast_hot (VREF -1.0 to
+0.4 %), the kick's overshoot at typical, -40 C and 3.6 V (0.23 %), at
fast_hot and -40 C (0.24 %) and at slow_cold and 3.6 V on five samples
(0.21 to 0.25 %), which CI later contradicted on other samples, and the grid's dips to 0 to 1.5 V at slow_cold (READY
error at most 0.0044 %).

11 Review of READY's M6 sense
-----------------------------

READY gained an M6 sense and a slower, corner-stable settling delay after
CI showed it high while VREF was held at VDD (failure note 36), and the
start-up block's dump, comparator routing and fast-drop sense changed with
its extraction (notes 37 to 39). One reviewer who had no part in it read
the specification, the plan's section 9 and commit cfe1639, and ran cases
of its own on schematics (one ngspice run at a time, seeds 1 to 8 for
mismatch).

.. list-table::
   :header-rows: 1
   :widths: 5 37 9 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VREF forced to 0.90 to 1.04 V (above the injector's release, below
       final) and released: READY stays high through the hold with VREF
       2.4 to 15.5 % low, and on release M6, driven hard on, lifts VREF
       up to 152 % (typ), 132 % (slow_cold) and 177 % (fast_hot) before
       READY falls. Charge kicks of 1 pC and 3 pC from VREF do the same on
       a smaller scale. It predates the change, and the trigger lies
       outside the specified load.
     - serious
     - Open: a second sense on d1 against d2 for M6 driven hard on, and a
       clamp on d1 in the op-amp.
     - Not covered by a row yet; the start-up bench holds VREF at 0 V and
       at VDD only.
   * - R2
     - After VREF is held at VDD, the loop keeps M6 partly on for about
       4 us at fast_hot while VREF falls from 3.2 to 1.9 V, and only the
       settling delay keeps READY low: the settling node peaks 0.1 V
       below READY's threshold at ff, 3.0 V and 125 C.
     - moderate
     - Open: a reference from nbias in place of d2, so that the trip point
       does not move with M4's current.
     - Row ready_error_restart at the locked corners (0.008 % at most, CI
       run of commit d848286); the ff, 3.0 V, 125 C case is not a row.
   * - R3
     - The sense trips 0.09 to 0.11 V above d1's regulated level, when M6
       carries about a third of its current, not near 0.6 V as the
       comment said; supply ripple of 0.6 V peak to peak at 1 MHz used
       70 mV of it at typ, a 1 uA load step 16 mV.
     - moderate
     - The comment now gives the trip point and the reference's 57 nA.
     - The reviewer's ripple and load-step runs; no row.
   * - R4
     - The current bench stood d2 in with 4.25 uA, while M4 carries 3.1 to
       7.1 uA over the corners, so the added current read low.
     - minor
     - The bench now uses 7.1 uA: 0.90 uA at fast_hot against 1 uA.
     - Row bor_supply_added.
   * - R5
     - On a slow fall at fast_hot the reset pulls VREF low about 25 ns
       before READY falls.
     - minor
     - None; VREF moves toward ground, the safe side.
     - Not covered.

The reviewer found these held (all run): the 1 us and 10 us ramps at the
three corners, where READY rises 5.6 to 8.9 us after the last busy signal
lets go; VREF forced to 1.08 to 2.8 V and released at the three corners
(error after release 0.007 % at most); supply steps of 0.2 to 0.8 V with
1 us and 10 us edges (no reset, READY stayed high); slow dips to 2.3 and
2.5 V; a 0 to 1 uA load step with 10 ns edges (no trip; VREF within
0.84 % with READY high); and 0.3 V of supply ripple from 0.1 to 10 MHz.
The grid, the threshold bench and the extracted start-up block were not
part of this review.

12 Open items
-------------

The pending list holds the V-shaped dips just below the falling threshold
(F1 and B3's last case, failure note 28), READY's delay on a dip that only
the limiter sees at slow_cold (F2, failure note 32), the start-up after the
release at slow_cold (note 27), the start-up block's extraction in the
whole circuit (note 39) and the parts of the macro's assembly, so signoff/vref.toml ends in SIGNOFF OPEN and the
assembled macro's configuration stands open until the macro is built. Every
block's configuration ends in SIGNOFF PASS (CI run named in the README). The
stretch rows of noise from 0.1 to 10 Hz miss their bounds (failure note
19); they gate nothing. The whole circuit's DC solution is fragile in
ngspice, so the small-signal benches hold their operating points from a
power-up (failure note 11), and the start-up block's labelled nets carry
nodesets too. R1 and R2 of section 11 are open and not yet held by rows.
