# seriesharvester

A 433 MHz RF-to-DC harvester hard macro on SKY130 (sky130A) for a passive RFID and sensor tag.
It turns the RF power that an antenna and an off-macro L-match deliver into a clamped supply,
VRES, with a power-good flag, PG, a ready signal, RDY, for the tag's always-on logic, and a
switched supply, VOUT, for the rest of the tag.

- Three-stage cross-coupled differential-drive rectifier with split storage capacitors
  (sh_mult), charging a 20 pF reservoir (cap_mim_m3_1).
- Shunt limiter: subthreshold five-transistor OTA against a MOS divider, wide NMOS shunt, and a
  bias-free fast path that compares levels (sh_limiter), clamping near 1.75 V.
- MOS-only reference (VREF 0.40 V, NB) with a hysteretic power-good comparator and a ready
  detector (sh_refpg).
- PMOS load switch with soft start, gate OR(PGB, PD) driven from VRES (sh_switch).

Status: first cut at transistor level, schematics only; the multiplier core is not drawn yet.
What is not met or not built yet is listed in `signoff/pending`, which `make test` prints.

## Block diagram

```
 bench only                                macro sh_top
 ┌──────────────────────────┐   RFP  ┌──────────┐  VRES ──┬─────────────┬────────────┬───────────┐
 │50 Ω src─balun─L-match(Q30)├───────┤ sh_mult  ├─────────┤ C_RES 20 pF │ sh_limiter │ sh_switch ├── VOUT
 └──────────────────────────┘   RFN  │ 3 stages │         │ (cap_mim)   │ OTA+shunt  │ PMOS,     │
                                     └──────────┘         │             │ +fast path │ soft start│
                                                          │  sh_refpg  VREF,NB ▲     └──▲──▲─────┘
                                                          └─► reference ───────┘  PG ───┘  │
                                                              comparator ─────────────► PG │
                                                              ready detector ─────────► RDY│
                                       PD (VRES domain, reset by RDY) ─────────────────────┘
```

## Pins (sh_top)

| pin | direction | function |
|---|---|---|
| RFP, RFN | in | differential RF from the off-macro L-match; no DC path inside but junctions; the balun holds them at 0 V DC |
| VRES | out | harvested supply, 1.0 to 1.5 V working, clamped below 1.95 V; 20 pF inside |
| VOUT | out | VRES switched to the tag once PG = 1 and PD = 0; tested with 10 pF and 1 Mohm, the largest VOUT capacitance it is specified for |
| PG | out | power good: designed to rise at 1.10 V; at tt without mismatch it rises at 1.075 V and falls at 0.937 V (`signoff sim signoff/seriesharvester.toml pg --corner tt --samples 0`, commit of this README) |
| RDY | out | VRES above about 0.8 V (0.765 V in the same run) and the reference started; the reset of the tag's always-on logic; PD cannot force it |
| PD | in | power down: opens the switch and drops the comparator to its leakage floor; undriven, a keeper pulls it low |
| VSS | ground | |

## Table of results

