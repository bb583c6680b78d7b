# seriesharvester

A 433 MHz RF-to-DC harvester hard macro on SKY130 (sky130A) for a passive RFID and sensor tag.
It turns the RF power that an antenna and an off-macro L-match deliver into a clamped supply,
VRES, with a power-good flag, PG, a ready signal, RDY, for the tag's always-on logic, and a
switched supply, VOUT, for the rest of the tag.

- Three-stage cross-coupled differential-drive rectifier with split storage capacitors
  (sh_mult), charging a 20 pF reservoir (cap_mim_m3_1). Its core is drawn with gdstk. Every
  bench that holds the multiplier simulates its Magic extraction; the pg, vref, switch and
  limiter_loop benches hold no multiplier, and the twin comparison is two schematics.
- Shunt limiter (sh_limiter): a subthreshold five-transistor OTA compares 3/13 of VRES with VREF
  and drives a 16 um nfet_01v8 shunt. A capacitor from VRES into the OTA tail boosts it on a fast
  rise once the reference is valid. Until then a latch holds the shunt gate low, and a bias-free
  start-up clamp (a diode stack mirrored into a 200 um shunt) holds VRES from about 1.1 V
  (ff_hot) to 1.8 V (ss_cold).
- MOS-only reference (sh_refpg): three stacked threshold differences of nfet_01v8 against
  nfet_01v8_lvt give VREF (@VREF11@ at VRES = 1.1 V, @VREF175@ at the clamp),
  shared with a hysteretic power-good comparator on two taps of one 17-unit divider, and a ready
  detector. RDY and the comparator's settle wait for a replica of the reference stack's top
  branch, and a bias-free VRES level clears PG on falls of any rate.
- PMOS load switch with soft start (sh_switch), gate OR(PGB, PD) driven from VRES.

Status: the core is drawn, DRC and LVS clean, and extracted; the other blocks are schematics.
The Python model is fitted at every corner from block runs and held to the transistors; the
datasheet ([docs/datasheet.md](docs/datasheet.md)) gives the curves and figures with their
sources. Every mode change (cold start, slow and fast falls, a dip and return, PD) has a bench
that counts PG and RDY edges at every corner. What is not met or not built is listed in
`signoff/pending`, which `make test` prints.

![Layout of the sh_mult core](docs/sh_mult_layout.png)

