Design review
=============

The plan was reviewed before any circuit (findings R1 to R11), a second review of the plan added
three cases, and the landed first cut was reviewed from its netlists and waveforms (D1 to D15).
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
     - wake_on bench run 5 us past the switch closing (startup_switch, wake_no_pg_fall,
       wake_vres_hold)
     - met at every corner (switch closed 0.19 to 0.55 us after PG, no PG fall, VRES at least 1.455 V)
   * - R3
     - The limiter cannot catch a fast rise at 0 dBm
     - critical
     - level-steered tail boost through CT, level-released start-up hold, 16 um shunt
     - startup bench from VRES = 0, 1.0, 1.5 and 1.54 V (startup_peak, startup_device)
     - met from the presets 1.0, 1.5 and 1.54 V at every corner; missed from VRES = 0 at ff_hot only (1.964 V in the CI of 9c3baa5, 1.967 V in that of a3f3dee; 1.627 V tt, 1.887 V ss_cold) after the stack guard removed the VREF overshoot (docs/failures.md, G21 and L9); listed
   * - R4
     - Limiter loop too slow to compensate or to simulate
     - serious
     - the reservoir pole dominates; the clamp bench covers the settling (2 us, drift printed)
     - limiter_loop bench (Tian probe, 1 to 500 uA, 2 kohm to 10 Mohm, VREF and NB from
       sh_refpg); clamp_settled
     - limiter_pm 48.6 to 51.8 deg, met (signoff notes that the loop bench's operating point converged only by its transient fallback); clamp 1.75 to 1.79 V, met
   * - R5
     - PG undefined while the reference starts, collapses or re-biases
     - critical
     - PG and RDY held low without bias from VRES = 0; RDY gated on VREF's own level; a settle
       timer after RDY and after PD
     - ramp bench at 1 V/ms and 10 V/us (startup_ramp, ramp_pg_low, ramp_rdy); pd_toggle bench
     - startup_ramp (1.10 to 1.13 V at 1 V/ms), ramp_pg_low (at least 0.875 V), ramp_rdy and the pd_toggle rows met at every corner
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
     - met at every corner (1.22 / 1.30 / 1.56 us at tt / ss_cold / ff_hot, CI of a3f3dee) since the stack guard (docs/failures.md, G21)
   * - R11
     - The power-good error stack has no margin
     - critical
     - VREF from three stacked nfet_01v8 / nfet_01v8_lvt threshold differences; taps of one
       17-unit chain (6/17 rising, 7/17 falling)
     - vref bench (vref_clamp, vref_pg); pg bench, 30 samples at each corner (pg_rise, pg_hyst)
     - vref rows met (0.386 to 0.404 V); pg_rise and pg_hyst met at tt and ff_hot, missed at ss_cold by one sample of 30 (docs/failures.md, G20); listed
   * - case 1
     - No bench sees the load switch close, and the soft start outlasts the run-on
     - serious
     - wake_on runs until VOUT is within 50 mV of VRES plus 5 us, with 10 pF and 1 Mohm
     - wake_on bench (startup_switch, wake_close_tail)
     - met at every corner
   * - case 2
     - A capacitor fast path passes both presets but lets VRES exceed 1.95 V from 1.5 V
     - critical
     - startup bench from 1.5 V and 1.54 V as well
     - startup bench (startup_peak, startup_device)
     - met from the presets 1.0, 1.5 and 1.54 V at every corner; missed from VRES = 0 at ff_hot only (1.964 V in the CI of 9c3baa5, 1.967 V in that of a3f3dee; 1.627 V tt, 1.887 V ss_cold) after the stack guard removed the VREF overshoot (docs/failures.md, G21 and L9); listed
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
     - missed: -4.58% at ss_cold, +3.69% at tt, +1.72% at ff_hot (first cut -11.5% settled at ss_cold); listed with its best figure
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
     - met: 0.386 to 0.391 V at 1.1 V and 0.399 to 0.404 V at 1.75 V over the corners
   * - D4
     - Hysteresis lost without mismatch (nA divider re-settling, boosted VREF)
     - critical
     - taps of one chain, switched by a latched decision; the core is never boosted
     - pg bench, 30 samples (pg_hyst)
     - met at tt and ff_hot without and with mismatch; one sample of 30 at ss_cold rises early (G20)
   * - D5
     - Early PG from undriven logic at ss_cold
     - critical
     - natives at VGS = 0 and 50 fF hold PG and RDY low from VRES = 0; RDY gated on VREF
     - wake bench (startup_wake_pg); ramp and wake_on benches, PG judged against VRES/2
     - met: PG first rises at VRES 1.56 to 1.71 V in the wake run
   * - D6
     - PG high through a fast fall
     - critical
     - bias-free fall detector clears the decision and empties PG
     - ramp bench at 10 V/us (ramp_pg_low); rf_drop bench (rf_drop_pg_fall)
     - met: PG low above 0.875 V on the 10 V/us fall and at 0.91 V or more in the RF interruption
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
     - met at every corner (VRES back at 1.67 V or more at ss_cold); the tail recovers slowly (L4)
   * - D9
     - Start-up overshoot at ff_hot; capacitive divider off its ratio
     - critical
     - ramp-driven hold MLK removed; CDB resized so the fast tap is 3/13 with its loads
     - startup bench (startup_peak, startup_device); AC run of the tap recorded in
       docs/failures.md (L2)
     - met from the presets 1.0, 1.5 and 1.54 V at every corner; missed from VRES = 0 at ff_hot only (1.964 V in the CI of 9c3baa5, 1.967 V in that of a3f3dee; 1.627 V tt, 1.887 V ss_cold) after the stack guard removed the VREF overshoot (docs/failures.md, G21 and L9); listed
   * - D10
     - Loop margin judged at an ideal reference
     - serious
     - the loop bench biases the limiter from an sh_refpg instance at each corner
     - limiter_loop bench (limiter_pm)
     - limiter_pm 48.6 to 51.8 deg, met (signoff notes that the loop bench's operating point converged only by its transient fallback); clamp 1.75 to 1.79 V, met
   * - D11
     - A bench floor hides PG
     - serious
     - ramp, wake and wake_on judge PG against VRES/2 from VRES = 0
     - ramp bench (startup_ramp, ramp_pg_low)
     - fixed in the benches; startup_ramp (1.10 to 1.13 V at 1 V/ms), ramp_pg_low (at least 0.875 V), ramp_rdy and the pd_toggle rows met at every corner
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
       tail boost (it needs NB), the clamp is stated per corner, RDY follows VREF's level, PD's
       leaker is a pair of diodes, the loop bench names no CFF, match.inc notes its 81.5%
     - reading of the files named
     - fixed
   * - D14
     - Currents and junctions not judged
     - serious
     - currents given at every corner in the README; the divider's p-wells modelled as level-1
       diodes balanced by dummy wells
     - iq bench (tt); pg bench prints the block's current with PD asserted and not
     - iq 150 nA at tt (met); the currents at every corner are in the README
   * - D15
     - An RF interruption after PG
     - critical
     - fall detector clears PG; RDY latched once up; switch gate held at VSS once closed and its
       hold-up capacitor coupled only while PG is low
     - rf_drop bench (rf_drop_pg_fall, rf_drop_rdy_once, rf_drop_switch_gate, rf_drop_pg_back,
       rf_drop_pg_back_level, rf_drop_vres_max); switch bench (switch_gate_fall,
       switch_no_pump)
     - met at every corner: PG falls at 0.91 V or more, RDY once, switch gate at -19 mV at the lowest, PG back within 0.26 us, VRES at most 1.80 V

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
