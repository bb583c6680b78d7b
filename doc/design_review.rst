Design review
=============

The plan was reviewed before any circuit (findings R1 to R11), a second review of the plan added
three cases, the landed first cut was reviewed from its netlists and waveforms (D1 to D15), and
the third round from its netlists and single-corner runs with inner nodes saved (E1 to E17).
Each finding is listed below with its severity, the fix or the reason for none, and the test or
run that covers it. "Met" and "missed" are the sign-off tool's words for a row against its limit;
the figures behind them are in the README's table of results, from the run that it names.

Severity: *critical* breaks the macro's function or a specification row at some corner;
*serious* costs margin or hides a failure; *minor* is text or bookkeeping.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 22 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - Switch gate NOR(PGB, PD) conducts before power-good and opens at it
     - critical
     - gate = OR(PGB, PD) driven from VRES, held at VRES from 0 V up (sh_switch)
     - wake bench (wake_switch_open); pd_toggle bench (pd_opens_switch); switch bench
     - met at every corner
   * - R2
     - Closing the switch onto 10 pF collapses VRES and PG chatters
     - critical
     - current-limited soft start; opening stays fast
     - wake_on bench, RF on 5.05 us past the switch closing (startup_switch, wake_no_pg_fall,
       wake_vres_hold)
     - met at every corner (switch closed 0.50 to 0.72 us after PG, no PG fall, VRES at least 1.278 V, RF on 5.05 us after the closing; CI of commit 197fc0a)
   * - R3
     - The limiter cannot catch a fast rise at 0 dBm
     - critical
     - tail boost through CT once the reference is valid, a reference-valid latch on the shunt
       gate and a bias-free start-up clamp (E6), 16 um shunt
     - startup bench from VRES = 0, 1.0, 1.5 and 1.54 V (startup_peak, startup_device)
     - met at every corner as read, within 1.5 us of RF on (2.5 us from 0 V): highest VRES 1.718 to 1.920 V over the presets, from VRES = 0 1.718 / 1.879 / 1.752 V at tt / ss_cold / ff_hot (E6); from 1.0 V at ff_hot VRES peaks after that window, above 1.95 V (1.967 V at 2.43 us, a copy of its deck run to 5 us outside CI, commit 0b2d9bb)
   * - R4
     - Limiter loop too slow to compensate or to simulate
     - serious
     - the reservoir pole dominates; the clamp bench covers the settling (2 us, drift printed)
     - limiter_loop bench (Tian probe, 1 to 500 uA, 2 kohm to 10 Mohm, VREF and NB from
       sh_refpg); clamp_settled
     - limiter_pm 48.1 / 49.7 / 51.2 deg at ff_hot / tt / ss_cold, met, every case on the clamp (clean-clone CI of commit e3c04bd; before it some cases settled off the clamp, docs/failures.md, H29); clamp 1.773 to 1.807 V, met
   * - R5
     - PG undefined while the reference starts, collapses or re-biases
     - critical
     - PG and RDY held low without bias from VRES = 0; RDY and a settle timer wait for a replica
       of the reference stack's top branch (E14); the timer runs again after PD
     - ramp bench at 1 V/ms and 10 V/us (startup_ramp, ramp_pg_low, ramp_rdy); pd_toggle bench
     - met at every corner: startup_ramp 1.11 to 1.13 V at 1 V/ms, ramp_pg_low at least 0.744 V over falls of 0.1 to 10 V/us, ramp_rdy, ramp_pd_leaker and the pd_toggle rows
   * - R6
     - PD's driver has no reset
     - serious
     - RDY exported as the tag's reset; PD cannot force it; undriven PD leaks low
     - pd_toggle bench (pd_rdy_unchanged); ramp bench (ramp_pd_leaker)
     - pd_rdy_unchanged met; ramp_pd_leaker met since the keeper pulls PD to VSS through a long NMOS gated by VRES (docs/failures.md, L8)
   * - R7
     - Split storage too small at Cp = 5 pF (each split node droops about 0.25 V)
     - serious
     - Cp chosen between 5 and 15 pF by size.py from the droop against the wake charge (7.5 pF);
       the storage halves are 100 fF after the twin attempts
     - docs/sizing.md (make size); pce bench droop figures
     - pce met at every corner
   * - R8
     - One p-well per pair cannot serve the split stages (Pk shorted to Qk)
     - critical
     - each NMOS of stages 2 and 3 in its own p-well island in the deep n-well, drawn so
     - LVS of the drawn core (signoff/sh_mult.toml); unit test WellDiodes.test_drawn_islands;
       the planted fault merged_pwells
     - LVS matches; the fault is caught by LVS
   * - R9
     - The -6 dBm swing leaves the PMOS below threshold at ss_cold
     - serious
     - sized at ss_cold from the tables, from the drive that -10 dBm really gives (0.78 V
       NMOS, 0.9 V PMOS)
     - make tables threshold table; pce and sens benches at ss_cold
     - met at ss_cold
   * - R10
     - Wake-up budget leaves out the reference and divider settling
     - critical
     - comparator boosted while the settle timer runs; divider ratio set by speed-up capacitors
     - wake bench at every corner (wake, startup_wake_pg)
     - missed at every corner (2.72 / 3.25 / 2.06 us at tt / ss_cold / ff_hot) since PG waits for the reference to come back from its start-up kick (E14, docs/failures.md, H13); listed after the recorded attempts of H13 and H15
   * - R11
     - The power-good error stack has no margin
     - critical
     - VREF from three stacked nfet_01v8 / nfet_01v8_lvt threshold differences; taps of one
       17-unit chain (6/17 rising, 7/17 falling)
     - vref bench (vref_clamp, vref_pg); pg bench, 30 samples at each corner (pg_rise, pg_hyst)
     - vref rows met (0.385 to 0.391 V at 1.1 V, 0.399 to 0.404 V at 1.75 V); pg_rise (1.013 to 1.211 V, mean +- 3 sigma) and pg_hyst (124 to 226 mV) met at every corner over 30 samples
   * - case 1
     - No bench sees the load switch close, and the soft start outlasts the run-on
     - serious
     - wake_on runs until VOUT is within 50 mV of VRES plus 5 us, with 10 pF and 1 Mohm
     - wake_on bench (startup_switch, wake_close_tail)
     - met at every corner: closed 0.50 to 0.72 us after PG, RF on 5.05 us beyond (CI of commit 197fc0a)
   * - case 2
     - A capacitor fast path passes both presets but lets VRES exceed 1.95 V from 1.5 V
     - critical
     - startup bench from 1.5 V and 1.54 V as well
     - startup bench (startup_peak, startup_device)
     - met at every corner as read, within 1.5 us of RF on (2.5 us from 0 V): highest VRES 1.718 to 1.920 V over the presets, from VRES = 0 1.718 / 1.879 / 1.752 V at tt / ss_cold / ff_hot (E6); from 1.0 V at ff_hot VRES peaks after that window, above 1.95 V (1.967 V at 2.43 us, a copy of its deck run to 5 us outside CI, commit 0b2d9bb)
   * - case 3
     - Well capacitance on the split nodes removed once the core is drawn
     - serious
     - the drawn core's schematic holds devices only; Magic extracts each well junction once, as
       area capacitance at drawn area (120 aF/um2: p-well to deep n-well, deep n-well and
       n-well to substrate); the twin's schematic copy carries each drawn well once as level-1
       diodes at drawn area and perimeter
     - unit tests WellDiodes (areas compared with the layout's record; a doubled area and a
       deleted diode must fail)
     - fixed; the extraction carries no junction current and no voltage dependence, because
       signoff takes only kit devices in an extracted netlist (docs/failures.md, K7)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 22 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - D1
     - The split multiplier loses to its twin on forward drop, not reverse conduction
     - critical
     - volt budgets read from the waveforms; seven recorded attempts, both matches retuned each
       time (docs/failures.md, item 3); attempt 4 kept
     - twin bench at every corner (twin_gain)
     - missed: -4.58% at ss_cold (+3.69% tt, +1.72% ff_hot); listed as out of reach with its records (E1)
   * - D2
     - Twin bench not settled at ss_cold
     - serious
     - every stage node preset; two 2 us pre-runs extrapolate both outputs
     - twin_settled
     - met (drift at most 0.027%)
   * - D3
     - VREF spreads +-10% over corners (native follower)
     - critical
     - three stacked threshold differences of nfet_01v8 against nfet_01v8_lvt
     - vref bench (vref_clamp at 1.75 V, vref_pg at 1.1 V, 0.388 to 0.412 V)
     - met: 0.385 to 0.391 V at 1.1 V and 0.399 to 0.404 V at 1.75 V over the corners
   * - D4
     - Hysteresis lost without mismatch (nA divider re-settling, boosted VREF)
     - critical
     - taps of one chain, switched by a latched decision; the core is never boosted
     - pg bench, 30 samples (pg_hyst)
     - met at every corner with 30 samples: hysteresis 124 to 226 mV (mean +- 3 sigma), 124 mV at ss_cold at the lowest since the bias-free level was placed under the comparator's fall (E7)
   * - D5
     - Early PG from undriven logic at ss_cold
     - critical
     - natives at VGS = 0 and 50 fF hold PG and RDY low from VRES = 0; RDY waits for the
       headroom replica
     - wake bench (startup_wake_pg); ramp and wake_on benches, PG judged against VRES/2
     - met: PG first rises at VRES 1.260 to 1.537 V in the wake run
   * - D6
     - PG high through a fast fall
     - critical
     - bias-free fall detector clears the decision and empties PG
     - ramp bench at 10 V/us (ramp_pg_low); wake_on bench, RF interrupted (rf_drop_pg_fall)
     - met: PG low above 0.744 V over falls of 0.1 to 10 V/us and at 0.903 V or more in the RF interruption (CI of commit 197fc0a)
   * - D7
     - PG lost after PD at ff_hot
     - critical
     - the latch holds the decision through PD; PD no longer moves the tap or the reference
     - pd_toggle bench (pd_release_back)
     - met at every corner
   * - D8
     - Limiter lock-up after a fast fall
     - critical
     - MTD, a diode from the shunt gate into the OTA tail, takes the fall's charge from the gate
     - lockup bench at every corner (lockup_recover)
     - met at every corner (VRES back at 1.648 V or more); the tail recovers slowly (L4)
   * - D9
     - Start-up overshoot at ff_hot; capacitive divider off its ratio
     - critical
     - ramp-driven hold MLK removed; CDB resized so the fast tap is 3/13 with its loads
     - startup bench (startup_peak, startup_device); AC run of the tap recorded in
       docs/failures.md (L2)
     - met at every corner as read, within 1.5 us of RF on (2.5 us from 0 V): highest VRES 1.718 to 1.920 V over the presets, from VRES = 0 1.718 / 1.879 / 1.752 V at tt / ss_cold / ff_hot (E6); from 1.0 V at ff_hot VRES peaks after that window, above 1.95 V (1.967 V at 2.43 us, a copy of its deck run to 5 us outside CI, commit 0b2d9bb)
   * - D10
     - Loop margin judged at an ideal reference
     - serious
     - the loop bench biases the limiter from an sh_refpg instance at each corner
     - limiter_loop bench (limiter_pm)
     - limiter_pm 48.1 / 49.7 / 51.2 deg at ff_hot / tt / ss_cold, met, every case on the clamp (clean-clone CI of commit e3c04bd; before it some cases settled off the clamp, docs/failures.md, H29); clamp 1.773 to 1.807 V, met
   * - D11
     - A bench floor hides PG
     - serious
     - ramp, wake and wake_on judge PG against VRES/2 from VRES = 0
     - ramp bench (startup_ramp, ramp_pg_low)
     - fixed in the benches; met at every corner: startup_ramp 1.11 to 1.13 V at 1 V/ms, ramp_pg_low at least 0.744 V over falls of 0.1 to 10 V/us, ramp_rdy, ramp_pd_leaker and the pd_toggle rows
   * - D12
     - No faults, no rebuilt views; a test claims more than it checks
     - serious
     - faults storage_wrong_line (circuit, through make size) and merged_pwells (layout), both
       aimed at LVS; [[rebuilt]] for sh_mult, sh_mult_conv, sh_mult_sch, sizing.md and
       match.inc (make rebuilt); WellDiodes compares areas
     - signoff faults and rebuilt checks; unit tests
     - both faults caught by LVS; the five rebuilt views equal; unit tests pass
   * - D13
     - Text contradicts the runs
     - minor
     - README, failure notes and bench headers made true: the fast path is the level-steered
       tail boost (it needs NB), the clamp is stated per corner, RDY follows VREF's level, the
       loop bench names no CFF, match.inc notes its 81.5%
     - reading of the files named
     - fixed then; RDY's check of VREF's level was replaced in the third round (E14), and the
       texts were made true again from the CI run (E12)
   * - D14
     - Currents and junctions not judged
     - serious
     - currents given at every corner in the README; the divider's p-wells modelled as level-1
       diodes balanced by dummy wells
     - iq bench (tt); pg bench prints the block's current with PD asserted and not
     - iq 157 nA at tt (met); the currents at every corner are in the README
   * - D15
     - An RF interruption after PG
     - critical
     - fall detector clears PG; RDY latched once up; switch gate held at VSS once closed and its
       hold-up capacitor coupled only while PG is low
     - wake_on bench, RF stopped 5.05 us after the switch has closed and back once VRES is at
       0.7 V (rf_drop_pg_fall, rf_drop_rdy_once, rf_drop_switch_gate, rf_drop_pg_back,
       rf_drop_pg_back_level, rf_drop_vres_max; edges: rf_drop_pg_fall_once, rf_drop_pg_back_once,
       wake_pg_once, wake_rdy_once); switch bench (switch_gate_fall, switch_no_pump)
     - PG falls at 0.903 V or more, RDY once, switch gate at -18.5 mV at the lowest, VRES at most 1.74 V, met; PG back in 1.98 / 2.39 / 1.96 us at tt / ss_cold / ff_hot, missed at ss_cold since the slow-rise mend (H28, H32, H34; CI of commit 197fc0a); one PG fall, one PG return and one RDY rise at every corner

