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
| VOUT | out | VRES switched to the tag while PG = 1 and PD = 0 (tested with 10 pF and 1 Mohm) |
| PG | out | power good, from the hysteretic comparator |
| RDY | out | reset of the tag's always-on logic; high once VRES and the reference's headroom are up, held until VRES collapses |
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
clone of @CI@. The multiplier core is its extraction (marked extracted) and the other blocks are
schematics.

| Figure | Condition | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
@KEYROWS@

@KEYNOTES@

## Mode changes

Every start, fall, dip and PD case runs at every corner and counts PG and RDY edges, not only
levels. Same CI run.

| Case | Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
@MODEROWS@

@MODENOTES@

Area: the multiplier core is drawn at 146.9 x 243.9 um (35,828 um2, extracted layout, signoff's
figure sh_mult.area_um2). The other blocks are not drawn. Their cap_mim_m3_1 capacitors cover
29,900 um2 (the 20 pF reservoir alone 10,000 um2), with devices under them, so the macro is
estimated at about 0.07 mm2 (the core plus that capacitor area and a quarter more for spacing
and routing): an estimate from the schematics, not a drawn figure.

![The drawn multiplier core](sh_mult_layout.png)

## Output and PCE against power and load

The curves come from the model (`make model` at commit 83ff9fc, then `make sweep-power` and
`make plots`; data in docs/sweep_power.csv; `make model` and `make sweep-power` on a clean clone
of a3f3dee wrote the same two CSV files byte for byte). The output is clamped near 1.75 V wherever the
multiplier could give more, so PCE peaks where the load just reaches the clamp. Below the
lowest swing that the block runs record (0.4 V differential peak, about -19 dBm) the model
extrapolates: -20 dBm at every corner and -19 dBm at ff_hot are outside the records.

![PCE against power](pce_vs_power.png)

![VRES against power](vres_vs_power.png)

![VRES against load](vres_vs_load.png)

| Power (dBm) | Load | VRES tt / ss_cold / ff_hot (V) | PCE tt / ss_cold / ff_hot (%) |
|---|---|---|---|
| -14 | 39 kohm | 0.266 / 0.128 / 0.411 | 4.6 / 1.1 / 10.9 |
| -14 | 100 kohm | 0.634 / 0.330 / 0.884 | 10.1 / 2.7 / 19.6 |
| -14 | 1 Mohm | 1.745 / 1.697 / 1.745 | 7.6 / 7.2 / 7.7 |
| -10 | 39 kohm | 1.059 / 0.858 / 1.188 | 28.8 / 18.9 / 36.2 |
| -10 | 100 kohm | 1.752 / 1.728 / 1.756 | 30.7 / 29.9 / 30.8 |
| -6 | 39 kohm | 1.762 / 1.746 / 1.769 | 31.7 / 31.1 / 31.9 |
| 0 | 39 kohm | 1.780 / 1.765 / 1.787 | 8.1 / 8.0 / 8.2 |

All model. At -14 dBm into 1 Mohm the model's VRES is 507 to 549 mV above the highest rising
power-good threshold it holds (the stretch row pg_14dbm_model).

## Charging a 1 nF reservoir

From RF on with VRES at 0 V, 1 nF beside the macro's own 20 pF, to the highest rising
power-good threshold (mean + 3 sigma of the model's threshold samples). Model, the same run;
data in docs/charge_1nf.csv. The model takes the pump nodes as settled at every level, so the
charge of the pump capacitors themselves is not in these times.

| Power (dBm) | Load | Time to PG, tt / ss_cold / ff_hot (us) |
|---|---|---|
| -6 | 39 kohm | 18.0 / 22.2 / 16.2 |
| -6 | 1 Mohm | 14.5 / 17.1 / 13.2 |
| -10 | 1 Mohm | 43.9 / 56.1 / 36.6 |
| -10 | 39 kohm | never (VRES settles at 1.059 / 0.858 / 1.188 V) |

## Quiescent current

Current from VRES held at 1.5 V, RF off (iq bench, extracted core, `signoff sim
signoff/seriesharvester.toml iq --corner C` at @IQCOMMIT@; with PD low also `--at pd_on=0
--at rvout=1e15`, VOUT unloaded so that the switched load's current is left out). The
specification's limit, 400 nA, applies at tt with PD asserted.

| Corner | PD asserted (nA) | PD low, PG high (nA) |
|---|---|---|
@IQROWS@

## Model agreement

The model is held to the transistors on VRES at -10 dBm, on the limiter's clamp (100 kohm, row
model_error) and below it (39 kohm, row model_error_39k), each within 8%. At 100 kohm the
transistors sit on the clamp at tt and ff_hot and just below it at ss_cold. The multiplier's
own fit leaves 10 to 27 mV rms over its 13 block records. The model's threshold spread comes
from 30 mismatch samples of the comparator, as many as the pg row uses.

| Corner | 100 kohm: model / transistors (V) | Error (%) | 39 kohm: model / transistors (V) | Error (%) |
|---|---|---|---|---|
@MODELROWS@

Model bench in the same CI run (`signoff run`, bench model).
