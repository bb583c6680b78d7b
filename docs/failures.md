# Design failures

Each failure met while building the macro, with its cause and its fix (or that it is still
open, with where it is listed). Newest last within each block. The figures are from runs of one
bench at one corner (`signoff sim signoff/seriesharvester.toml BENCH --corner C`) on the
schematics as they stood at the commit that added the note, and, for the blocks' first cuts, from
the block benches of their first-cut runs; the figures that stand now are the README's table.

## Bench front end and multiplier

1. **AGC operating point at 5 MV.** The delivered-power integrator (benches/frontend.inc) had
   only a 1 Gohm leak at DC, so the operating point put its node at kagc * pin * 1 Gohm
   (about 5e6 V) and the first transient crawled at femtosecond steps. Fix: the integrator's
   current is zero at the operating point (time = 0) and starts with the transient.
2. **Kit well diodes stop the transient at start-up.** With the kit's parasitic diode models
   (sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn, level 3) on the split nodes, every
   run from VRES = 0 stopped with "timestep too small" within the first two RF cycles, once a
   well was forward biased by a few hundred mV; runs from a preset output were not affected.
   Removing the diodes let the run go on, which located it. A level-1 copy with a series
   resistance stopped the same way at the resistance's internal node, and so did one with the
   junction's sidewall capacitance (cjp, php). Fix (tools/size.py): each well is two level-1
   diodes, bottom by area and sidewall by perimeter, carrying the kit's junction capacitance at
   tt (C-V fitted from 0 to 1.5 V) and its saturation current densities, no series resistance.
   Cost: the estimate has no corner dependence of the well capacitance and no well resistance.
3. **Split multiplier below its conventional twin.** At tt, -10 dBm, 100 kohm the split
   multiplier gives 2.11 V against the twin's 2.18 V (gain -3.3%, row twin_gain). The split
   nodes swing 0.7 V peak-to-peak across their 125 fF storage halves at -6 dBm (the pce bench's
   droop figures): the charge each stage draws per cycle and the node's parasitics (PMOS
   junctions of 84 to 121 um devices, the n-well and p-well junctions) take most of the lift.
   Attempt 1: Cp 15 pF (Cs/2 250 fF): -3.76%. Attempt 2: wells and junctions estimated for a
   folded layout (even fingers of at most 5 um, so that each n-well is near square: its sidewall
   on a split node falls from about 150 fF to 40 fF): -3.45%. Attempt 3: PMOS n-wells tied to VRES
   (no n-well on the split nodes, body effect on the PMOS): -13.8%. Analysis: in the off half
   cycle a split-stage PMOS sees its source lifted by the line it stores on, VSG about Vp, so it
   conducts backwards in weak inversion, which the twin's DC storage nodes never do; and each
   split node passes half the load current per cycle through its 125 fF half (about 0.4 V of
   droop at 39 kohm). Unmet after three attempts: listed in signoff/pending with its best figure.

## sh_limiter (first cut)

4. **Capacitive divider ratio broken by the input pair.** A wide pair (w=16 l=0.5) with its
   n-well at VRES tied the tap to VRES through its gate capacitance: the tap rose to 0.37 VRES in
   a 1 V/us ramp and at 1.4 V the shunt latched on at 9 mA. Fix: a small pair (w=4 l=0.25) and
   divider capacitors of 150/540 fF, so the gate load is a small share.
5. **Feed-forward capacitor stole wake-up charge.** A capacitor from VRES to the shunt gate lifted
   the gate below about 1 V, where the OTA has no headroom: 0.77 V on the gate at VRES = 1.0 V and
   0.73 mA in the shunt during a 1 V/us ramp. Fix: no such capacitor (the tail-boost capacitor
   feeds forward through the pair) and the ramp-driven hold MLK.
6. **Start-up lock with VREF absent.** With VREF = 0 the OTA reads every VRES as over the clamp,
   and the tail boost turns the shunt on: a 0.2 mA rise from 0 V with NB and VREF at 0 clamps at
   0.75 V, below the reference's start. Mitigation in the first cut: MQU frees a stuck gate over
   milliseconds. Now covered by the reference-valid hold (item 7).
6b. **Shunt left on after a fast fall (ss_cold).** A preset above the clamp level (1.75 V against
   about 1.57 V at ss_cold) forces the shunt gate to 1.17 V in the operating point; released, the
   shunt empties the reservoir within nanoseconds while the nA OTA, unpowered below about 1.1 V,
   leaves the gate charged: VRES sat at 0.13 to 0.44 V for the whole run (pce bench, ss_cold). The
   same would follow RF dropping while the shunt carries milliamperes. Attempt: MFD, an NMOS from
   the gate to Q (pulled below VSS by the fall through CQ): the gate still sat at 0.75 V at
   ss_cold (VGS of MFD about 0.5 V), so MFD was removed rather than kept as a fix that is none.
   The load benches now preset 1.5 V, below the lowest clamp onset allowed, so that the rows
   measure the clamp and not this hazard; the hazard itself is open and listed in signoff/pending
   (key limiter_fall_release).