Review of the third round
-------------------------

The third round was reviewed from its netlists and from single-corner runs of the benches with
inner nodes saved (E1 to E17). E2 to E5 concern the drawn core and are taken up with the drawing
of the rest of the macro, the next round of work.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 22 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - E1
     - The split multiplier cannot reach its gain over the twin at ss_cold
     - critical
     - none: out of reach, from the twin bench's power budget and the what-ifs run again (Cp
       3 pF at every corner, PMOS gates one stage down at ss_cold)
     - twin bench (twin_gain); the three records under docs/attempts
     - missed, listed as out of reach: -4.58% at ss_cold (+3.69% tt, +1.72% ff_hot)
   * - E2
     - The drawn core couples each split node to the opposite phase's pump node (48 to 58 fF)
     - serious
     - next round, with the drawing of the rest of the macro
     - core bench on the extraction with and without the four couplings
     - open
   * - E3
     - The drawing folds the PMOS differently from the sizing, so ad, as, pd and ps describe
       fingers that are not drawn
     - serious
     - next round
     - LVS of the drawn core with its parameters compared
     - open
   * - E4
     - The metal2 track order breaks the mirror symmetry of the core
     - minor
     - next round; harmless for the rows today
     - extraction, coupling per net pair
     - open
   * - E5
     - The schematic's n-well junction uses the ps2dn values, and the extraction drops 26 to
       30 fF of well junction a split node
     - serious
     - next round
     - core bench with the kit's ps2nw values
     - open
   * - E6
     - Start-up from VRES = 0 at ff_hot overshoots because every clamp path needs VREF
     - critical
     - tail boost only on a valid reference (full-rail latch), a bias-free clamp through the
       start-up hold, no capacitively lifted enable
     - startup bench from VRES = 0, 1.0, 1.5 and 1.54 V (startup_peak, startup_device);
       pd_start bench (PD through the start)
     - startup_peak met as read, 1.718 to 1.920 V within 1.5 us of RF on (2.5 us from 0 V); from 1.0 V at ff_hot VRES peaks later, above 1.95 V; the pd_start rows met at every corner
   * - E7
     - pg_rise and pg_hyst at ss_cold: PG decided on a sagging VREF
     - critical
     - RDY and the comparator's settle wait for a replica of the stack's top branch; a
       bias-free VRES level, placed under the comparator's fall (docs/failures.md, H12)
     - pg bench, 30 samples at every corner (pg_rise, pg_hyst); ramp bench
     - met; vref rows (0.385 to 0.391 V at 1.1 V, 0.399 to 0.404 V at 1.75 V); pg_rise (1.013 to 1.211 V, mean +- 3 sigma) and pg_hyst (124 to 226 mV) met at every corner over 30 samples
   * - E8
     - The switch stays closed about 5 us after PG falls at low VRES
     - critical
     - the done latch's keepers are cut while it is reset, so the reset acts uncontested down to
       0.6 V (docs/failures.md, S1)
     - switch bench (switch_open_073, switch_open_060)
     - met: the switch opens 17 to 87 ns after PG falls at 0.73 V and 25 to 420 ns at 0.6 V
   * - E9
     - Probe sources, no wire loads and hand-typed junctions in the schematics
     - serious
     - probe sources moved to a bench copy of sh_limiter; estimated wire loads on the routed
       nodes of sh_limiter, sh_refpg and sh_switch, grouped by route length, with their basis
     - limiter_loop bench on the copy; reading of the three cells
     - fixed; the divider's well junctions stay level-1 copies of the kit's pw2dn at tt, because
       the kit's model stalls the transient (docs/failures.md, H7)
   * - E10
     - The model is judged only on the clamp
     - serious
     - own row at -10 dBm and 39 kohm; the threshold spread from 30 samples
     - model bench (model_error_39k)
     - met: model_error_39k 0.24 to 0.67% and model_error 0.13 to 1.28%
   * - E11
     - Measurements without known-answer tests; two mutations pass the suite
     - serious
     - known-answer, either-order and bad-input tests for each named measurement
     - make unit (tests/test_tools.py, tests/test_model_bench.py)
     - fixed; each of the two mutations, applied to a copy, fails unit tests (3 and 4 failures)
   * - E12
     - Documents contradict the runs
     - minor
     - this review, the README and the datasheet rewritten from the clean-clone run
     - reading of the files named against that run
     - fixed
   * - E13
     - Project rules broken in scripts and headers
     - minor
     - machine path and silent skips removed; the divider of sh_refpg typed out between markers
       and compared as a rebuilt view
     - make rebuilt; unit tests on short and missing inputs
     - fixed
   * - E14
     - RDY pulses twice and PG glitches on a fast rise from near 0 V
     - critical
     - RDY waits for the headroom replica with the kick over; VREF's level check removed
     - restart bench (restart_start_*, restart_back_*)
     - met at every corner: one RDY and one PG rise, no PG pulse under 1 us, at the start and on RF back;
       in the dip to 0.4 V and back one PG rise, no short pulse and no RDY fall (restart_dip_pg,
       restart_dip_pg_short, restart_dip_rdy, single-corner runs after the CI run)
   * - E15
     - PG stays high below 0.73 V on falls of 0.1 to 0.7 V/us; the RF interruption bench read its
       figure after RF had returned
     - critical
     - bias-free VRES level that clears PG; rf_drop_pg_fall reads before RF returns
     - ramp bench at 0.1, 0.25 and 0.5 V/us (ramp_pg_low); wake_on bench, RF interrupted
       (rf_drop_pg_fall)
     - met: ramp_pg_low at least 0.744 V; PG falls at 0.903 V or more before RF returns; missed at two crossings (Crossings below)
   * - E16
     - VREF comes back low after a dip to 0.4 V while PG is high
     - critical
     - VREF emptied without bias below the level, PG's settle re-armed on lost headroom
     - restart bench (restart_dip_vref)
     - missed: 51.3% at tt (51.3 / 48.6 / 5.5% at tt / ss_cold / ff_hot) with VREF settled before the dip; listed after the attempts of docs/failures.md, H14 and H15
   * - E17
     - The switch gate goes under VSS in a long dip to 0 V
     - serious
     - an lvt PMOS from VOUT to the gate, gated by VRES, ties the gate to VOUT once VRES is
       below it (docs/failures.md, S2)
     - switch bench (switch_gate_dip)
     - met: gate at -2.1 to -1.8 mV at the lowest