The specification's rows and the project's own, worst over the three corners (tt 27 C, ss_cold,
ff_hot), on the schematics: the core is not drawn yet. Copied from
build/signoff/seriesharvester/spec/table.md of `bash .ci/run` (which runs `make test`) on a clean
clone of commit 81289dc, 2026-12-24; verdict SIGNOFF OPEN (every row missed is in
signoff/pending). Run times of each bench: docs/runtimes.md, from the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -6 dBm, 39 kohm at the reservoir | at least 18 | 25.631 | % | ss_cold | 25.631 | 37.696 | met on the schematic |
| Output at -10 dBm, 100 kohm | at least 0.9 | 1.5817 | V | ss_cold | 1.5817 | 1.9143 | met on the schematic |
| Output at -10 dBm, 100 kohm, over the conventional twin of equal capacitor area (both schematic) | at least 10 | -8.9629 | % | ss_cold | -8.9629 | -1.2782 | missed on the schematic |
| Output at 0 dBm with no load | at most 1.95 | 1.9539 | V | ff_hot | 1.6061 | 1.9539 | missed on the schematic |
| Limiter loop phase margin, worst over its clamp currents and source resistances (the loop is stable) | at least 45 | 59.205 | deg | ss_cold | 59.205 | 60.319 | met on the schematic |
| Power-good rising threshold, untrimmed, mean +- 3 sigma of mismatch at each corner | at least 0.98, at most 1.22 | 0.95976 | V | ss_cold, 3sigma of 30 samples | 0.95976 | 1.2235 | missed on the schematic |
| Power-good hysteresis, mean +- 3 sigma of mismatch at each corner | at least 100, at most 250 | 15.669 | mV | ss_cold, 3sigma of 30 samples | 15.669 | 268.93 | missed on the schematic |
| Current from the reservoir held at 1.5 V, RF off, PD asserted: multiplier leakage, limiter, reference and comparator | at most 400 | 161.85 | nA | tt | 161.85 | 161.85 | met on the schematic |
| RF on at -6 dBm (39 kohm at the reservoir) to power-good | at most 2 | 1.1174 | us | tt | 0.48481 | 1.1174 | met on the schematic |
| Switched output before power-good rises: the switch stays open until then | at most 100 | 55.848 | mV | ss_cold | 40.405 | 55.848 | met on the schematic |
| Model against the transistors: output at -10 dBm, 100 kohm | at most 8 |  | % |  |  |  | not measured |
| Power-good at -14 dBm with a 1 Mohm load, on the model: output less the highest rising threshold | at least 0 |  | mV |  |  |  | not measured (stretch) |
| PCE of 25% at -6 dBm, 39 kohm, typical | at least 25 | 31.705 | % | tt | 31.705 | 31.705 | met on the schematic (stretch) |
| PCE bench: mean VRES of the last 100 RF cycles within 0.2% of the 100 before | at most 0.2 | 0.16303 | % | ff_hot | 0.030376 | 0.16303 | met on the schematic |
| PCE bench: power delivered into the match within 0.1 dB of -6 dBm | at least -0.1, at most 0.1 | 0.00017145 | dB | ss_cold | 0.00016694 | 0.00017145 | met on the schematic |
| -10 dBm bench: VRES settled to 0.2% over the last 200 RF cycles | at most 0.2 | 0.6119 | % | ff_hot | 0.091368 | 0.6119 | missed on the schematic |
| -10 dBm bench: delivered power within 0.1 dB | at least -0.1, at most 0.1 | 0.00057943 | dB | ss_cold | 3.8665e-06 | 0.00057943 | met on the schematic |
| Twin bench: both outputs settled to 0.2% | at most 0.2 | 0.22062 | % | ss_cold | 0.035887 | 0.22062 | missed on the schematic |
| Twin bench: both delivered powers within 0.1 dB of -10 dBm (the larger error) | at most 0.1 | 0.00057569 | dB | ss_cold | 0.00040558 | 0.00057569 | met on the schematic |
| Clamp bench: VRES settled to 0.2% (the run covers the limiter's settling) | at most 0.2 | 0.0625 | % | ff_hot | 0.032939 | 0.0625 | met on the schematic |
| Clamp bench: delivered power within 0.1 dB of 0 dBm | at least -0.1, at most 0.1 | 0.00060136 | dB | ff_hot | 0.00031777 | 0.00060136 | met on the schematic |
| RF on at 0 dBm, no load, from VRES preset at 0, 1.0, 1.5 and 1.54 V: highest VRES | at most 1.95 | 2.0432 | V | ff_hot vpre=1.0 | 1.6602 | 2.0432 | missed on the schematic |
| The same runs: largest voltage across any multiplier device or well | at most 1.95 | 2.1336 | V | ff_hot vpre=1.5 | 1.6951 | 2.1336 | missed on the schematic |
| PG rising to VOUT within 50 mV of VRES (10 pF and 1 Mohm on VOUT) | at most 5 | 1.9336 | us | ss_cold | 0.63112 | 1.9336 | met on the schematic |
| The run goes on at least 5 us after the switch has closed | at least 5 | 7.5816 | us | ss_cold | 7.5816 | 8.3506 | met on the schematic |
| PG never falls after it first rose (1 if it did) | at most 0 | 1 |  | ss_cold | 0 | 1 | missed on the schematic |
| Lowest VRES after PG, while the switch closes: within the 1.0 to 1.5 V working range | at least 1 | 0.71839 | V | ss_cold | 0.71839 | 1.4358 | missed on the schematic |
| VRES ramped at 1 V/ms and 10 V/us: PG rises no lower than the lowest rising threshold allowed | at least 0.98 | 0.59579 | V | tt rate=10000000.0 | 0.59579 | 1.5 | missed on the schematic |
| PG never high below 0.73 V, the lowest falling threshold the specification allows (0.98 V less 250 mV) | at least 0.73 | 0.60692 | V | tt rate=10000000.0 | 0.60692 | 0.91822 | missed on the schematic |
| RDY high (over 0.9 VRES) at 1.5 V | at least 0.9 | 0.99998 |  | ff_hot rate=10000000.0 | 0.99998 | 1 | met on the schematic |
| Undriven PD held low by the leaker | at most 0.2 | 0.44526 | V | tt rate=10000000.0 | 0.27586 | 0.44526 | missed on the schematic |
| PG/VRES while PD is high | at least -0.1, at most 0.1 | 0.00053244 |  | ss_cold | 0.00026836 | 0.00053244 | met on the schematic |
| PG/VRES in the first 0.5 us after PD falls: held low while the comparator settles | at least -0.1, at most 0.1 | 0.00021649 |  | ss_cold | 4.0276e-06 | 0.00021649 | met on the schematic |
| PG/VRES back high before each next event (1.4 V and 1.1 V, both above the falling threshold) | at least 0.9 | 1.2746e-05 |  | ff_hot | 1.2746e-05 | 0.99969 | missed on the schematic |
| RDY/VRES through both PD pulses | at least 0.9 | 0.99999 |  | ff_hot | 0.99999 | 1 | met on the schematic |
| VOUT/VRES at the end of each 20 us PD pulse (10 pF and 1 Mohm: the switch opened) | at least -0.1, at most 0.5 | 0.14821 |  | ff_hot | 0.14821 | 0.15148 | met on the schematic |
| Switch bench, VRES held at 1.1 V: PG rising to VOUT within 50 mV of VRES (10 pF, 1 Mohm) | at most 5 | 3.2522 | us | ss_cold | 1.5995 | 3.2522 | met on the schematic |
| Switch bench: PD rising to the switch open | at most 100 | 47.01 | ns | ss_cold | 14.24 | 47.01 | met on the schematic |
| Switch bench: the cell's current at 1.5 V, closed, VOUT unloaded (budget: switch driver and PD leaker 15 nA) | at least -1, at most 15 | 0.034627 | nA | tt | 0.034627 | 0.24454 | met on the schematic |

## Commands

The project needs the sign-off tool `signoff` (on this machine's PATH), ngspice, Python 3 and the
SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; today's
runs end in `SIGNOFF OPEN`: every row that fails is listed in `signoff/pending`.

- `make signoff`: the main job, `signoff run signoff/seriesharvester.toml` (every row at every corner).
- `make test`: the tests: unit tests of the tools and netlists, then the whole `signoff run`, then
  `signoff/pending` printed. CI (`.ci/run`) installs what it uses and runs this.

Also: `make tables` (device tables under build/tables/), `make size` (the two multiplier netlists
and docs/sizing.md), `make match` (the benches' L-match, benches/match.inc). The targets `gds`,
`extract`, `model` and `sweep-power` are not built yet and fail plainly.

## Files

- spice/: one block a file: sh_top (instances and the reservoir), sh_mult and sh_mult_conv
  (generated by tools/size.py), sh_limiter, sh_refpg, sh_switch.
- benches/: one plain ngspice deck a bench; frontend.inc (50 ohm source with delivered-power
  control, ideal balun, L-match with Q = 30), match.inc (generated by tools/tune_match.py),
  load.inc (the body shared by the load benches).
- tools/: tables.py, size.py, tune_match.py. tests/: unit tests and their planted cases.
- signoff/: seriesharvester.toml (cells, benches, own rows), seriesharvester.limits.toml (the
  locked limits, an equal copy), pending.
- docs/: sizing.md (generated), failures.md (each design failure: cause and fix), review.md
  (each review finding and case: its test or run and status).
