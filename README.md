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
  (ff_hot) to 1.8 V (ss_cold). While the latch is released the clamp's gate is drained without
  bias, so a slow rise cannot leave the clamp on.
- MOS-only reference (sh_refpg): three stacked threshold differences of nfet_01v8 against
  nfet_01v8_lvt give VREF (0.384 to 0.390 V at VRES = 1.1 V, 0.398 to 0.404 V at the clamp),
  shared with a hysteretic power-good comparator on two taps of one 17-unit divider, and a ready
  detector. RDY and the comparator's settle wait for a replica of the reference stack's top
  branch and for a check that the core carries its current, which also starts the core on a rise
  too slow for the start-up kick; a bias-free VRES level with
  hysteresis clears PG on falls of any rate, and PG follows the comparator's latch only once the
  latch has been enabled for about 0.1 us. The level, the replica and the comparator's output each
  drive the logic through a Schmitt trigger, so that neither a quasi-static ramp nor a dent in
  VRES as the switch moves leaves a logic input at mid-rail.
- PMOS load switch with soft start (sh_switch), gate OR(PGB, PD) driven from VRES.

Status: the core is drawn, DRC and LVS clean, and extracted; the other blocks are schematics.
The Python model is fitted at every corner from block runs and held to the transistors; the
datasheet ([docs/datasheet.md](docs/datasheet.md)) gives the curves and figures with their
sources. Every mode change (cold start, slow and fast falls, a dip and return, PD) has a bench
that counts PG and RDY edges at every corner. Those runs step RF on at the powers that they
name, or ramp VRES from a stiff source: an ideal source, or 100 ohm at 1 V/ms and at 1 V/s with 30
mismatch samples a corner. A slow rise from a weak source, such as the multiplier at low power as a tag
moves into the field, can give several PG pulses and make RDY fall, because closing the switch
takes charge from the reservoir faster than the source refills it; it can also leave VRES held
under the level's trip, with RDY up, PG low and VREF emptied, until the source gives far more
current or RF reaches about -6 dBm (sens_start_state). What is not met or not built
is listed in `signoff/pending`, which `make test` prints.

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
| VOUT | out | VRES switched to the tag once PG = 1 and PD = 0; tested with 10 pF and 1 Mohm, the largest VOUT capacitance it is specified for. It stays under 100 mV before PG with that load; with less capacitance on VOUT the switch's gate lifts it well above 100 mV before PG, although the switch stays open |
| PG | out | power good: rises at 1.117 / 1.103 / 1.132 V and falls at 0.925 / 0.925 / 0.938 V at tt / ss_cold / ff_hot, means of 30 mismatch samples (pg bench, CI of commit 197fc0a; spread in the datasheet) |
| RDY | out | the reset of the tag's always-on logic: rises once VRES passes about 0.8 V and the reference's headroom replica passes with its start-up kick over; then held until VRES falls to 0.33 to 0.36 V (1 V/ms fall, ramp bench, CI of commit 197fc0a); PD cannot force it. One rise and no fall are shown for RF stepping on and for ramps from a stiff source; a slow rise from a weak source can make RDY fall and rise again, or leave VRES held under the level's trip with RDY up and PG low |
| PD | in | power down: opens the switch and drops the comparator to its leakage floor, holding its decision; undriven, a keeper pulls it to VSS |
| VSS | ground | |

## Table of results

The specification's rows and the project's own, worst over the three corners (tt 27 C, ss_cold,
ff_hot), from `bash .ci/run` (which runs `make test`) on a clean clone of commit 197fc0a, with the
locked folder beside it: 51.7 minutes on 8 cores, exit 0, nothing else running.
The macro's configuration ended in SIGNOFF OPEN (every row missed is in signoff/pending), the
drawn core's in SIGNOFF PASS. Where a bench holds the multiplier it is the core's Magic
extraction, and the other blocks are schematics, which signoff reports as "on the schematic";
the twin row compares two schematics. The planted fault of the model (the limiter's reference
input wired to NB in sh_top) was caught by model_error, and the core's two by LVS. Run times of
each bench: docs/runtimes.md, from the same run. Per-corner figures are in the datasheet.