Findings after the third round
------------------------------

Raised against the third round from runs of the whole macro on slow ramps through 100 ohm under
mismatch, and from reading the documents against the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 22 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - F1
     - Slow rise at ff_hot: the latch releases before the bias, the start-up clamp's gate floats
       up, and a mismatch sample holds VRES at 0.96 V without PG
     - critical
     - the clamp's gate drained without bias while EN is low (docs/failures.md, L16)
     - ramp_mc bench, 30 samples (ramp_mc_clamp_off, ramp_mc_pg_rise_once, ramp_mc_pg_rise)
     - R2 at most 1.2 mV at 1.3 V and one PG rise in each of 30 samples at every corner, at 1.063
       to 1.193 V (F5)
   * - F2
     - PG on slow ramps before a valid decision, or again after it falls
     - critical
     - triggers on level, replica and comparator; PG after EN; core check and its start device;
       a wider replica PMOS (H18 to H22, H25 to H27, H33, H34)
     - ramp_slow at 1 V/s, ramp_mc at 1 V/ms, 30 samples a corner
     - met: one PG rise and one fall in every sample, inside the rising threshold and hysteresis
       at every corner (H26, H33, H34)
   * - F3
     - The documents overstate the 0 dBm start-up peak, VOUT before PG and the single PG and RDY
       edges
     - minor
     - the documents name the window, the load and the starts that the runs cover
     - reading against the startup, wake, ramp and restart runs
     - fixed
   * - F4
     - The documents call the held state of sens_start_state not reached from 0 V, yet a slow
       rise from a weak source reaches it at ss_cold
     - minor
     - the README, datasheet and pending list say so
     - reading against the documents
     - fixed in the text; the state itself is open (sens_start_state)
   * - F5
     - 1 V/ms rise at ff_hot: the core starts late and PG rises late, mean + 3 sigma 1.250 V
     - serious
     - start device MSS on the core check NV (H27, H33)
     - ramp_mc, 30 samples (ramp_mc_pg_rise_3s, ramp_mc_hyst_3s)
     - met at every corner, at most 1.210 V

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow, from an uncommitted copy of the configuration with four more corners: ss at 70 C,
ff at 0 C, ss with resistors and capacitors low, ff with them high (fast and hot at VRES = 1.0 V
where a bench holds VRES). Schematic blocks at the netlists of the second round, the core on its
extraction.

