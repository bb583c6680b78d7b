# seriesharvester datasheet

seriesharvester is a 433 MHz RF-to-DC harvester hard macro on SKY130 (sky130A) for a passive
RFID and sensor tag. A three-stage cross-coupled differential rectifier with split storage
capacitors charges a 20 pF reservoir, VRES. A shunt limiter clamps VRES near 1.75 V, a MOS-only
reference feeds the limiter and a hysteretic power-good comparator, and a PMOS load switch
passes VRES to the tag as VOUT once power-good (PG) is high and PD is low. RDY is the reset of
the tag's always-on logic.

Every figure below is marked by its source:

- **extracted**: transistor simulation with the multiplier core as its Magic extraction and the
  other blocks as schematics (the other blocks are not drawn yet);
- **schematic**: transistor simulation of schematics only;
- **model**: the Python model (model/), fitted at each corner from block simulations of the
  extracted core, the limiter with the reference, and the comparator.

Corners: tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high), ff_hot (ff, 70 C,
resistors and capacitors low). Input power is the power delivered into the off-macro L-match
(50 ohm source, balun, series inductors of Q = 30, shunt capacitor, tuned once at tt, -6 dBm,
39 kohm), and PCE is the DC output power over it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | in | differential RF from the L-match; no DC path inside except junctions |
| VRES | out | harvested supply, 20 pF inside; clamped near 1.75 V |
| VOUT | out | VRES switched to the tag while PG = 1 and PD = 0 (tested with 10 pF and 1 Mohm); with less capacitance it can rise well above 100 mV before PG, with the switch open |
| PG | out | power good, from the hysteretic comparator |
| RDY | out | reset of the tag's always-on logic; high once VRES and the reference's headroom are up, then held until VRES falls to about 0.35 V on RF steps and stiff ramps; a slow rise from a weak source can make it fall |
| PD | in | power down: opens the switch and drops the comparator to its leakage floor; an undriven PD is pulled to VSS |
| VSS | ground | |

## Operating conditions

| Parameter | Value |
|---|---|
| Temperature | 0 to 70 C |
| Carrier | 433 MHz |
| Working output VRES | 1.0 to 1.5 V |
| Input power (delivered into the match) | -20 to 0 dBm (characterized range) |
| VOUT load | up to 10 pF and down to 1 Mohm (tested) |

## Key figures

From `bash .ci/run` (which runs `make test`, the whole `signoff run` at every corner) on a clean
clone of commit 197fc0a. The multiplier core is its extraction (marked extracted) and the other blocks are
schematics.

| Figure | Condition | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| PCE | -6 dBm, 39 kohm | 32.5% | 31.6% | 32.5% | extracted |
| VRES | -10 dBm, 100 kohm | 1.757 V | 1.713 V | 1.760 V | extracted |
| Clamp (highest VRES over the last 100 cycles) | 0 dBm, no load | 1.815 V | 1.793 V | 1.821 V | extracted |
| Highest VRES within 2.5 us of RF on, from VRES = 0 | 0 dBm, no load | 1.736 V | 1.880 V | 1.766 V | extracted |
| Wake-up, RF on to PG (limit 2 us, missed at ss_cold) | -6 dBm, 39 kohm, from 0 V | 1.64 us | 3.36 us | 1.26 us | extracted |
| VOUT before PG | the same run, 10 pF and 1 Mohm on VOUT | 50 mV | 53 mV | 39 mV | extracted |
| Limiter loop phase margin (worst) | over clamp currents and source resistances | 49.7 deg | 51.2 deg | 48.1 deg | schematic |
| PG rising threshold, mean / sigma | 30 mismatch samples, 1 V/ms ramp | 1.117 V / 29 mV | 1.103 V / 30 mV | 1.132 V / 28 mV | schematic |
| PG falling threshold, mean / sigma | the same samples | 0.925 V / 33 mV | 0.925 V / 34 mV | 0.938 V / 23 mV | schematic |
| VREF | VRES = 1.1 V | 0.388 V | 0.384 V | 0.390 V | schematic |
| VREF | VRES = 1.75 V | 0.401 V | 0.398 V | 0.404 V | schematic |

VOUT before PG holds for 10 pF and 1 Mohm on VOUT. With less capacitance on VOUT the switch's
gate, which its pull-ups take to VRES, couples VOUT well above 100 mV before PG, although the
switch stays open.