7. **0 dBm step from 1.5 V overshoots (a second review's case 2).** From a 1.5 V preset, RF on at
   0 dBm takes VRES to 2.40 V at tt (startup bench). Waveforms of the run: VREF, the reference's
   output, rises with VRES during the fast rise (0.40 to 0.53 V while VRES goes 1.5 to 1.82 V),
   faster than the divider tap (3/13 of VRES), so the OTA and its tail boost see no overload and
   keep the shunt off; the start-up hold MLK also pulls the gate down during any fast rise.
   Attempt 1: MQ (the NB mirror that releases MLK) made 80 times the unit: 2.38 V, no real change,
   so reverted. Open; see signoff/pending.

## sh_refpg (first cut)

8. **Hand runs on another model set.** signoff simulates with the kit's combined continuous
   models; the first tuning used the binned ngspice library. Thin-oxide devices agree; the native
   device does not (gate voltage at tt 0.023 V against 0.055 V). Fix: retuned on signoff's models
   (native follower of 10 devices, lvt input pair).
9. **Negative Pclm at ss.** The nfet_01v8 (and pfet_01v8) bin w=0.42 l=20 stops ngspice at ss
   ("Pclm not positive"). Fix: long devices as w=0.42 l=8 units (refpg) and 0.5/20 (switch).
10. **Operating point fails at ss_cold with VRES = 0.** Fix: the pg bench starts with uic (all
    nodes at 0 V, the real start).
11. **Comparator headroom with a native input pair.** Tail above the inputs, load mirror starved
    below about 1.1 V, PG stuck high or rising falsely. Fix: lvt input pair.
12. **Gate tunnelling on the divider tap.** A w=7 l=8 lvt input device shifted the pA-level
    divider by about 5%. Fix: w=7 l=1.
13. **Tail mirror in triode** (tail node at 0.045 V with a w=2 l=4 pair, 15 mV offset). Fix:
    w=7 l=1, tail about 0.1 to 0.15 V (still marginal while boosted and at ss_cold).
14. **Systematic offset of about 20 mV from the second stage.** Fix: the second stage is a copy
    of one load side against half the tail current.
15. **Core current too steep in the MR/MD ratio** (4 against 4 units 0.4 nA, 2 against 4 33 nA).
    Tuned by unit count; still the cause of the wide current spread under mismatch. Open.
16. **Figures printed twice.** Measures named as the figures printed each twice and the sample
    was refused. Fix: measures named m_*, figures echoed once.
17. **VREF spread over corners about +-10%** (0.363 / 0.403 / 0.438 V) against the +-3% budget:
    the native follower's body effect and model spread. Cause of the pg_rise misses at ss_cold and
    ff_hot. Open.

## sh_switch (first cut)

18. **Miller capacitor kicked VOUT while VRES ramped with PG = 0** (133 mV with 0.8 pF). Fix:
    0.30 pF with the sink scaled to match, plus a hold-up capacitor from VRES to G.
19. **Closing took 5 us before the soft start began.** Fix: a pre-discharge mirrored from the
    reference, stopped by a replica detector at 1/8 of the plateau current density.
20. **Strong hold-down at done gave a 28 uA spike.** Fix: a weak 0.5/20 hold-down.
21. **Crowbar and junction pulses when the done latch flipped (up to 25 uA).** Fix: long devices
    on the slow inputs.
22. **The draft's reference ran while closed (0.2 uA).** Fix: the done latch removes all bias.
23. **pfet_01v8 at L = 0.15 leaks at ff_hot** (310 nA in the pass device). Fix: L = 0.2 for every
    pfet of the switch, pass device 160 um.
24. **Reference start-up after enlarging for matching.** Pulling P low overshot N1 (9 uA burst at
    1.4 V). Fix: a weak inverter on N1 drives a follower that feeds N1.
25. **Mirror mismatch at L = 0.5 gave a closing-time sigma of 1.6 us.** Fix: L = 2, 8 um2.

## sh_refpg and sh_limiter together (integration at the top)

26. **PG rose before the reference was up.** The bias-good detector (a unit PMOS copy up against
    a 0.4 x NMOS copy) read the start-up kick, which turns every PMOS copy on before NB rises, as
    good: RDY rose at VRES = 0.87 V with NB at 0.1 V and PG at 0.98 V with VREF at 0.30 V, then PG
    fell (wake_on bench, tt). Fix: the ratio the other way round (NMOS unit copy of NB down against
    a 0.4 x PMOS copy up, start high): PG now rises at 1.43 V, 1.12 us after RF on, at tt, and
    does not fall. At ss_cold PG still rises at VRES = 0.71 V (0.48 us) and falls again: open. An
    attempt to add VREF itself to the bias-good condition (an lvt NMOS gated by VREF in series)
    delayed RDY to 1.5 V at ss_cold, where VREF is 0.34 V: reverted.
