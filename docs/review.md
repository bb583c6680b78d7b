# Review table

Each finding of the plan's design review (R1 to R11, "Design review of the plan") and each case of
the second review of the plan (cases 1 to 3, filed with the first-cut issue), the test or run
that covers it, and its status at the first cut. Figures are from `signoff sim
signoff/seriesharvester.toml BENCH --corner C` runs on the schematics (the core is not drawn yet)
at the commit named in the README's table of results, unless a line names another run; the
whole table of rows at every corner is the README's. "met" and "missed" are the sign-off tool's
words for a row against its limit.

| id | finding or case | test or run | status now |
|---|---|---|---|
| R1 | Switch gate logic inverted | wake bench (vout_pre_pg_mv, row wake_switch_open); pd_toggle bench (pd_opens_switch: VOUT/VRES after a 20 us PD pulse); switch bench (vout_ramp_max_mv) | Gate = OR(PGB, PD) from VRES (sh_switch). wake_switch_open met at all three corners (see README); pd_opens_switch met at tt (0.15). |
| R2 | Closing the switch collapses VRES; PG chatters | wake_on bench: run until VOUT is within 50 mV of VRES plus 5 us (rows wake_close, wake_close_tail, wake_no_pg_fall, wake_vres_hold) | Current-limited soft start (about 12 uA into 10 pF at 1.1 V, switch bench). At tt: closed 0.68 us after PG, no PG fall, VRES never below 1.44 V after PG. Other corners: README table and signoff/pending. |
| R3 | The limiter cannot catch a fast rise at high power | startup bench: RF on at 0 dBm from VRES = 0, 1.0, 1.5 and 1.54 V (rows startup_peak, startup_device) | Tail-boost fast path compares levels; VREF decoupled (0.5 pF) so that it holds during the rise. At tt from 1.5 V: 1.90 V peak (it was 2.40 V before the decoupling). Other corners and starts: README table and signoff/pending. |
| R4 | Limiter loop too slow to compensate or to simulate | limiter_loop bench (Tian probe, 1 uA to 2 mA, 2 kohm and 10 Mohm); clamp bench drift figure and run length | pm_deg 59.8 deg at tt (worst case 1 uA, 10 Mohm). The clamp bench runs 2 us of RF from a 1.5 V preset (4,330 cycles; its length is tstop in benches/clamp.sp) and prints its drift (row clamp_settled). |
| R5 | PG undefined while the reference starts, collapses or re-biases | ramp bench at 1 V/ms and 10 V/us up and down (rows ramp_rise, ramp_pg_low, ramp_rdy); pd_toggle bench (pd_release_clean, pd_release_back) | PG gated by RDY and by a settle delay after RDY and after PD falls; the bias-good detector reads NB (first cut read the start-up kick as good: PG rose at 0.98 V and fell again in the wake-up run). ramp_pg_low is missed at 10 V/us (PG still high at VRES = 0.61 V on the way down); see signoff/pending. |
| R6 | PD's driver has no reset | pd_toggle bench (pd_rdy_unchanged); ramp bench with PD undriven (ramp_pd_leaker, ramp_rdy) | RDY exported, PD cannot move it (met at tt, 1.0). The leaker holds an undriven PD at 0 V in the ramp runs at tt. |
| R7 | Split storage too small at Cp = 5 pF | size.py's record (docs/sizing.md, Pump capacitor); pce bench prints droop_p1_v, droop_q1_v, droop_p2_v, droop_q2_v | Cp = 7.5 pF chosen by size.py. The split nodes swing 0.62 to 0.64 V peak-to-peak across their storage halves at -6 dBm, tt: the lift is largely lost, and twin_gain is missed (attempts in signoff/pending). |
| R8 | One p-well per pair cannot serve split stages | unit test tests/test_tools.py (WellDiodes: each NMOS of stages 2 and 3 in its own p-well, P1, Q1, P2, Q2, each well's junction present once); twin bench on both schematics with the well loads | Met in the unit tests. LVS of the drawn core: not built yet (signoff/pending, key layout). |
| R9 | The RF swing at -6 dBm leaves the PMOS below threshold | `make tables` threshold table (build/tables/thresholds.csv: pfet_01v8 0.80 / 0.91 / 0.64 V at tt / ss_cold / ff_hot); pce and sens benches at ss_cold | Sized at ss_cold for a 1.0 V differential peak (docs/sizing.md). pce and sens at ss_cold: README table. |
| R10 | Wake-up split leaves out reference and divider settling | wake bench at every corner | Boost while PD = 0 and PG = 0 (sh_refpg). At tt PG rises 1.12 us after RF on, at VRES = 1.44 V: the settle delay after RDY, not the charging, sets it. At ss_cold PG rises at VRES = 0.71 V, far below its threshold: open (signoff/pending). |
| R11 | The power-good error stack has no margin | pg bench, 30 mismatch samples at each corner (rows pg_rise, pg_hyst) | At tt (30 samples, run of the sh_refpg first cut): vrise mean 1.062 V, sigma 20 mV, met; hysteresis missed by one outlying sample. VREF spread over corners about +-10% against the +-3% budget: pg_rise missed at ss_cold and ff_hot. See signoff/pending. |
| case 1 | No bench sees the load switch close, and the soft start outlasts the run-on | wake_on bench (as R2), VOUT 10 pF and 1 Mohm, the largest VOUT capacitance the macro is specified for (README) | Fixed: the run goes on until the switch has closed plus 5 us (10 us in all), fails if it never closes or PG falls; the soft start now closes in 0.68 us at tt. |
| case 2 | A capacitor fast path passes both presets but lets VRES exceed 1.95 V from 1.5 V | startup bench from 1.5 V and 1.54 V (just below the lowest clamp onset allowed), every corner | Was open at the first cut: 2.40 V at tt from 1.5 V (VREF rose with VRES). Fixed at tt (1.90 V) by decoupling VREF and a level-based hold; corners: README table and signoff/pending. |
| case 3 | Well capacitance on the split nodes removed once the core is drawn | tests/test_tools.py WellDiodes (each well's bottom and sidewall junction present exactly once in sh_mult and sh_mult_conv) and its planted case tests/planted/drop_pwell_diode.txt | The schematics of both multipliers carry the diodes at estimated area. The extracted netlist does not exist yet: the rule that the drawn core keeps them is in signoff/pending (key extract). |

## Bench run times

Wall time of one bench at one corner, read from the runs named above (8 runs sharing 8 cores):
listed in the README beside the table of results. An RF bench is meant to take at most 3 minutes;
the wake_on bench (10 us of RF) takes longer, and that is in signoff/pending (key runtime).