The start-up peaks are read within 1.5 us of RF on (2.5 us from VRES = 0). From VRES = 1.0 V at
ff_hot VRES is still rising at 1.5 us and peaks later, above 1.95 V: a copy of that run's deck
taken on to 5 us gives 1.920 V at 1.5 us and 1.967 V at 2.43 us (outside CI, commit 0b2d9bb).
The specification's 0 dBm row, read over the final 100 RF cycles, is the clamp row above.

The wake-up misses its 2 us at ss_cold: after its start-up kick the reference core runs far
above its current and settles slowly, and PG waits for it (listed in signoff/pending, with the cause
in docs/failures.md, H13).

## Mode changes

Every start, fall, dip and PD case runs at every corner and counts PG and RDY edges, not only
levels. RF steps on at the powers named, or VRES is ramped from a stiff source (an ideal one, or
100 ohm at 1 V/ms and at 1 V/s with 30 mismatch samples a corner). A slow rise from a weak source, such as the
multiplier at low power, can give several PG pulses and make RDY fall, because closing the switch
takes charge from the reservoir faster than the source refills it; it can also leave VRES held
under the level's trip, with PG low and VREF emptied, until the source gives far more current or
RF reaches about -6 dBm. Same CI run.

| Case | Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Rise at 1 V/ms through 100 ohm, RF off, 30 mismatch samples | VRES where PG rises, lowest to highest (one PG and one RDY rise, no RDY fall, in each sample; limit 1.22 V) | 1.084 to 1.174 V | 1.063 to 1.159 V | 1.087 to 1.193 V | extracted |
| The same | VRES where PG rises, mean +- 3 sigma (limit 0.98 to 1.22 V) | 1.047 to 1.203 V | 1.028 to 1.192 V | 1.059 to 1.210 V | extracted |
| The same, and its fall at 1 V/ms | hysteresis, mean +- 3 sigma (limit 100 to 250 mV) | 167 to 216 mV | 142 to 211 mV | 170 to 213 mV | extracted |
| Rise at 1 V/s through 100 ohm and fall, RF off, 30 mismatch samples | VRES where PG rises, lowest to highest (one PG rise and one fall in each sample) | 1.058 to 1.176 V | 1.048 to 1.167 V | 1.085 to 1.192 V | extracted |
| The same | hysteresis, lowest to highest (limit 100 to 250 mV) | 150 to 180 mV | 107 to 196 mV | 156 to 181 mV | extracted |
| Slow fall, 1 V/ms | VRES where RDY falls | 0.36 V | 0.33 V | 0.34 V | extracted |
| Falls of 0.1 to 10 V/us | lowest VRES with PG high | 0.788 V | 0.744 V | 0.751 V | extracted |
| RF interrupted 5.05 us after the switch has closed | VRES where PG falls | 1.010 V | 0.903 V | 1.074 V | extracted |
| RF back once VRES is at 0.7 V | RF to PG high again (limit 2 us, missed at ss_cold) | 1.98 us | 2.39 us | 1.96 us | extracted |
| PG falling at 0.73 V | PG to the switch open | 29 ns | 87 ns | 17 ns | schematic |
| PG falling at 0.6 V | PG to the switch open | 59 ns | 420 ns | 25 ns | schematic |
| VRES to 0 V, VOUT left on 10 pF | lowest switch gate | -5.6 mV | -17.5 mV | -7.7 mV | schematic |
| RF back after VRES fell to 0 V | RDY rises | 1 | 1 | 1 | extracted |
| The same | PG rises | 1 | 1 | 1 | extracted |
| Dip to 0.4 V and back (limit 3%, missed) | VREF error while PG is high | 6.5% | 6.7% | 9.3% | extracted |
| PD asserted during a 0 dBm start | highest VRES | 1.770 V | 1.879 V | 1.888 V | extracted |

RDY is released where its logic stops driving it, so a dip that leaves VRES above about 0.4 V takes
PG down and leaves RDY, the tag's reset, alone. After a dip the reference comes back slowly, and PG
rises while VREF is still off its value (listed in signoff/pending, docs/failures.md, H14).

Area: the multiplier core is drawn at 146.9 x 243.9 um (35,828 um2, extracted layout, signoff's
figure sh_mult.area_um2). The other blocks are not drawn. Their cap_mim_m3_1 capacitors cover
29,900 um2 (the 20 pF reservoir alone 10,000 um2), with devices under them, so the macro is
estimated at about 0.07 mm2 (the core plus that capacitor area and a quarter more for spacing
and routing): an estimate from the schematics, not a drawn figure.