.. list-table::
   :header-rows: 1

   * - block and bench
     - ss, 70 C
     - ff, 0 C
     - ss, rc low
     - ff, rc high
     - result
   * - sh_mult, core (vres_v, extracted)
     - 1.971 V
     - 1.946 V
     - 1.752 V
     - 1.926 V
     - met (at least 0.9 V)
   * - sh_mult, twin (gain)
     - +3.59%
     - +2.67%
     - -2.72%
     - +2.51%
     - settled everywhere; none worse than ss_cold
   * - sh_limiter, limiter_loop (phase margin)
     - 46.6 deg
     - 51.4 deg
     - 50.7 deg
     - 46.8 deg
     - met (at least 45 deg)
   * - sh_switch, switch bench
     - met after MNS was widened (gate -21.0 mV at w = 1 against -20 mV)
     - met
     - met
     - met
     - kept as the row switch_gate_fall; ff_hot at VRES = 1.0 V met
   * - sh_refpg, pg (rise / hysteresis, no mismatch)
     - 1.109 V / 187 mV
     - 1.125 V / 187 mV
     - 1.114 V / 176 mV
     - 1.130 V / 185 mV
     - met; VREF 0.386 to 0.391 V, and 0.389 V at ff_hot with VRES = 1.0 V

The benches of the blocks changed in the third round were run again at the same four crossings
(schematics, `signoff sim` with the same uncommitted configuration): sh_refpg with its stack
guard, and sh_switch with its new PD keeper.

