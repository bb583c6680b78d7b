# Review table

Each finding of the plan's design review (R1 to R11, "Design review of the plan") and each case of
the second review of the plan (cases 1 to 3, filed with the first-cut issue), the test or run
that covers it, and its status at the first cut. Figures are from `signoff sim
signoff/seriesharvester.toml BENCH --corner C` runs on the schematics (the core is not drawn yet)
and of `make test` (its `signoff run`) at the commit named in the README's table of results; the
whole table of rows at every corner is the README's. "met" and "missed" are the sign-off tool's
words for a row against its limit.

| id | finding or case | test or run | status now |
|---|---|---|---|
| R1 | Switch gate logic inverted | wake bench (vout_pre_pg_mv, row wake_switch_open); pd_toggle bench (pd_opens_switch: VOUT/VRES after a 20 us PD pulse); switch bench (vout_ramp_max_mv, switch_open) | Gate = OR(PGB, PD) from VRES (sh_switch). wake_switch_open met at all corners (40 to 56 mV, the Miller capacitor's kick); pd_opens_switch met at all corners (0.15); switch_open met (14 to 47 ns). |
| R2 | Closing the switch collapses VRES; PG chatters | wake_on bench: run until VOUT is within 50 mV of VRES plus 5 us (rows wake_close, wake_close_tail, wake_no_pg_fall, wake_vres_hold) | Current-limited soft start (about 12 uA into 10 pF at 1.1 V). Met at tt and ff_hot (closed 0.68 and 0.63 us after PG, no PG fall, VRES at least 1.32 V after PG). Missed at ss_cold: PG rises early (R10), the switch closes at VRES = 0.72 V and PG falls; listed. |
| R3 | The limiter cannot catch a fast rise at high power | startup bench: RF on at 0 dBm from VRES = 0, 1.0, 1.5 and 1.54 V (rows startup_peak, startup_device) | VREF decoupled, a reference-valid hold with a bias-free level release. Peak from 0 V: 1.70 V tt, 1.89 V ss_cold, 1.84 V ff_hot. Missed at ff_hot from the presets (2.04 V from 1.0 V; 2.13 V across a multiplier device from 1.5 V); listed. |
| R4 | Limiter loop too slow to compensate or to simulate | limiter_loop bench (Tian probe, 1 uA to 2 mA, 2 kohm and 10 Mohm); clamp bench drift figure and run length | limiter_pm met at all corners (59.2 to 60.3 deg; worst case 1 uA, 10 Mohm). The clamp bench runs 2 us of RF (866 cycles) from a 1.5 V preset; its drift over the last 200 cycles is at most 0.063% (row clamp_settled, met). |
| R5 | PG undefined while the reference starts, collapses or re-biases | ramp bench at 1 V/ms and 10 V/us up and down (rows ramp_rise, ramp_pg_low, ramp_rdy); pd_toggle bench (pd_release_clean, pd_release_back) | PG gated by RDY and a settle delay after RDY and after PD falls; the bias-good detector reads NB. pd_release_clean met at all corners; ramp_rdy met. Missed: ramp_rise (PG at 0.60 V on the 10 V/us ramp at tt and ss_cold; 0.82 V at ff_hot, 1 V/ms), ramp_pg_low (PG high at 0.61 V on the 10 V/us fall), pd_release_back at ff_hot; listed. |
| R6 | PD's driver has no reset | pd_toggle bench (pd_rdy_unchanged); ramp bench with PD undriven (ramp_pd_leaker, ramp_rdy) | RDY exported; PD cannot move it: pd_rdy_unchanged met at all corners. Missed: an undriven PD sits at 0.28 to 0.45 V (it reads as 0, but the row asks for 0.2 V); listed. |
| R7 | Split storage too small at Cp = 5 pF | size.py's record (docs/sizing.md, Pump capacitor); pce bench prints droop_p1_v, droop_q1_v, droop_p2_v, droop_q2_v | Cp = 7.5 pF chosen by size.py. The split nodes swing 0.62 to 0.64 V peak-to-peak across their storage halves at -6 dBm, tt: most of the lift is lost, and twin_gain is missed at every corner after three attempts (docs/failures.md, item 3); listed with its best figure. |
| R8 | One p-well per pair cannot serve split stages | unit test tests/test_tools.py (WellDiodes: each NMOS of stages 2 and 3 in its own p-well, P1, Q1, P2, Q2, each well's junction present once); twin bench on both schematics with the well loads | Met in the unit tests. LVS of the drawn core: not built yet (signoff/pending, key layout). |
| R9 | The RF swing at -6 dBm leaves the PMOS below threshold | `make tables` threshold table (build/tables/thresholds.csv: pfet_01v8 0.80 / 0.91 / 0.64 V at tt / ss_cold / ff_hot); pce and sens benches at ss_cold | Sized at ss_cold for a 1.0 V differential peak (docs/sizing.md). Met at ss_cold: PCE 25.6% (18% needed, 7.6 points of margin), -10 dBm output 1.58 V. |
| R10 | Wake-up split leaves out reference and divider settling | wake bench at every corner | Boost while PD = 0 and PG = 0 (sh_refpg). wake met at all corners (0.48 to 1.12 us); at tt PG waits for the settle delay after RDY and rises at VRES = 1.43 V. At ss_cold PG rises at VRES = 0.71 V, before the reference is up: the row is met but the power-good is wrong, and wake_on shows it; listed under wake_no_pg_fall and wake_vres_hold. |
| R11 | The power-good error stack has no margin | pg bench, 30 mismatch samples at each corner (rows pg_rise, pg_hyst) | Met at tt. Missed: pg_rise mean -3 sigma 0.960 V at ss_cold, mean +3 sigma 1.224 V at ff_hot; pg_hyst 15.7 mV at ss_cold. The reference spreads about +-10% over corners (0.34 to 0.44 V) against the +-3% budget; listed. |
| case 1 | No bench sees the load switch close, and the soft start outlasts the run-on | wake_on bench (as R2), VOUT 10 pF and 1 Mohm, the largest VOUT capacitance the macro is specified for (README) | Fixed: the run goes on until the switch has closed plus 5 us (10 us in all) and fails if it never closes or PG falls; the soft start closes in 0.63 to 1.93 us. At ss_cold PG falls (early PG, R10): listed. |
| case 2 | A capacitor fast path passes both presets but lets VRES exceed 1.95 V from 1.5 V | startup bench from 1.5 V and 1.54 V (just below the lowest clamp onset allowed), every corner | Seen at the first cut: 2.40 V at tt from 1.5 V (VREF rose with VRES and a rise-driven hold kept the shunt off). Now met at tt and ss_cold; still open at ff_hot (2.04 V from 1.0 V, 2.13 V across a device from 1.5 V): listed. |
| case 3 | Well capacitance on the split nodes removed once the core is drawn | tests/test_tools.py WellDiodes (each well's bottom and sidewall junction present exactly once in sh_mult and sh_mult_conv) and its planted case tests/planted/drop_pwell_diode.txt | The schematics of both multipliers carry the diodes at estimated area. The extracted netlist does not exist yet: the rule that the drawn core keeps them is in signoff/pending (key extract). |

## Bench run times

The longest ngspice run of each bench at each corner is in docs/runtimes.md (generated by
tools/runtimes.py from the same `make test` run). An RF bench is meant to take at most 3
minutes at one corner: pce, clamp, startup, twin and wake do (wake about 145 s); sens (195 s) and wake_on
(315 s) do not, and that is in signoff/pending (key runtime). The whole of CI took about 17 minutes.