![The drawn multiplier core](sh_mult_layout.png)

## Output and PCE against power and load

The curves come from the model (`make model sweep-power` on the clean clone of commit 15f3208,
whose netlists the later commits keep, then `make plots`; data in docs/sweep_power.csv). The output is clamped near 1.75 V wherever the
multiplier could give more, so PCE peaks where the load just reaches the clamp. Below the
lowest swing that the block runs record (0.4 V differential peak, about -19 dBm) the model
extrapolates: -20 dBm at every corner and -19 dBm at ff_hot are outside the records.

![PCE against power](pce_vs_power.png)

![VRES against power](vres_vs_power.png)

![VRES against load](vres_vs_load.png)

| Power (dBm) | Load | VRES tt / ss_cold / ff_hot (V) | PCE tt / ss_cold / ff_hot (%) |
|---|---|---|---|
| -14 | 39 kohm | 0.265 / 0.128 / 0.404 | 4.5 / 1.1 / 10.5 |
| -14 | 100 kohm | 0.631 / 0.327 / 0.853 | 10.0 / 2.7 / 18.3 |
| -14 | 1 Mohm | 1.745 / 1.706 / 1.739 | 7.6 / 7.3 / 7.6 |
| -10 | 39 kohm | 1.058 / 0.856 / 1.170 | 28.7 / 18.8 / 35.1 |
| -10 | 100 kohm | 1.752 / 1.736 / 1.755 | 30.7 / 30.1 / 30.8 |
| -6 | 39 kohm | 1.762 / 1.753 / 1.768 | 31.7 / 31.4 / 31.9 |
| 0 | 39 kohm | 1.780 / 1.772 / 1.786 | 8.1 / 8.1 / 8.2 |

All model. At -14 dBm into 1 Mohm the model's VRES is 516 to 543 mV above the highest rising
power-good threshold it holds (the stretch row pg_14dbm_model).

## Charging a 1 nF reservoir

From RF on with VRES at 0 V, 1 nF beside the macro's own 20 pF, to the highest rising
power-good threshold (mean + 3 sigma of the model's threshold samples). Model, the same run;
data in docs/charge_1nf.csv. The model takes the pump nodes as settled at every level, so the
charge of the pump capacitors themselves is not in these times.

| Power (dBm) | Load | Time to PG, tt / ss_cold / ff_hot (us) |
|---|---|---|
| -6 | 39 kohm | 18.1 / 22.2 / 16.0 |
| -6 | 1 Mohm | 14.5 / 17.1 / 13.1 |
| -10 | 1 Mohm | 44.1 / 56.1 / 36.5 |
| -10 | 39 kohm | never (VRES settles at 1.058 / 0.856 / 1.170 V) |

## Quiescent current

Current from VRES held at 1.5 V, RF off (iq bench, extracted core, `signoff sim
signoff/seriesharvester.toml iq --corner C` at commit 15f3208; with PD low also `--at pd_on=0
--at rvout=1e15`, VOUT unloaded so that the switched load's current is left out). The
specification's limit, 400 nA, applies at tt with PD asserted.

| Corner | PD asserted (nA) | PD low, PG high (nA) |
|---|---|---|
| tt | 157 | 276 |
| ss_cold | 128 | 201 |
| ff_hot | 977 | 1332 |

## Model agreement

The model is held to the transistors on VRES at -10 dBm, on the limiter's clamp (100 kohm, row
model_error) and below it (39 kohm, row model_error_39k), each within 8%. At 100 kohm the
transistors sit on the clamp at tt and ff_hot and just below it at ss_cold. The multiplier's
own fit leaves 10 to 27 mV rms over its 13 block records. The model's threshold spread comes
from 30 mismatch samples of the comparator, as many as the pg row uses.

| Corner | 100 kohm: model / transistors (V) | Error (%) | 39 kohm: model / transistors (V) | Error (%) |
|---|---|---|---|---|
| tt | 1.7517 / 1.7576 | 0.34 | 1.0574 / 1.0517 | 0.54 |
| ss_cold | 1.7354 / 1.7134 | 1.29 | 0.8554 / 0.8575 | 0.25 |
| ff_hot | 1.7550 / 1.7604 | 0.31 | 1.1700 / 1.1764 | 0.54 |

Model bench in the same CI run (`signoff run`, bench model).