.. list-table::
   :header-rows: 1

   * - block and bench
     - ss, 70 C
     - ff, 0 C
     - ss, rc low
     - ff, rc high
     - result
   * - sh_refpg, pg (rise / hysteresis, no mismatch)
     - 1.106 V / 186 mV
     - 1.124 V / 187 mV
     - 1.114 V / 176 mV
     - 1.129 V / 185 mV
     - met
   * - sh_refpg, vref (VRES = 1.1 V / 1.75 V)
     - 0.386 / 0.400 V
     - 0.390 / 0.403 V
     - 0.385 / 0.399 V
     - 0.391 / 0.404 V
     - met (0.39 V and 0.40 V within 3%)
   * - sh_switch, switch bench
     - met (gate -10.4 mV)
     - met (gate -4.0 mV)
     - met (gate -6.0 mV)
     - met (gate -9.3 mV)
     - met, every row
   * - macro, ramp (PD undriven; PG low below 0.73 V)
     - PD 0.05 uV; PG low to 0.909 V
     - PD 0.28 uV; 0.923 V
     - PD 0.03 uV; 0.886 V
     - PD 1.5 uV; 0.946 V
     - met, every row

The third round's netlists of sh_refpg, sh_limiter and sh_switch (commit 7c902e5) were run at the
same four crossings with `signoff sim` from an uncommitted configuration that adds them (ss_70,
ff_0, ss_rclow and ff_rchigh, the last at vdd 1.0 V), the pg bench with its nominal sample
alone. The restart bench still had its dip 12 us after RF came back.