The drawn core measures 146.9 x 243.9 um (35,828 um2 by signoff's figure sh_mult.area_um2): six
7.5 pF pump capacitors and four 100 fF storage halves on two metal3 bottom plates, one per RF
line, with the devices in a row below them. Each NMOS of stages 2 and 3 sits in its own p-well
island in one deep n-well at VRES. Made by `make gds`; the picture by
`$PYTHON_EXE layout/plot.py`.

## Block diagram

```
 bench only                                macro sh_top
 ┌──────────────────────────┐   RFP  ┌──────────┐  VRES ──┬─────────────┬────────────┬───────────┐
 │50 Ω src─balun─L-match(Q30)├───────┤ sh_mult  ├─────────┤ C_RES 20 pF │ sh_limiter │ sh_switch ├── VOUT
 └──────────────────────────┘   RFN  │ 3 stages │         │ (cap_mim)   │ OTA+shunt  │ PMOS,     │
                                     └──────────┘         │             │            │ soft start│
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
| VRES | out | harvested supply, 1.0 to 1.5 V working; clamps at 1.75 to 1.79 V at 0 dBm in steady state; 20 pF inside |
| VOUT | out | VRES switched to the tag once PG = 1 and PD = 0; tested with 10 pF and 1 Mohm, the largest VOUT capacitance it is specified for |
| PG | out | power good: rises at @PGRISE@ and falls at @PGFALL@ at tt / ss_cold / ff_hot, means of 30 mismatch samples (pg bench, @CI@; spread in the datasheet) |
| RDY | out | the reset of the tag's always-on logic: rises once VRES passes about 0.8 V and the reference's headroom replica passes with its start-up kick over; then held until VRES falls to @RDYREL@ (1 V/ms fall, ramp bench, @CI@); PD cannot force it |
| PD | in | power down: opens the switch and drops the comparator to its leakage floor, holding its decision; undriven, a keeper pulls it to VSS |
| VSS | ground | |

## Table of results

The specification's rows and the project's own, worst over the three corners (tt 27 C, ss_cold,
ff_hot), from `bash .ci/run` (which runs `make test`) on a clean clone of @CI@, with the
locked folder beside it: @CITIME@ minutes on 8 cores, exit 0. The macro's configuration ended in
SIGNOFF OPEN (every row missed is in signoff/pending), the drawn core's in SIGNOFF PASS. Where a
bench holds the multiplier it is the core's Magic extraction, and the other blocks are
schematics, which signoff reports as "on the schematic"; the twin row compares two schematics.
The planted fault of the model (the limiter's reference input wired to NB in sh_top) was caught
by model_error, and the core's two by LVS. Run times of each bench: docs/runtimes.md, from the
same run. Per-corner figures are in the datasheet.

The drawn core alone (signoff/sh_mult.toml; DRC clean, LVS match, both planted faults caught):

@CORETABLE@

The macro (signoff/seriesharvester.toml):

@MACROTABLE@

Open, each listed in signoff/pending with its cause:

- twin_gain: @TWIN@ against +10%, out of reach after seven recorded sizing attempts and the
  what-ifs of the third review; the split's PMOS lose more forward drop than the twin's at
  ss_cold.
- wake: PG @WAKE@ after RF on, against 2 us. After its start-up kick the reference core runs far
  above its current and settles with a time constant of about 10 us, and PG waits for the stack
  guard to let go, and even then PG rises on a VREF still 12% low at tt. Every recorded attempt
  to shorten this broke another start or return case, or decided PG on a VREF further off.
- restart_dip_vref: after a dip of VRES to 0.4 V and back, VREF is up to @DIP@ off its settled
  value while PG is high, for the same reason.
- At the crossings run outside CI (doc/design_review.rst), PG stays high down to 0.704 V at ss,
  70 C, RDY falls at 0.866 V at ff, 0 C on a slow fall, and some limiter loop cases settle off
  the clamp, so their margins are not read.

Currents from the reservoir held at 1.5 V, RF off (iq bench at each corner, `signoff sim
signoff/seriesharvester.toml iq --corner C` at @IQCOMMIT@, with `--at pd_on=0 --at
rvout=1e15` for PD = 0; the row iq is judged at tt alone):

| condition | tt | ss_cold | ff_hot |
|---|---|---|---|
| PD asserted (row iq) | @IQ_PD@ |
| PD = 0, PG high, switch closed, VOUT unloaded | @IQ_ON@ |

## Getting started

```
bash .ci/run             # installs make and python3-numpy (apt) and gdstk (PyPI), then make test
make model sweep-power   # the model fitted at every corner, then its power sweep and 1 nF charge
```

`bash .ci/run` needs root for apt. On a clean clone of @CI@ it took @CITIME@ minutes on 8
cores, and its last lines are each configuration's verdict and the list signoff/pending.
`make model sweep-power` needs nothing more than CI installed and took @MODELTIME@ on the same
machine (the model bench at the three corners side by side, then the sweeps).

## Commands

The project needs the sign-off tool `signoff` (on this machine's PATH), ngspice, Magic, Netgen,
KLayout, Python 3 with numpy and gdstk, and the SKY130 kit under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. The drawn core's own configuration ends in
`SIGNOFF PASS`; the macro's ends in `SIGNOFF OPEN`, because every row that fails there is listed
in `signoff/pending`.

- `make test`: the tests. It draws the core, makes the generated views again under
  build/rebuilt/, runs the unit tests, then `signoff run` on signoff/sh_mult.toml (DRC, LVS,
  extraction, the core bench, the faults) and on signoff/seriesharvester.toml (every row at every
  corner), then prints `signoff/pending`. CI (`.ci/run`) installs what it uses and runs this.
- `make signoff`: the two `signoff run`s alone.
- `make tables`, `make size` (sh_mult, sh_mult_conv, docs/sizing.md and the twin's schematic copy
  sh_mult_sch with the drawn wells), `make match` (the benches' L-match, benches/match.inc),
  `make gds` (build/gds/sh_mult.gds and its well record), `make extract`
  (build/extracted/sh_mult.spice), `make rebuilt`.
- `make model`: the model bench at the three corners, side by side, which writes the fitted parameters to
  build/model/params_CORNER.json. `make sweep-power`: the
  model from -20 to 0 dBm at 10k, 39k, 100k and 1 Mohm and the charge of a 1 nF reservoir, into
  docs/sweep_power.csv and docs/charge_1nf.csv. `make plots`: the datasheet's plots from them
  (needs matplotlib).

## Files

- spice/: one block a file: sh_top (instances and the reservoir), sh_mult (devices only: the
  drawn core's schematic), sh_mult_conv and sh_mult_sch (the twin comparison's schematics),
  sh_limiter, sh_refpg, sh_switch.
- layout/: sh_mult.py (the gdstk drawing), plot.py (the picture above).
- benches/: one plain ngspice deck a bench; frontend.inc (50 ohm source with delivered-power
  control, ideal balun, L-match with Q = 30), match.inc (generated), load.inc (the body shared
  by the load benches).
- model/: harvester.py (the model's equations), fit.py (fits from block records), bench.py (the
  command bench of the row model_error, with its decks in model/decks/), sweep.py (the sweeps).
- tools/: tables.py, size.py, tune_match.py, refpg_divider.py, runtimes.py, plots.py. tests/: unit tests,
  their cases (tests/cases/) and the planted faults (tests/faults/).
- signoff/: seriesharvester.toml and sh_mult.toml with the locked limits they include, pending.
- doc/design_review.rst: every review finding with its test or run and status.
- docs/: datasheet.md with its plots, sweep_power.csv and charge_1nf.csv (generated by make
  sweep-power), sizing.md (generated), failures.md (each design failure: cause and fix),
  runtimes.md (generated by tools/runtimes.py), attempts/ (the records of the twin row's
  attempts).