The drawn core alone (signoff/sh_mult.toml; DRC clean, LVS match, both planted faults caught):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The multiplier core alone, extracted: output at -10 dBm delivered, 100 kohm and the 20 pF reservoir, no limiter | at least 0.9 | 1.7875 | V | ss_cold | 1.7875 | 2.0413 | met |
| Core bench: mean VRES of the last 100 RF cycles within 0.2% of the 100 before | at most 0.2 | 0.14322 | % | ss_cold | 0.0092912 | 0.14322 | met |
| Core bench: power delivered into the match within 0.1 dB of -10 dBm | at least -0.1, at most 0.1 | 0.0012104 | dB | ss_cold | 0.00090246 | 0.0012104 | met |

The macro (signoff/seriesharvester.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PCE at -6 dBm, 39 kohm at the reservoir | at least 18 | 31.603 | % | ss_cold | 31.603 | 32.512 | met on the schematic |
| Output at -10 dBm, 100 kohm | at least 0.9 | 1.7134 | V | ss_cold | 1.7134 | 1.7604 | met on the schematic |
| Output at -10 dBm, 100 kohm, over the conventional twin of equal capacitor area (both schematic) | at least 10 | -4.5808 | % | ss_cold | -4.5808 | 3.6858 | missed on the schematic |
| Output at 0 dBm with no load | at most 1.95 | 1.8213 | V | ff_hot | 1.7933 | 1.8213 | met on the schematic |
| Limiter loop phase margin, worst over its clamp currents and source resistances (the loop is stable) | at least 45 | 48.1 | deg | ff_hot | 48.1 | 51.25 | met on the schematic |
| Power-good rising threshold, untrimmed, mean +- 3 sigma of mismatch at each corner | at least 0.98, at most 1.22 | 1.2157 | V | ff_hot, 3sigma of 30 samples | 1.0118 | 1.2157 | met on the schematic |
| Power-good hysteresis, mean +- 3 sigma of mismatch at each corner | at least 100, at most 250 | 223.19 | mV | ss_cold, 3sigma of 30 samples | 132.77 | 223.19 | met on the schematic |
| Current from the reservoir held at 1.5 V, RF off, PD asserted: multiplier leakage, limiter, reference and comparator | at most 400 | 165.91 | nA | tt | 165.91 | 165.91 | met on the schematic |
| RF on at -6 dBm (39 kohm at the reservoir) to power-good | at most 2 | 3.3619 | us | ss_cold | 1.2634 | 3.3619 | missed on the schematic |
| Switched output before power-good rises: the switch stays open until then | at most 100 | 52.741 | mV | ss_cold | 39.079 | 52.741 | met on the schematic |
| Start-up of the reference and comparator in the RF wake-up run: VRES where power-good first rises, no lower than the lowest rising threshold allowed | at least 0.98 | 1.277 | V | ff_hot | 1.277 | 1.5311 | met on the schematic |
| Start-up of the reference and comparator with VRES ramped at 1 V/ms and 10 V/us, RF off: power-good rises, and no lower than the lowest rising threshold allowed | at least 0.98 | 1.1072 | V | ss_cold rate=1000.0 | 1.1072 | 1.5 | met on the schematic |
| Start-up of the switch's bias and soft start: power-good rising to VOUT within 50 mV of VRES, with 10 pF and 1 Mohm on VOUT | at most 5 | 0.72261 | us | ff_hot | 0.49684 | 0.72261 | met on the schematic |
| Model against the transistors: output at -10 dBm, 100 kohm | at most 8 | 1.2857 | % | ss_cold | 0.30814 | 1.2857 | met on the schematic |
| Power-good at -14 dBm with a 1 Mohm load, on the model: output less the highest rising threshold | at least 0 | 496.15 | mV | ss_cold | 496.15 | 539.4 | met on the schematic (stretch) |
| PCE of 25% at -6 dBm, 39 kohm, typical | at least 25 | 32.48 | % | tt | 32.48 | 32.48 | met on the schematic (stretch) |
| Model against the transistors off the clamp: output at -10 dBm, 39 kohm | at most 8 | 0.54376 | % | tt | 0.24625 | 0.54376 | met on the schematic |
| RF interrupted after PG: VRES where PG falls, no lower than the lowest falling threshold allowed | at least 0.73 | 0.90299 | V | ss_cold | 0.90299 | 1.0739 | met on the schematic |
| RF interrupted: RDY never falls once it has risen (1 if it did), so the tag is reset once | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| RF interrupted: the load switch's gate never below VSS (its pass device must open) | at least -0.05 | -0.018466 | V | ff_hot | -0.018466 | -0.017333 | met on the schematic |
| RF back after the interruption to PG high again | at most 2 | 2.3945 | us | ss_cold | 1.9572 | 2.3945 | missed on the schematic |
| RF interrupted and back: highest VRES | at most 1.95 | 1.7413 | V | tt | 1.6853 | 1.7413 | met on the schematic |
| RF back after the interruption: VRES where PG rises again, no lower than the lowest rising threshold allowed | at least 0.98 | 1.6412 | V | ss_cold | 1.6412 | 1.6727 | met on the schematic |
| RF interrupted and back: falling edges of PG (half of VRES, from VRES = 0.3 V) after RF has stopped, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| RF interrupted and back: rising edges of PG after RF has stopped, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| PCE bench: mean VRES of the last 100 RF cycles within 0.2% of the 100 before | at most 0.2 | 0.035596 | % | ss_cold | 0.016941 | 0.035596 | met on the schematic |
| PCE bench: power delivered into the match within 0.1 dB of -6 dBm | at least -0.1, at most 0.1 | 0.0027754 | dB | ff_hot | 0.0024173 | 0.0027754 | met on the schematic |
| -10 dBm bench: VRES settled to 0.2% over the last 200 RF cycles | at most 0.2 | 0.15881 | % | ss_cold | 0.010141 | 0.15881 | met on the schematic |
| -10 dBm bench: delivered power within 0.1 dB | at least -0.1, at most 0.1 | -0.00080703 | dB | ss_cold | -0.00080703 | -0.00061808 | met on the schematic |
| Twin bench: both outputs settled to 0.2% | at most 0.2 | 0.027462 | % | ss_cold | 0.0070507 | 0.027462 | met on the schematic |
| Twin bench: both delivered powers within 0.1 dB of -10 dBm (the larger error) | at most 0.1 | 0.00043862 | dB | tt | 0.00034308 | 0.00043862 | met on the schematic |
| Clamp bench: VRES settled to 0.2% (the run covers the limiter's settling) | at most 0.2 | 0.036448 | % | ss_cold | 0.01362 | 0.036448 | met on the schematic |
| Clamp bench: delivered power within 0.1 dB of 0 dBm | at least -0.1, at most 0.1 | 0.0030417 | dB | ff_hot | 6.47e-05 | 0.0030417 | met on the schematic |
| RF on at 0 dBm, no load, from VRES preset at 0, 1.0, 1.5 and 1.54 V: highest VRES within 1.5 us of RF on (2.5 us from 0 V) | at most 1.95 | 1.8917 | V | tt vpre=1.54 | 1.7362 | 1.8917 | met on the schematic |
| The same runs and windows: largest voltage across any multiplier device or well | at most 1.95 | 1.8917 | V | tt vpre=1.54 | 1.7362 | 1.8917 | met on the schematic |
| RF stays on at least 5 us after the switch has closed: the window of the wake-up rows | at least 5 | 5.05 | us | tt | 5.05 | 5.0507 | met on the schematic |
| PG never falls after it first rose, with RF on (1 if it did) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lowest VRES after PG with RF on, while the switch closes and after: within the 1.0 to 1.5 V working range | at least 1 | 1.2784 | V | ff_hot | 1.2784 | 1.4269 | met on the schematic |
| RF on at -6 dBm from VRES = 0 until RF stops: rising edges of PG (half of VRES, from VRES = 0.3 V), exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same run with its RF interruption: rising edges of RDY (half of VRES, from VRES = 0.3 V), exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| PG never high below 0.73 V, the lowest falling threshold the specification allows (0.98 V less 250 mV) | at least 0.73 | 0.74429 | V | ss_cold rate=500000.0 | 0.74429 | 1.0463 | met on the schematic |
| RDY high (over 0.9 VRES) at 1.5 V | at least 0.9 | 0.99995 |  | ff_hot rate=1000.0 | 0.99995 | 1 | met on the schematic |
| Undriven PD held low by the leaker | at most 0.2 | -7.9083e-14 | V | tt rate=1000.0 | -6.2476e-09 | -7.9083e-14 | met on the schematic |
| PG/VRES while PD is high | at least -0.1, at most 0.1 | 8.482e-05 |  | ff_hot | 2.0515e-05 | 8.482e-05 | met on the schematic |
| PG/VRES in the first 0.5 us after PD falls: held low while the comparator settles | at least -0.1, at most 0.1 | 0.00013081 |  | ss_cold | 4.8165e-06 | 0.00013081 | met on the schematic |
| PG/VRES back high before each next event (1.4 V and 1.1 V, both above the falling threshold) | at least 0.9 | 0.99973 |  | ff_hot | 0.99973 | 0.99999 | met on the schematic |
| RDY/VRES through both PD pulses | at least 0.9 | 0.99987 |  | ff_hot | 0.99987 | 1 | met on the schematic |
| VOUT/VRES at the end of each 20 us PD pulse (10 pF and 1 Mohm: the switch opened) | at least -0.1, at most 0.5 | 0.14893 |  | ff_hot | 0.14893 | 0.15186 | met on the schematic |
| Switch bench, VRES held at 1.1 V: PG rising to VOUT within 50 mV of VRES (10 pF, 1 Mohm) | at most 5 | 3.3828 | us | ss_cold | 1.6111 | 3.3828 | met on the schematic |
| Switch bench: PD rising to the switch open | at most 100 | 30.9 | ns | ss_cold | 10.96 | 30.9 | met on the schematic |
| Switch bench: the cell's current at 1.5 V, closed, VOUT unloaded (budget: switch driver and PD leaker 15 nA) | at least -1, at most 15 | 0.055752 | nA | ss_cold | 0.055752 | 10.254 | met on the schematic |
| VRES released from 1.75 V at -10 dBm, 100 kohm: back in the working range (no shunt lock-up) | at least 1 | 1.6479 | V | ss_cold | 1.6479 | 1.7557 | met on the schematic |
| Switch bench, RF interruption after power-good (VRES falling at 0.8 V/us): lowest gate voltage | at least -20 | -17.531 | mV | ss_cold | -17.531 | -5.6068 | met on the schematic |
| Switch bench: VOUT lift while VRES returns with PG low | at most 100 | 10.719 | mV | ss_cold | 0 | 10.719 | met on the schematic |
| VREF at VRES = 1.75 V, the limiter's clamp: 0.40 V within 3% | at least 0.388, at most 0.412 | 0.40362 | V | ff_hot | 0.39802 | 0.40362 | met on the schematic |
| VREF at VRES = 1.1 V, the rising threshold: 0.39 V within 3% | at least 0.378, at most 0.402 | 0.38383 | V | ss_cold | 0.38383 | 0.38967 | met on the schematic |
| Fast start from 0 V (as the 0 dBm start), RF off: RDY rising edges, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same start: PG rising edges, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same start: PG pulses shorter than 1 us | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| VRES when the source steps back after the fall (below 0.1 V, so the case is the one named) | at most 0.1 | 0.0083004 | V | ff_hot | 0.0019191 | 0.0083004 | met on the schematic |
| RF returning after the fall: lowest RDY/VRES, VRES above 0.3 V, before RDY rises (RDY was reset) | at most 0.5 | 0.31695 |  | ss_cold | -0.012833 | 0.31695 | met on the schematic |
| Fast rise after VRES has fallen below 0.1 V (RF returning): RDY rising edges, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same rise: PG rising edges, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same rise: PG pulses shorter than 1 us | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Lowest VRES in the dip (about 0.4 V, so the case is the one named) | at most 0.45 | 0.4204 | V | ff_hot | 0.4053 | 0.4204 | met on the schematic |
| The dip to 0.4 V and back: PG rising edges, exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same dip: PG pulses shorter than 1 us | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The same dip: RDY falling edges (none: a dip that only takes PG down keeps the tag's state) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| After the dip to 0.4 V and back: VREF's largest error against its settled value while PG is high | at most 3 | 9.333 | % | ff_hot | 6.5494 | 9.333 | missed on the schematic |
| VRES where RDY falls on the way down: below the lowest falling threshold allowed, so a dip that only takes PG down keeps the tag's state | at most 0.73 | 0.35995 | V | tt rate=1000.0 | 0.0057065 | 0.35995 | met on the schematic |
| Up and down: PG high again after it had fallen, read from VRES = 0.3 V (1 if so) | at most 0 | 0 |  | tt rate=1000.0 | 0 | 0 | met on the schematic |
| Up and down: RDY high again after it had fallen, read from VRES = 0.3 V (1 if so) | at most 0 | 0 |  | tt rate=1000.0 | 0 | 0 | met on the schematic |
| RF on at 0 dBm from VRES = 0, no load, PD asserted until 1 us then released: highest VRES | at most 1.95 | 1.8883 | V | ff_hot | 1.7697 | 1.8883 | met on the schematic |
| The same run: highest VOUT (10 pF, 1 Mohm) while PD is asserted (the switch stays open) | at most 0.1 | 0.073148 | V | ss_cold | 0.056632 | 0.073148 | met on the schematic |
| The same run: rising edges of PG (half of VRES) while PD is asserted | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The same run: rising edges of PG (half of VRES) over the run, exactly one, after PD is released | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same run: falling edges of PG over the run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The same run: rising edges of RDY (half of VRES), exactly one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The same run: falling edges of RDY | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Switch bench: VRES falls at 0.8 V/us to 0.73 V and stays, PG falls there; PG to the gate within 0.1 V of VRES (1e6 if never) | at most 1000 | 87.3 | ns | ss_cold | 17.04 | 87.3 | met on the schematic |
| Switch bench: the same down to 0.6 V, PG falling there (the done latch resets) | at most 1000 | 420.05 | ns | ss_cold | 25.04 | 420.05 | met on the schematic |
| Switch bench: VRES falls at 0.25 V/us to 0 V and stays there, VOUT left on its 10 pF; lowest gate voltage | at least -50 | -2.1156 | mV | tt | -2.1156 | -1.7912 | met on the schematic |
| VRES ramped at 1 V/ms through 100 ohm to 1.3 V and held 50 us: PG rising edges, exactly one | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The same ramp: VRES where PG rises, every sample inside the rising threshold's limits | at least 0.98, at most 1.22 | 1.1927 | V | ff_hot sample 24 | 1.0634 | 1.1927 | met on the schematic |
| The same ramp: VRES where PG rises, mean +- 3 sigma of the samples, the specification's rising threshold | at least 0.98, at most 1.22 | 1.2105 | V | ff_hot, 3sigma of 30 samples | 1.0284 | 1.2105 | met on the schematic |
| The same ramp and its fall: VRES at PG's rise less VRES at its fall, mean +- 3 sigma of the samples, the specification's hysteresis | at least 100, at most 250 | 215.51 | mV | tt, 3sigma of 30 samples | 141.53 | 215.51 | met on the schematic |
| The same ramp: the start-up clamp's gate R2 at the end of the hold at 1.3 V (the clamp is off) | at least -0.05, at most 0.05 | 0.0011774 | V | ff_hot sample 18 | 1.9787e-06 | 0.0011774 | met on the schematic |
| The same ramp and its fall at 1 V/ms to 0.6 V: PG rising edges over the whole run, exactly one | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The same run: RDY rising edges, exactly one | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The same run: RDY falling edges down to 0.6 V, above RDY's release (none) | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| VRES ramped at 1 V/s from 0 V through 100 ohm to 1.3 V, held 1 ms and ramped down to 0.6 V: PG rising edges, exactly one | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The same ramp: VRES where PG first rises, the specification's rising threshold | at least 0.98, at most 1.22 | 1.1918 | V | ff_hot sample 24 | 1.048 | 1.1918 | met on the schematic |
| The same run: PG falling edges, exactly one | at least 1, at most 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| The same run: VRES at PG's first rise less VRES at its first fall, the specification's hysteresis | at least 100, at most 250 | 106.98 | mV | ss_cold sample 14 | 106.98 | 196.33 | met on the schematic |

Open, each listed in signoff/pending with its cause:

- twin_gain: -4.58% at ss_cold (+3.69% tt, +1.72% ff_hot) against +10%, out of reach after seven recorded sizing attempts and the
  what-ifs of the third review; the split's PMOS lose more forward drop than the twin's at
  ss_cold.
- wake: PG rises 1.64 / 3.36 / 1.26 us after RF on at tt / ss_cold / ff_hot, against 2 us, missed
  at ss_cold. After its start-up kick the reference core runs far above its current and settles
  with a time constant of about 10 us, and PG waits for the stack guard to let go. Every recorded
  attempt to shorten this broke another start or return case, or decided PG on a VREF further off.
- restart_dip_vref: after a dip of VRES to 0.4 V and back, VREF is off its settled value by up
  to 9.3% at ff_hot (6.5 / 6.7 / 9.3% at tt / ss_cold / ff_hot) while PG is high, against 3%. The
  return overdrives the core too little for the stack guard to act, and the stack runs up before
  PG rises.
- rf_drop_pg_back, lost with the slow-ramp mend: RF back after an interruption, PG returns in
  2.39 us at ss_cold against 2 us, with RF stopped 5.05 us after the switch has closed (2.15 us
  with RF stopped at 6 us): the headroom replica passes 1.20 us after the dip, as VREF comes back
  from the level's emptying, and the settle timer runs 1.03 us after it (docs/failures.md, H28,
  H32 and H35). A timer a quarter as long met the row at every corner (1.83 us at ss_cold) but
  lost lockup_recover, the model rows, limiter_pm and ramp_mc_rdy_held in CI, so it is not kept.
- A slow rise from a weak source has no bench (weak_source_rise).
- At the crossings run outside CI (doc/design_review.rst), PG stays high down to 0.704 V at ss,
  70 C, and RDY falls at 0.866 V at ff, 0 C on a slow fall. The limiter loop, run again there
  with the mended loop bench (docs/failures.md, H29), keeps 46.2 deg or more at three crossings;
  at ff, 0 C its 100 uA operating point settles off the clamp, so no margin is read there.
- CI time: 51.7 minutes on 8 cores here for commit 197fc0a (spec check 2608 s, the planted
  fault's rerun 415 s) and 73.1 minutes for commit 0d439da with the same netlists, 110.5 minutes
  in the landing CI of commit f444830 and 59.5 minutes in that of commit 507c800, over the 30
  that CI aims at; every bench ran about twice as fast here as in the CI of commit ce1e717 (123.2
  minutes), those the change does not touch too, so the machine made most of that difference
  (signoff/pending, docs/failures.md H30, H32 and H33).
- The comparator's equaliser does not conduct near VRES = 0.93 V at ss_cold, a fault that the
  settle timer's length hides (comparator_equaliser, docs/failures.md H35).
- A start of the sens bench from ngspice's fallback operating point at ss_cold settled at
  VRES = 0.781 V (sens_start_state): the released limiter's shunt holds VRES under the level's
  trip while the level, with RDY up, keeps VREF emptied (docs/failures.md, H31); an RF dip at
  -10 dBm into 100 kohm to VRES = 0.6 V and back did not reach it at ss_cold (H32). A slow rise
  from a weak source reaches it from 0 V at ss_cold: PG rises once, the switch's closing pulls
  VRES down, PG falls, and VRES stays there with PG low. It holds until the source can give far
  more current than a weak source does, or RF reaches about -6 dBm; VREF then comes back high and
  PG is late.

Currents from the reservoir held at 1.5 V, RF off (iq bench at each corner, `signoff sim
signoff/seriesharvester.toml iq --corner C` at commit 15f3208, with `--at pd_on=0 --at
rvout=1e15` for PD = 0; the row iq is judged at tt alone):

| condition | tt | ss_cold | ff_hot |
|---|---|---|---|
| PD asserted (row iq) | 157 nA | 128 nA | 977 nA |
| PD = 0, PG high, switch closed, VOUT unloaded | 276 nA | 201 nA | 1332 nA |

## Getting started

```
bash .ci/run             # installs make and python3-numpy (apt) and gdstk (PyPI), then make test
make model sweep-power   # the model fitted at every corner, then its power sweep and 1 nF charge
```

`bash .ci/run` needs root for apt when make or numpy is missing. On a clean clone of commit
197fc0a it took 51.7 minutes on 8 cores, over the 30 minutes that CI aims at (listed in
signoff/pending; the runs of that CI are in docs/runtimes.md). Its last lines are each
configuration's verdict and the list signoff/pending.
`make model sweep-power` needs nothing more than CI installed and took 7.4 minutes on 8 cores,
in an earlier session whose machine ran these benches about twice as fast (a clone of commit 15f3208: the model bench at the three corners side by side, then the
sweeps).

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