.. list-table::
   :header-rows: 1

   * - block and bench
     - ss, 70 C
     - ff, 0 C
     - ss, rc low
     - ff, rc high
     - result
   * - sh_refpg, vref (VRES = 1.1 V / 1.75 V)
     - 0.385 / 0.399 V
     - 0.390 / 0.403 V
     - 0.385 / 0.399 V
     - 0.391 / 0.404 V
     - met (0.39 V and 0.40 V within 3%), and 0.388 V at ff_rchigh with VRES = 1.0 V
   * - sh_refpg, pg (rise / hysteresis, no mismatch)
     - 1.115 V / 198 mV
     - 1.124 V / 185 mV
     - 1.123 V / 182 mV
     - 1.130 V / 187 mV
     - met (0.98 to 1.22 V, 100 to 250 mV), judged by hand because ``--samples 0`` leaves the
       pg rows out
   * - sh_switch, switch (open by PD / by PG at 0.73 V / at 0.6 V, gate minimum)
     - 16.1 / 32.9 / 67.7 ns, -9.0 mV
     - 16.9 / 23.8 / 42.2 ns, -3.9 mV
     - 20.7 / 50.7 / 168.6 ns, -4.9 mV
     - 11.9 / 18.9 / 28.3 ns, -8.8 mV
     - met, every row, and every row at ff_rchigh with VRES = 1.0 V (gate -9.4 mV)
   * - macro, ramp (lowest VRES with PG high / VRES at RDY release)
     - **0.704 V** / 0.290 V
     - 0.819 V / **0.866 V**
     - **0.715 V** / 0.303 V
     - 0.750 V / 0.338 V
     - ramp_pg_low missed at ss_70 and ss_rclow, ramp_rdy_release missed at ff_0, the other rows
       met
   * - macro, restart (RDY / PG rising edges at start and on RF back, dip VREF error)
     - 1 / 1, 1 / 1, **8.65%**
     - 1 / 1, 1 / 1, **6.36%**
     - 1 / 1, 1 / 1, **12.7%**
     - 1 / 1, 1 / 1, **6.00%**
     - restart_dip_vref missed at every crossing, the other rows met (dip 12 us after RF back)
   * - sh_limiter, limiter_loop (phase margin)
     - 46.4 deg
     - 53.5 deg (4 of 18 cases off the clamp)
     - 49.4 deg (5 of 18 off)
     - 48.5 deg (7 of 18 off)
     - met (at least 45 deg) on the cases that reached the clamp

Misses at the crossings, each listed in signoff/pending:

- ramp_pg_low: PG stays high down to 0.704 V at ss_70 (10 V/us fall) and to 0.715 V at
  ss_rclow (0.5 V/us).
- ramp_rdy_release: RDY falls at VRES = 0.866 V at ff_0 on the 1 V/ms fall, so a dip to between
  0.73 and 0.866 V resets the tag there.
- restart_dip_vref: 6.0 to 12.7%, as at the three sign-off corners.
- limiter_loop: at ff_0, ss_rclow and ff_rchigh, 4, 5 and 7 of the 18 cases settle off the clamp
  (VRES 0.08 to 1.0 V with the reference unstarted, mostly from ngspice's transient operating
  point after gmin and source stepping failed). Those cases read 180 deg or a margin at the
  wrong operating point, so the figures above cover the other cases only.
  Run again with the mended loop bench (docs/failures.md, H29) on the netlists of the slow-rise
  mend (commit e3c04bd): 46.2 / 51.5 / 47.7 deg at ss_70 / ss_rclow /
  ff_rchigh with every case on the clamp; at ff_0 the 100 uA operating point settles off the
  clamp, so the bench reads no margin there (53.1 deg at the lowest over the other currents).
