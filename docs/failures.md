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
3. **Split multiplier below its conventional twin.** The first cut (NMOS 5.5 to 8 um, PMOS 84
   to 121 um, Cs = Cp/30) gives -3.49% at tt, -11.50% at ss_cold and -1.87% at ff_hot on the
   settled twin bench (item 3b). Reverse conduction is not the cause: the split's PMOS carry back
   0.5 to 0.8 fC a cycle at tt against 3.7 to 6.9 fC in the twin (design review, Review of the
   first cut, D1). The split loses on the forward drop, as the budget shows (split less twin,
   first cut):

   | corner | lift (V) | swing (V) | drops (V) | output (V) | gain |
   |---|---|---|---|---|---|
   | tt | +0.731 | -0.277 | -0.532 | -0.078 | -3.49% |
   | ss_cold | +0.815 | -0.286 | -0.778 | -0.250 | -11.50% |

   Ideally each split node lifts by the full peak-to-peak swing of its line, 1.55 V in all for
   the two split nodes at 0.78 V differential peak; they give about half of it. Each split node moves against the pump node of the
   device that feeds or drains it, so the devices lose gate drive exactly while they conduct.
   The split also has a lower input resistance, so at equal delivered power its lines swing
   less (0.82 against 0.92 V differential peak at ss_cold), and its pump nodes follow. At
   ss_cold the PMOS sit near their 0.91 V threshold and take most of the loss: 0.91 V of drop in
   the split against 0.30 V in the twin, and 17.6 uW dissipated in the split's PMOS against
   6.6 uW. The row compares outputs at equal power into 100 kohm, so +10% in volts is +21% in
   power.

   Three attempts aimed at the drop, and four more around the best, each with both matches
   retuned by `make match` and the twin keeping the same devices (Cp 7.5 pF throughout but
   attempt 6):

   | attempt | `python3 tools/size.py` options | NMOS (um) | PMOS (um) | Cs (fF) | gain tt | gain ss_cold | gain ff_hot |
   |---|---|---|---|---|---|---|---|
   | first cut | `--drive-n 1 --drive-p 1 --storage 1,1` | 5.5 to 8 | 84 to 121 | 250, 250 | -3.49% | -11.50% | -1.87% |
   | 1, sized from the real drive | `--drive-n 0.8 --drive-p 0.94 --storage 1,1` | 15 to 21.5 | 159.5 to 230 | 250, 250 | +1.38% | -8.29% | +1.80% |
   | 2, NMOS and PMOS wider | `--drive-n 0.78 --drive-p 0.92 --storage 1,1` | 18.5 to 26.5 | 206 to 296.5 | 250, 250 | +2.80% | -7.47% | +2.27% |
   | 3, storage falling by stage | `--drive-n 0.78 --drive-p 0.92 --storage 0.9,0.8` | 18.5 to 26.5 | 206 to 296.5 | 225, 200 | +3.07% | -6.30% | +2.20% |
   | 4, kept | `--drive-n 0.78 --drive-p 0.9 --storage 0.8,0.8` | 18.5 to 26.5 | 271.5 to 391 | 200, 200 | +3.86% | -3.77% | +2.35% |
   | 5, PMOS wider still | `--drive-n 0.78 --drive-p 0.88 --storage 0.8,0.8` | 18.5 to 26.5 | 364.5 to 525 | 200, 200 | +4.01% | -5.84% | +2.80% |
   | 6, Cp 10 pF | attempt 4 with `--cp 10` | 18.5 to 26.5 | 271.5 to 391 | 267, 267 | +3.80% | -5.25% | +2.21% |
   | 7, near-square wells | attempt 4 with PMOS fingers of 13.6 to 16.3 um in place of 5 um (a change of `fingers`, not kept) | 18.5 to 26.5 | 271.5 to 391 | 200, 200 | +3.21% | -4.64% | +1.84% |

   Budgets of the attempts (split less twin, lift / swing / drops in V):

   | attempt | tt | ss_cold |
   |---|---|---|
   | 1 | +0.544 / -0.206 / -0.308 | +0.610 / -0.234 / -0.557 |
   | 2 | +0.495 / -0.188 / -0.246 | +0.557 / -0.225 / -0.496 |
   | 3 | +0.456 / -0.172 / -0.217 | +0.513 / -0.203 / -0.449 |
   | 4 | +0.409 / -0.156 / -0.170 | +0.451 / -0.147 / -0.385 |
   | 5 | +0.383 / -0.155 / -0.143 | +0.416 / -0.170 / -0.372 |
   | 6 | +0.463 / -0.179 / -0.202 | +0.513 / -0.175 / -0.452 |
   | 7 | +0.434 / -0.166 / -0.198 | +0.477 / -0.167 / -0.409 |

   Wider devices cut the drop, and smaller storage halves cut the gate drive lost while the
   device conducts, but both also cut the lift: the n-wells of the PMOS sit on the split nodes,
   and a smaller half moves its node less. The split's own output rose with each of attempts 1
   to 4 (ss_cold 1.923, 2.009, 2.033, 2.058, 2.086 V). Part of the gain at tt comes from the
   twin, whose output falls from 2.230 to 2.157 V as its devices widen (3.3 of the 7.4 points);
   at ss_cold the twin stays within 30 mV of its first-cut output. Attempt 5 loads the pump
   nodes with more gate and the split nodes with more well than its drop saves (split 2.029 V
   at ss_cold), and attempt 6 moves the split nodes further, as larger storage did in the
   review's what-if runs (design review, Review of the first cut, D1: Cs x10 gave -14.4%).
   Attempt 7 folds the PMOS into about 20 fingers so that each n-well is near square: the well
   on a split node falls from about 102 to 74 fF and the lift rises by 26 mV at ss_cold, but the
   drop grows by more (split 2.050 V against 2.086 V), so the 5 um fingers stay. The specification's sizing rules bound the rest: storage no lower than 0.8 of
   Cp/30 and equal pump capacitors.

   Unmet after these attempts: best -3.77% at ss_cold, +3.86% at tt, +2.35% at ff_hot (attempt
   4, kept). At ss_cold the split still loses 0.385 V more in its devices than the twin, nearly
   all in the PMOS, whose gate drive at the conduction peak sits at its threshold. The row stays
   open with that figure.

3b. **Twin bench not settled at ss_cold.** From a 2.15 V preset the split output was still
   falling after 3 us (time constant about 2.8 us), and the inner nodes started far from their
   levels, so the first cut's -9% at ss_cold was near -11.5% once settled. Fix (benches/twin.sp):
   every stage node is preset, and two runs of 2 us set the presets of the next, each
   extrapolating both outputs from three windows of 260 cycles (Aitken) and scaling the inner
   nodes with them. The measured run then drifts by 0.013% at tt and 0.02 to 0.03% at ss_cold
   (row twin_settled, at most 0.2%). The run takes about 40 s at one corner.

3c. **sens run time and settling.** A run of 3 us at a 25 ps step limit took 189 s at tt, and
   VRES was still rising to the clamp at ff_hot (0.61% over the last 200 cycles). At 2.4 us it
   took 163 s and settled at tt only: at ss_cold VRES overshoots the clamp from the 1.55 V
   preset (1.663 V peak) and was still falling (0.30%), at ff_hot it was still approaching the
   clamp (0.63%, and 0.25% at 4 us, after a 1.937 V peak). Both are the limiter's slow approach
   to its clamp level. The step limit was the run's cost: at 50 ps the pce bench at tt gives
   31.809% against 31.811% at 25 ps, in 71 s against 132 s. Fix: sens runs 4.6 us at a 50 ps
   limit (161 s at ff_hot, settled to 0.069%), and pce keeps its 2 us at a 50 ps limit.
   Once every RF bench simulated the extracted core, CI took 37 minutes. The clamp, lockup,
   startup and wake benches then moved from 25 ps to the same 50 ps limit: the startup bench at
   tt from 0 V gives 2.3454 V against 2.3465 V at 25 ps, in 135 s against 262 s; at tt the
   wake bench gives 1.227 us (1.222 us at 25 ps in CI), the clamp bench 1.772 V and the lockup
   bench 1.750 V, each in about half the time (`signoff sim ... BENCH --corner tt --at
   tmax=50p`).
   sens at ss_cold still drifted by 0.32% over its last 200 cycles (CI of c412e66). Read from
   the waveform of that run: VRES sags from the 1.55 V preset to 1.50 V in the first 0.4 us
   (the stage nodes start unset), then rises with a time constant of about 4 us and is at
   1.678 V after 4.6 us, the shunt gate still at 0.16 V. Fix: VRES preset at 1.70 V, still under
   the limiter's target at every corner, and every stage node preset at its share of it, as the
   twin bench does. sens then gives 1.714 V and 0.16% at ss_cold and 1.751 V and 0.017% at tt
   (`signoff sim signoff/seriesharvester.toml sens --corner C`); 1.65 V with the stage nodes
   preset gave 0.22% at ss_cold.
   The RF benches then moved from 50 ps to a 100 ps step limit (23 points a cycle; the
   truncation-error control still shortens the step at each conduction edge), each checked
   against the clean-clone CI of a3f3dee at the corner where its row is tightest
   (`signoff sim signoff/seriesharvester.toml BENCH --corner C --at tmax=100p` at ed675ed):
   sens ss_cold 1.7155 V against 1.7137 V (drift 0.162% against 0.162%); pce tt 31.12%
   against 31.14%; clamp ff_hot 1.7859 V against 1.7861 V; startup ff_hot 1.9640 / 1.9181 /
   1.8747 / 1.8871 V against 1.9674 / 1.9189 / 1.8748 / 1.8877 V (presets 0, 1.0, 1.5,
   1.54 V); wake ff_hot 1.571 us against 1.565 us, VRES at PG 1.1865 V against 1.1841 V;
   lockup ss_cold 1.6688 V against 1.6676 V. The core bench of the drawn multiplier moved from
   25 ps: 2.0413 V against 2.0425 V at tt. Every figure moved by under 0.4%. The two pce runs at
   tt, side by side on an otherwise idle machine, took 74 s at 100 ps against 138 s at 50 ps.
3d. **Start-up bench window at tt from 0 V.** In the CI run of a3f3dee the highest VRES of the
   start-up run from 0 V at tt (1.627 V) lies at the end of the 1.5 us run, so the run does not
   show that nothing higher follows. The same run taken to 6 us (100 ps step, VRES, VREF, the
   OTA output and PG saved) shows why: the shunt is on from 0.25 us and VRES follows the clamp
   target 13/3 VREF while VREF settles from 0.365 V at 1.25 us to 0.392 V at 6 us; VRES is
   1.705 V at 3 us and 1.728 V at 6 us, with no overshoot. The highest VRES of that start-up is
   the clamp level that the clamp bench measures at 0 dBm (1.773 V at tt). The 1.5 us window is
   kept; at ff_hot and ss_cold the peak lies well inside it (1.10 us and 0.30 us).

### Volt budget of the twin bench

We read both multipliers over the last 100 RF cycles of the twin bench. Each stage of each half
(Mn1k, Xk, Mp1k and Mn2k, Yk, Mp2k) adds its output's mean over its input's mean, and that sum
splits exactly into four terms. Each term is a mean weighted by the forward part of one device's
drain current.

| term | definition, stage k |
|---|---|
| swing | pump node Xk while the PMOS conducts, less Xk while the NMOS conducts |
| NMOS drop | input node less Xk, while the NMOS conducts |
| PMOS drop | Xk less output node, while the PMOS conducts |
| lift | input node while the NMOS conducts less its mean, plus the output node's mean less its value while the PMOS conducts |

VRES is the sum of swing less drops plus lift over the three stages. In the twin the lift is
only ripple (a few mV). At ff_hot the devices carry two to three times the load charge a cycle
in both directions, so the weighted drops there are near zero or negative and do not read as
forward drops. The tt and ss_cold budgets are the ones to read.

### Crossings of the twin bench

The twin bench, the block's shortest (about 40 s), was run once at the crossings that the
specification's ranges allow, from a copy of the configuration with four more corners (not in
the repository): ss at 70 C with resistors and capacitors high, ff at 0 C with them low, ss at
0 C with them low, and ff at 70 C with them high. It settles at each of them, and none is worse
than ss_cold.

| corner | split (V) | twin (V) | gain | drift |
|---|---|---|---|---|
| ss, 70 C, rc high | 2.185 | 2.109 | +3.59% | 0.010% |
| ff, 0 C, rc low | 2.217 | 2.159 | +2.67% | 0.019% |
| ss, 0 C, rc low | 2.107 | 2.166 | -2.72% | 0.025% |
| ff, 70 C, rc high | 1.989 | 1.940 | +2.51% | 0.007% |
| tt (committed) | 2.241 | 2.157 | +3.86% | 0.014% |
| ss_cold (committed) | 2.086 | 2.168 | -3.77% | 0.027% |
| ff_hot (committed) | 1.983 | 1.938 | +2.35% | 0.007% |

The gain follows the PMOS threshold, not the passives: ss at 0 C loses with either passive
corner, and ss at 70 C gains.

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
   milliseconds. Now covered by the reference-valid hold (MHOLD; its level release is described with item 7).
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
    delayed RDY to 1.5 V at ss_cold, where VREF is 0.363 V: reverted.

## sh_limiter and sh_switch (second round)

Figures are from `signoff sim signoff/seriesharvester.toml BENCH --corner C` on the schematics of
this branch, with the sh_refpg of the first cut (VREF 0.363 / 0.403 / 0.444 V at ss_cold / tt /
ff_hot). Runs marked "scratch" used decks kept outside the repository (the limiter and sh_refpg
against a Norton current source, or the limiter with an AC source on VRES).

L1. **Start-up hold fought the tail boost (D9).** Scratch run, ff_hot, 330 uA into 20 pF from
   VRES = 1.0 V: Q, the ramp-driven gate of MLK, sat at 0.34 to 0.59 V while VRES rose, and the
   shunt gate reached only 0.27 V at VRES = 1.85 V (peak 2.06 V). Fix: MLK and its ramp drive
   (CQ, MQD, MQ, MQU) removed. The start-up hold is now the level-released EN hold alone, and
   above about 0.9 V the OTA with its tail boost holds the gate low while the tap is below VREF.
   Same run after the fix: peak 1.91 V with the clamp settling at 1.88 V (VREF 0.431 V).
L2. **Fast tap read low (D9).** Scratch AC run, tap over VRES from 1 to 100 MHz: 0.2255 at tt,
   0.2242 at ff_hot, 0.2267 at ss_cold against 3/13 = 0.2308 at DC. CDB 16.4 um to 16.15 um
   square: 0.2308 / 0.2296 / 0.2321. The remaining spread is the MIM's corner against the fixed
   well and gate loads. The same run shows VREF moving 3.2 to 3.8% of a fast VRES step (the
   reference's follower through its 0.5 pF decoupling), which the pair reads as 15% of the tap's
   step. That share belongs to sh_refpg.
L3. **Pair steering too slow for a 0 dBm rise.** Scratch run, tt, from 1.5 V: with the 48 um
   shunt the gate took 20 ns after the crossing to reach 0.5 V and VRES overshot the settled
   clamp by 130 mV. The boost current splits by the tap's small overdrive (3/13 of VRES) and the
   48 um gate needed about 150 fF of charge. Fix: shunt 16 um (the multiplier gives at most
   about 170 uA at 0 dBm, ff_hot, VRES held at 1.6 V, scratch run). Overshoot 71 mV. A wider pair
   (10 um) gained 9 mV and moved the fast ratio by 2%, so it was not kept. A larger mirror
   (w=2 l=1) made it worse.
L4. **Shunt left on after a fast fall (D8, item 6b).** Scratch run, ss_cold, VRES
   released from 1.75 V into a 25 uA source and 100 kohm: TAIL is dragged to -0.27 V through CT,
   the pair and the NB mirror carry nothing, and the gate sat at 0.53 to 0.56 V with VRES at
   1.03 V after 3 us. An lvt PMOS that drained the gate while G > VRES emptied it to 0.48 V only,
   and its reset by VRES left it at 0.53 V. Fix: MTD, a diode from G into TAIL, so the charge
   that CT draws on the fall is taken from the gate. An lvt NMOS gated by VREF in that place
   leaked the tail into G below the clamp at ff_hot (VRES stuck at 1.17 V with 1 uA in the loop
   bench), so the diode form (VGS = 0 in operation) was kept. In the lock-up bench (RF at
   -10 dBm, 100 kohm, ss_cold) VRES bottoms at 0.73 V and comes back only slowly (0.81 V at
   1 us, 0.87 V at 2 us, 0.92 V at 3 us, 1.03 V at 6 us) with the gate at 0.65 V: the tail
   recovers at its 10 nA into the 3 pF boost capacitor, so the OTA stays off for microseconds.
   Open (row lockup_recover at 3 us).
L5. **Loop bench operating point.** With sh_refpg in the loop bench and a 1 uA clamp current,
   the operating point settled with the reference unstarted or the comparator drawing 2 to 4 uA
   (VRES 0.16 to 1.17 V, no loop). Fix: the reference's PD tied high (BOOST off, as at the clamp
   with PG high), the Norton current raised by what the reference draws, found in four passes,
   and node sets near the clamp.
L6. **Switch gate below VSS on a fall (D15).** Switch bench, tt, VRES falling at 0.8 V/us from
   1.1 V with the switch closed: the gate reached -197 mV with the hold-up capacitor switched off
   (MCU), because the pass device's own gate capacitance and CM follow VRES and VOUT down and the
   0.5/20 hold-down cannot hold it. Fix: MNS, gated by D, holds the gate once done. At w=1 l=1
   it gave -12.9 / -15.1 / -15.3 mV at tt / ss_cold / ff_hot and -21.0 mV at ss with 70 C (a
   crossing), so it was widened to w=2: -6.1 / -6.9 / -8.3 mV, and -10.4 mV at ss, 70 C. Its
   raw current peak at done rises (17.7 against 13.1 uA at tt, 1.1 V), while the 100 ns average
   that the reservoir feels is unchanged (11.4 uA). Cutting MNS by PG as well let the gate fall
   to -87 mV at ss_cold once PG fell, so it was not kept. VOUT is no longer pumped when VRES
   returns with PG low (2.2 / 10.2 / 0 mV).
L7. **Opening at a low VRES.** An lvt pull-up (w=0.42 l=0.35) opened the switch 234 ns after PG
   fell at VRES = 0.63 V (tt) but leaked 210 nA into the held gate at ff_hot (switch_iq_closed).
   At L = 1 (w=1) it leaks 3.2 nA, and the opening at 0.63 V takes 4.7 us at tt and 5.0 us at
   ss_cold (112 ns at ff_hot), with the pass device itself in weak inversion there. Open, printed
   as t_open_low_ns without a row.
L8. **Undriven PD (ramp.pd_hold_v).** A lvt NMOS at VGS = 0 in place of the two diodes left PD at
   0.60 to 0.68 V (ramp bench, tt and ss_cold), and beside them 0.34 to 0.43 V: PD is lifted by
   more than that device's leakage, and once PD nears the inverter's trip point the keeper's
   switch turns itself off. Six native NMOS at VGS = 0 held 15 nA at tt, over the 5 nA budget.
   Cause: the two diodes stop conducting near two thresholds, so the charge that the 10 V/us
   rise couples onto PD never drains. Fix: one long NMOS (w=0.42, l=8) with its gate at VRES in
   place of the diodes, a resistor of a few hundred kohm behind the switch. PD then holds at
   0 V (under 0.1 uV) at both rates and every corner, and the switch, pd_toggle and iq rows are
   unchanged (`signoff sim signoff/seriesharvester.toml ramp|switch|pd_toggle --corner C`, iq at
   tt 150.5 nA). A driver taking PD high now sinks a few uA until PDB falls, then nothing.

L9. **Start-up peak at ff_hot after the stack guard.** From VRES = 0 at 0 dBm, ff_hot, VRES still
   peaks at 1.967 V (startup bench with VREF, EN and GS saved, `signoff sim` at ff_hot, vpre=0).
   EN, the limiter's hold, falls at 0.15 us with VRES at 0.81 V and VREF at 0.03 V, so it is
   the level release (MREL) that lets go on the fast rise, not the VREF check MEN: its stack was
   set to release near 1.2 V at ff_hot from the threshold table, and on this rise it conducts at
   0.8 V. The OTA, seeing VREF near 0 V, drives GS to 0.75 V and the shunt holds VRES at 0.78 to
   0.85 V until VREF passes 0.4 V at 0.85 us. GS then falls, VRES rises from 0.98 V to 1.6 V in
   0.1 us, VREF overshoots to 0.52 V, and the shunt catches VRES only at 1.95 to 1.97 V. Attempt,
   not kept: MEN weaker (w=1 l=4 in place of w=4 l=1), 1.966 V at ff_hot and 1.892 V at ss_cold,
   no change, as the trace predicts. Second attempt, not kept: a MIM capacitor from the
   release's gate node R2 to VSS, to divide down the lift that the stack's gate capacitance
   gives R2 on a fast rise (`signoff sim signoff/seriesharvester.toml startup --corner C --at
   vpre=0` on a copy of the cell at 8a8fb8a, 100 ps step; without it 1.964 V ff_hot and
   1.887 V ss_cold): 20 fF (3.2 x 3.2 um) 2.055 / 1.938 V, 32 fF (4 x 4 um) 1.986 / 1.957 V,
   50 fF (5 x 5 um) 1.887 / 1.985 V (ff_hot / ss_cold; with 50 fF the presets 1.0 to 1.54 V and
   tt held their figures, 1.656 V at tt from 0 V). The capacitor delays the release at both
   corners: at ff_hot that keeps the shunt from holding VRES near 0.8 V before VREF is up, at
   ss_cold it lets VRES run over the clamp before the release lets the shunt act, and the peak
   does not move monotonically with the capacitor at ff_hot. No value meets both corners: the
   peak depends on when the release falls against VREF's rise. Open; what the runs point to is a
   start-up clamp that needs neither VREF nor the release's timing.

## sh_refpg (second round)

Each failure met while rebuilding the reference, the comparator and the ready detector, with the
run that showed it and the fix, or that it is open. Unless a note says otherwise the figures come
from `signoff sim signoff/seriesharvester.toml BENCH --corner C` on the schematics, without
mismatch (`--samples 0`), or from plain ngspice decks built from those runs with more nodes saved.

### Reference

G1. **A threshold-difference stack runs out of headroom.** Three pairs of an nfet_01v8 diode and
   an nfet_01v8_lvt follower (bodies at VSS) give VREF = 0.397 / 0.395 / 0.400 V at tt / ss_cold /
   ff_hot with VRES = 1.2 V, but the top node sat at 0.83 V (0.86 V at ss_cold), so VREF sagged
   below VRES = 0.95 V and the falling threshold read 0.85 V instead of 0.88 V (pg bench, tt).
   Fix: the last follower is four times wider (its gate 50 mV lower) and the first two half as
   wide, which keeps the sum; the falling tap was moved up to 0.95 V (item G6).
G2. **Boosting the core moves VREF.** With the first cut's core boost (five times the current until
   RDY) VREF read 0.426 / 0.419 / 0.434 V boosted against 0.397 / 0.395 / 0.400 V (VRES = 1.2 V),
   and when the boost ended at RDY VREF undershot to 0.339 V for several microseconds at ss_cold,
   so one sample of 30 set PG at VRES = 0.86 V (pg bench, ss_cold, sample 27). The wake bench
   gave the same PG time at tt with and without the boost (1.40 us). Fix: the boost is removed;
   only the comparator is boosted while the settle timer runs.
G3. **VREF kicked by the comparator's tail.** When PD was released the tail node fell and rose by
   27 mV and VREF followed it through the input device's gate capacitance (0.39 to 0.42 V with
   0.1 pF on VREF; pd_toggle bench, tt). With 0.5 pF, though, VREF came down from its start-up
   overshoot (item G18) so slowly that PG rose 2.11 us after RF at ff_hot (wake bench). Kept:
   0.2 pF.
G4. **VREF's mismatch.** 30 samples at tt give a VREF sigma of 10.5 mV (first cut 7.2 mV). Most of
   it follows the core current, whose sigma is about 60% (NB sigma 23 mV): the stack moves about
   10 mV for each doubling of its current. Open: it takes most of the rising threshold's budget.

### Divider

G5. **Well junctions outweigh the speed-up capacitors.** The isolated p-wells of the lvt units load
   every node with about 95 fF to the deep n-well at VRES; with 0.5 pF across each unit the rising
   tap read 0.70 VRES instead of 4/11 at VRES = 0.85 V (pg bench, tt, 1 V/ms ramp). The units'
   time constant is hundreds of microseconds (1 nA a unit at tt, 0.1 nA at ss_cold), so the
   capacitors, not the units, set the ratio of any ramp. Attempt 1: units of pfet_01v8_lvt in
   their own n-wells: 2 pA a unit at ss_cold, far too slow, and the tap lagged by 6%. Attempt 2:
   MIM capacitors from each node to VSS sized to balance the wells: the fast-ramp ratio then read
   -3.7% / +6.8% / +16% at ss_cold / tt / ff_hot, because the MIM corners (+-11.5%) move and the
   junctions do not. Fix: shorter units (L = 0.15, a third of the well area), 2 pF across each
   unit, and a dummy p-well junction at VSS on each node, sized from the wells' charge at
   VRES = 1.0 V (tools/refpg_divider.py): the ratio of a 1 V/us ramp is within 0.5% of 5/17 and
   6/17 at all three corners.
G6. **Hysteresis too wide.** With 14 units (taps 5/14 and 6/14) the hysteresis was 222 / 224 /
   207 mV at tt / ss_cold / ff_hot without mismatch, about 40 mV above the taps' own 182 mV: VREF
   is 6 mV lower at 0.9 V than at 1.1 V, and the falling decision came late. Fix: 17 units, taps
   6/17 (1.10 V) and 7/17 (0.95 V): 191 / 190 / 184 mV.

### Comparator and logic

G7. **Second stage slows the first.** A full copy of a load side as the second stage put 1 pF on
   O1; with 1.4 nA of imbalance the first stage took tens of microseconds to swing, and the falling
   threshold read 50 mV low. Fix: a quarter copy against a quarter of the sink.
G8. **Latch cleared by PD.** With EN = NOT DLB, PD forced O2 low, and the AND of EN and O3 reached
   the latch's reset before EN fell: STATE was cleared and PG did not come back after a PD pulse at
   1.1 V (pd_toggle bench, tt, pg_back 0.00). Fix: EN = NOR(DLB, PD), and PD no longer touches O2.
G9. **Unsettled comparator read at the start.** The settle timer, charged by a copy of the boosted
   core current, ended 0.1 us after RDY while O2 was still high from start-up, and the latch set
   STATE at VRES = 0.81 V (pg bench, tt, sample 16). Fix: O2 held low until RDY, the timer charged
   by half a unit copy (about 2 us at I_U).
G10. **Starved comparator at ff_hot.** Below about 0.85 V the core is starved at ff_hot (NB 0.31 V
    against 0.48 V) while RDY is already up (0.74 V); the sink then carried pA, the off PMOS of
    the second stage lifted O2 and PG rose at 0.78 V (ramp bench, 1 V/ms, ff_hot). Fix: natives at
    VGS = 0 leak O2 low (a few nA, about 1 mV of input offset): PG now rises at 1.128 V there.
G11. **Logic undriven below 0.5 V.** Between VRES = 0.3 and 0.5 V every gate of the block sat near
    0.6 VRES and PG reached 0.29 V at VRES = 0.43 V (pg bench, tt, sample 1); on a rise from 0 V
    at 1 V/us PG followed VRES through the drain junctions and read above VRES/2 from VRES = 1 mV
    (wake bench, tt). Fix: natives at VGS = 0 on PG and RDY and 50 fF from each to VSS.
G12. **PG held up on a fast fall.** With 50 fF on PG, a 10 V/us fall left PG at 0.21 V with VRES at
    0.39 V, because the gates that drive PG were already starved (ramp bench, tt: PG high at
    0.08 V). Fix: MFP empties PG into the fall detector's negative node F.

G13. **A floating VREF check.** Before the core starts the PMOS copy that pulls VKN up is off, so
    VKN floated low, read as VREF good, and RDY rose at VRES = 0.83 V and fell again 60 ns later
    (rf_drop bench, tt, RDY edges at 0.449, 0.508 and 0.888 us). Fix: VKN precharged high by an
    lvt PMOS while DV is low. At L = 0.35 it leaked 220 nA at ff_hot (pg bench, PD asserted); at
    L = 1 and 4 RDY pulsed again; L = 0.5 costs 30 nA at ff_hot.
G14. **RDY falls inside the working range.** The VRES detector trips at 0.75 to 0.85 V, just under
    the falling threshold (0.95 V), so any dip that takes PG down would also reset the tag. Fix:
    once RDY is up the detector's natives are cut, and RDY falls only when VREF collapses or the
    logic stops (about 0.5 V). This also saves their 9 nA.
G14b. **VREF check overdriven by the start-up kick.** While the kick held PB low, the PMOS copy
    that pulls VKN up carried microamperes, VKN read VREF as low, and RDY fell at VRES = 1.49 V,
    2.07 us after RF on (wake bench, ss_cold). Fix: natives at VGS = 0 in series cap it.
G15. **PG held through an RF interruption.** With the fall detector's return device as strong as
    one long NMOS, F reached only -0.14 V on a 1.2 V/us fall, the 20 nA comparator could not
    follow either, and PG stayed high down to 0.86 V (rf_drop bench, tt). Fix: six return devices
    in series (0.7 us with CF), so falls faster than about 0.6 V/us trip it: PG now falls at
    VRES = 1.07 V there.
G16. **Stale comparator after a fall reset.** After RST the comparator kept its decision from
    before the fall and set STATE again at VRES = 0.87 V when RST was released (rf_drop bench,
    tt). Fix: O1 is shorted to D1C while RSTS is high, so it decides from balance.
G17. **Starved input pair at ss_cold.** With a w=7 input pair the tail node sat at 0.01 V at
    ss_cold while VREF settled (0.35 V); leakage then lowered O1 and PG rose at VRES = 0.86 V
    (pg bench, ss_cold). Fix: w=20 (tail node about 0.05 V there).

G18. **VREF overshoots at start-up.** On a 1 V/us rise the start-up kick holds PB low for the
    whole ramp, the core runs at several times I_U (NB 0.72 to 0.80 V against 0.52 V), and VREF
    peaks at 0.61 to 0.64 V before it settles about 1 us later (sh_refpg alone, ideal ramp). PG
    waits for it, so the wake time carries it. Attempts: a weaker kick device (w=0.42 l=4) started
    the core later and VREF peaked at 0.79 V; a four times stronger kick discharge peaked at
    0.72 V. Both reverted. Closed by the stack guard of item G21.
G19. **Bin limits under mismatch.** An nfet_01v8_lvt follower of w=7 l=8 in two fingers (3.5 um a
    finger) stopped a mismatch sample at ss_cold with "Pclm not positive" (sample 23). The kept
    size, 4 um a finger, ran every sample.

G20. **Early PG under mismatch at ss_cold.** Four of 30 samples at ss_cold (12, 23, 25, 27) set PG
    at VRES = 0.855 V, just after RDY, at the end of the pg bench's 10 us ramp to 0.85 V (whole
    `signoff run`): VREF there still sags (the stack's top node needs VRES above about 0.95 V)
    and falls under the rising tap, 6/17 VRES, while the VREF check already passes. Fix: the
    check's lvt NMOS narrowed from w=10 to w=3 (its trip about 40 mV higher by a subthreshold estimate, not measured): samples 12, 25 and
    27 then rise at 1.06 to 1.07 V, tt and ff_hot still meet both rows, and sample 23 still rises
    at 0.855 V (`signoff sim ... pg --corner ss_cold --samples 30`). With 0.1 pF on VREF in place
    of 0.2 pF all four failed again. Open for sample 23.

    With the stack guard of item G21 the draws moved, and samples 21 and 25 rise at 0.855 V.
    Sample 21 rerun with its nodes saved (its signoff deck, with signoff's start-up file): RDY
    rises at 11 us as VRES reaches 0.851 V, VREF then sags from 0.389 V to 0.334 V by 15.9 us
    while N3 falls to 0.764 V (VRES - N3 = 0.09 V, so the stack's top sources leave saturation),
    and the comparator trips at 15.05 us against a tap of 0.302 V, so this sample's offset is
    about 30 mV. Attempts, none kept:

    - The VRES detector's PMOS (MDV) made weaker, w=0.42 l=4: every sample passes at all three
      corners (pg_rise 3 sigma 1.009 V at ss_cold, 1.197 V at tt, 1.213 V at ff_hot). In sample
      21 RDY then rises 2 us later and VREF is 6 mV higher at the decision, so the margin is that
      of a moment, not of the level. The sag below 0.95 V is still there.
    - An lvt NMOS diode in series with MDV, to lift the detector towards 0.95 V: with its body at
      VSS it added about 0.7 V, and RDY never rose in the pg bench at any corner.

    The fix that the runs point to is a VRES detector level near 0.95 V, where the stack has its
    headroom, held within about 0.1 V over the corners. Open.
G21. **VREF overshoot on a fast start.** On a 0 dBm start from 0 V VREF reaches 0.75 V at tt
    (startup bench with VREF saved), so the limiter's target, 13/3 VREF, is far above the clamp
    and VRES peaks at 2.34 V (2.64 V at ss_cold); the wake bench waits for the same overshoot
    to decay (2.08 us at ff_hot). sh_refpg alone on a 0 to 1.8 V ramp in 0.2 us (plain ngspice,
    tt): the kick pulls PB to 0.04 V, NB reaches 1.0 V and GD 1.7 V, and VREF peaks at 0.96 V
    and settles in about 1.1 us. Attempts, none kept: a weaker kick device (w=0.42, l=2 to 8),
    0.94 to 0.96 V; a stronger kick discharge MZ (w=4, l=0.5 or 1), 0.92 to 0.93 V; 0.14 to
    0.6 pF from PB to VRES, 0.94 to 0.96 V and slower settling; one to four natives in series
    with the kick device, either the same peak (one) or no start within 3 us (two or more).

    The same deck with the stack's nodes saved shows that the overshoot is the stack's, not the
    core's. While the kick holds PB low, the diodes' sources (MF2A to MF3B, on PB) carry
    microamperes at once, but the followers' sinks follow NB, which has about 1.8 pF of gates to
    charge. S1 and S2 rise, N2 and N3 run up towards VRES and L3 drives VREF after them. With the
    kick replaced by a 1 uA test sink on PB for 0.3 us, N2 sat at 1.78 V (VRES 1.8 V) and VREF was
    still rising through 0.72 V 6 us later. Even with sources and sinks in step the stack moves
    with its current: a steady test sink on PB adding 10, 30 and 100 nA to the core lifted VREF
    from 0.403 V to 0.413, 0.422 and 0.442 V (VRES 1.8 V). A start fast enough to charge N3 (the
    64 um2 gate of L3) therefore overshoots unless the sinks lead. Further attempts, not kept:

    - Stack sources on their own PMOS diode fed by a unit NB mirror, so that they follow the
      sinks: 0.58 V, and the settled VREF at 1.8 V rose from 0.403 V to 0.415 V.
    - The same with a test clamp on GD at 0.85 V, and a weaker kick (MSU w=0.42 l=4 or 8) or a
      stronger MZ (w=4 l=0.5 or 1): 0.45 to 0.54 V, and VREF came within 5% of its final value
      only 2.8 to 3.1 us after the start.
    - S1, S2 and VREF held at VSS by NMOS gated by Z while the kick lasts: 0.96 V, because the
      peak comes as PB recovers, just after the kick.
    - An lvt diode from GD to NB (w=1 l=1): the core's slow decay from GD = 1.7 V went (VREF
      within 2% at 0.64 us instead of 2.36 us), but the peak stayed at 0.94 V, and 0.80 to
      0.88 V with the weaker kicks and stronger MZ above.
    - The kick moved from PB to GD (an NMOS follower from VRES, gated by Z) with that diode: no
      overshoot, but the core then starts at about I_U and the stack charges L3's gate from its
      own 9 nA, so VREF was 0.05 V 5 us later.

    Fix: the stack guard. An svt PMOS on PB (MHP) is off at I_U, its threshold being about
    0.3 V above the lvt mirror's, and conducts only while the core runs far above I_U. MHN
    mirrors its current onto S1, S2 and VREF, so the followers' sinks lead the diodes' sources
    and VREF rises from below. The circuit is unchanged at I_U: VREF moves by at most 0.4 mV on
    the vref bench and the block draws 112.7 nA at tt with PD asserted (pg bench, no mismatch).
    With MHP w=10 l=1 and one-unit sinks the peak was 0.403 V at tt, but 0.50 V on a 0.2 us ramp
    to 2.2 V at ff_hot. A 16-unit VREF sink (w=2 l=1) held that to 0.413 V but left VREF 2 to 3%
    low 6 us after the start at tt and ss_cold. Kept: MHP w=10 l=2 with the 16-unit VREF sink.
    sh_refpg alone (plain ngspice, PD low, VRES from an ideal source starting at 0 V) then gives:

    | VRES ramp | Corner | VREF peak (V) | VREF at the end (V) | In 5% band after VRES = 1.1 V (us) |
    |---|---|---|---|---|
    | 0 to 1.8 V in 0.18 us, 6 us run | tt | 0.398 | 0.395 | 0.69 |
    | | ss_cold | 0.390 | 0.390 | 0.90 |
    | | ff_hot | 0.406 | 0.401 | 0.65 |
    | 0 to 2.2 V in 0.2 us, 6 us run | tt | 0.410 | 0.403 | 0.71 |
    | | ss_cold | 0.397 | 0.397 | 0.94 |
    | | ff_hot | 0.418 | 0.409 | 0.71 |
    | 0 to 2.0 V in 1 us, 7 us run | tt | 0.403 | 0.399 | 0.82 |
    | | ss_cold | 0.394 | 0.394 | 0.86 |
    | | ff_hot | 0.413 | 0.405 | 0.36 |
    | 0 to 1.8 V in 1.8 ms | tt | 0.403 | 0.403 | |
    | | ss_cold | 0.400 | 0.400 | |
    | | ff_hot | 0.405 | 0.405 | |

    The band is 5% of the value at the end of the run, entered for the last time. VREF settled at
    VRES = 1.8 V (100 us hold) is 0.402 / 0.399 / 0.405 V at tt / ss_cold / ff_hot. At ss_cold
    VREF is still 2% below that 6 us after a fast start, because the core is still coming down
    from the kick (PB 1.10 V against 1.18 V settled) and keeps MHP partly on (NH 0.45 V against
    0.29 V).

    The project's benches on the schematics (`signoff sim signoff/seriesharvester.toml BENCH
    --corner C`, with `--at vpre=0` for startup and `--samples 30` for pg):

    | Bench | Figure | tt | ss_cold | ff_hot |
    |---|---|---|---|---|
    | vref | vref_pg_v / vref_clamp_v (V) | 0.3884 / 0.4017 | 0.3853 / 0.3985 | 0.3906 / 0.4040 |
    | ramp, 1 V/ms | vrise_v / pg_high_vmin_v (V) | 1.115 / 0.919 | 1.099 / 0.928 | 1.130 / 0.945 |
    | ramp, 10 V/us | vrise_v / pg_high_vmin_v (V) | 1.500 / 1.067 | 1.500 / 0.871 | 1.500 / 1.500 |
    | pg, 30 samples | vrise_v, mean -3 / +3 sigma (V) | 1.025 / 1.197 | 0.879 / 1.286 | 1.046 / 1.213 |
    | pg, 30 samples | hyst_mv, mean -3 / +3 sigma | 158.8 / 210.5 | -7.2 / 331.6 | 163.8 / 212.5 |
    | rf_drop | vres_pg_fall_v / t_back_us / vres_max_v | 1.014 / 0.077 / 1.721 | 0.886 / 0.074 / 1.676 | 1.075 / 0.247 / 1.763 |
    | pd_toggle | pg_back_min / rdy_min_ratio | 0.9999 / 1.0000 | 1.0000 / 1.0000 | 0.9997 / 0.9999 |
    | startup, vpre = 0 | vpeak_v (V), before 2.35 / 2.62 / 2.27 | 1.627 | 1.885 | 1.969 |
    | wake | t_pg_us, before 1.22 / 1.55 / 2.05 | 1.211 | 1.297 | 1.563 |

    Every row of these benches is met except ramp_pd_leaker (the switch's leaker, item L8),
    pg_rise and pg_hyst at ss_cold, and startup_peak and startup_device at ff_hot. At ss_cold
    samples 21 and 25 set PG at VRES = 0.855 V, the failure of item G20; the new devices take
    their own mismatch draws, so the sample numbers have moved. Both samples give the same
    thresholds with MHP's gate tied to VRES (plain ngspice on the samples' own decks), so the
    guard is not their cause.

    At ff_hot the start-up bench still peaks 19 mV over its limit. Its trace with VREF saved
    shows why: while VREF is still low the limiter's shunt holds VRES near 0.8 V for the first
    0.7 us, the kick stays on all that time (PB at 0.01 to 0.03 V), and the core leaves it far
    above I_U (NB 0.61 to 0.70 V against 0.48 V settled). When the shunt lets go (its gate fell
    from 0.75 V to 0.18 V between 0.8 and 0.9 us in the run with the stronger guard below) VRES
    jumps to 1.64 V within 0.1 us while the stack still runs at that current, and VREF reaches
    0.526 V at 0.91 us; VRES peaks at 1.969 V at 1.09 us with VREF at 0.444 V. At tt the
    same run gives VREF 0.428 V at most. sh_refpg alone, fed with that VRES trace, gives VREF
    0.510 V at most (0.591 V before the guard). A stronger guard, MHP w=40 l=2 with an 8-unit
    VREF sink, held the replay to 0.419 V, but in the macro VRES still peaked at 1.984 V (VREF
    0.466 V at most, 0.45 V at the peak, NB 0.66 V), the wake time at ff_hot rose to 1.94 us
    and VREF entered its 5% band 1.3 to 1.6 us after VRES = 1.1 V on the fast ramps instead of
    0.7 to 0.9 us, so it was not kept. MHP w=20 (l=1 or 2) with the 16-unit or 8-unit VREF sink
    lay between the two (replay 0.41 to 0.47 V). Open at ff_hot: the core's overdrive after a
    long kick, not the stack.

### Open

- Early PG in one mismatch sample at ss_cold (item G20).
- VREF's mismatch (item G4).
- The start-up peak at ff_hot, 1.969 V against 1.95 V, after a long kick (item G21).
- The block draws 112 nA at tt with PD asserted (pg bench, 1.5 V), over the 85 nA planned for
  the reference, ready detector, comparator floor and divider: the core carries 18 nA a branch
  at 1.5 V (53 nA in its three branches) and the VREF stack 44 nA.

## sh_refpg (third round)

RDY and the comparator's settle now wait for a replica of the stack's top branch (two PB copies
into an svt PMOS with its gate at VSS, whose source sits near N3, against I_U/4) with the kick
over and the stack guard off; a bias-free VRES level near 0.85 V clears STATE and pulls PG low at
any fall rate; VREF is emptied below that level while RDY is up, and into the fall detector's node
on fast falls; a lost headroom empties the settle timer and clears STATE. The VREF level check is
gone. Unless a note says otherwise the figures come from sh_refpg alone in plain ngspice (VRES
from an ideal source, signoff's corner header), or from `signoff sim
signoff/seriesharvester.toml BENCH --corner C` on the schematics.

H1. **RDY and PG on a VREF that was not up (review E14).** sh_refpg alone, VRES 0 to 1.75 V in
   0.2 us, tt, before this round: RDY rose at 0.171 us with VREF at 0.015 V, fell at 0.456 us as
   the kick pulled VREF down, and rose again at 0.589 us; PG did the same. Fix: RDY and the
   settle timer on the headroom replica, held off while the kick (Z) lasts. RDY then rises once.
H2. **Replica sink equal to the copy.** With a sink of two series units (I_U/2) against the two
   series PB copies, which also carry I_U/2, HX never rose (VRES 1.75 V, tt). Fix: four series
   units, I_U/4.
H3. **Natives as the replica's bias-free hold.** Eight natives at VGS = 0 in series carry 8.9 nA
   at tt, 0.7 nA at ss_cold and 59 nA at ff_hot (0.5 V across them, one operating point each),
   as much as the copy itself, and HX stayed low. Fix: LVB holds HX low below the level instead.
H4. **Headroom passed while the core was still overdriven.** Released on the kick alone, the
   replica passed while PB was still far below its settled value (VREF 0.08 V at tt), the timer,
   charged by a PB copy, ended within 0.2 us, and PG rose with VREF about 20% low and fell again
   within 1 us: the restart bench counted two PG rises and one pulse under 1 us after RF back at
   tt and ff_hot and at the start at ss_cold. Fix: a quarter mirror of the stack guard's current
   holds HX low as well. This costs the wake at ff_hot (item H10).
H5. **PG cleared too late on slow falls (review E15).** Before this round, 0.25 V/us fall from a
   settled 1.5 V: PG fell at 0.634 V (tt). A first bias-free level (svt PMOS w=2.5 l=0.5 against
   six natives) with an svt inverter left LVB at 0.06 V with LV at 0 V, because the inverter's
   pull-up carried 1.9 nA at VRES = 0.70 V: PG fell at 0.625 V. Fix: an lvt pull-up, the
   detector's PMOS w=1 l=2, and a unit NB mirror beside ten natives as its sink, so the level
   tracks the PMOS while the core runs; PD cuts the sink. PG then falls at 0.83 to 0.92 V on
   0.25 and 0.5 V/us falls at all three corners (sh_refpg alone).
H6. **HXB lagged a fast rise.** With an svt inverter (l = 1) on HX, HXB stayed low while VRES rose
   through the kick at ss_cold, HOK followed VRES and RDY rose at 0.90 V with Z at 0.64 V (restart
   bench, RF back). Fix: an lvt pull-up on HXB, and HOK = NOR(HXB, LVB).
H7. **The kit's pw2dn stalls the transient.** With the divider's wells on
   sky130_fd_pr__model__parasitic__diode_pw2dn (combined library, with its series resistance) a
   6 us ramp took 42 s instead of 6 s, and the vref bench ran over 5 minutes against 4.5 s; the
   wells whose p-well is a floating divider node were the slow ones (with them alone on level 1,
   5.7 s). The kit's resistor-free variant (libs.tech/ngspice/parasitics) is a .model, which the
   sign-off netlister turns into an X line without its include. Kept: level-1 copies of pw2dn at
   tt for the wells and the dummies; the deep n-well under the units is on the kit's ps2dn.
H8. **Dummies and wells on different models.** With the dummies alone on the kit's pw2dn (which
   follows the corner, +21% at ss) and the wells on the level-1 copy, the taps lagged on the pg
   bench's ramp: PG rose at 1.106 to 1.244 V at ss_cold, 3 sigma 1.283 V (pg bench, 30 samples).
   Fix: both on the same model (item H7).
H9. **Hysteresis cut at ss_cold.** In some ss_cold samples PG now falls at 0.96 to 0.98 V, just
   under the VRES where RDY rose on the way up (0.965 to 0.99 V) and above the comparator's
   falling threshold: hysteresis 91.7 mV in sample 12 (vrise 1.050 V, vfall 0.958 V), 3 sigma
   67 mV (pg bench, 30 samples). Widening the replica's PMOS from w=0.42 l=8 to w=2 l=2 moved
   RDY's level by 7 mV only, so that PMOS is not what sets it. The bias-free level was the cause;
   fixed in item H12.
H10. **Wake at ff_hot.** With the guard's mirror on HX, sh_refpg alone on a wake-like VRES (0 to
   1.15 V in 1 us, 1.45 V at 4 us, ff_hot) gives RDY at 2.55 us and PG at 2.79 us: the core comes
   down from the kick slowly at ff_hot (NH 0.46 V at 2 us) and the guard conducts all that time.
   The wake bench at ff_hot finds no PG within its 2.2 us. Without the mirror RDY rose at 1.15 us,
   with the pulses of item H4. Open: the core's recovery after a long kick (items G21 and H13).
H11. **VREF after a dip (review E16).** Restart bench, dip to 0.4 V and back: VREF is 6 to 10% off
   its settled value while PG is high. At tt, N3 falls to 0.43 V in the dip (0.79 V settled) and
   is recharged by the stack's own I_U/2 into L3's gate; VREF is 0.361 V against 0.388 V 6 us
   after the return, the limiter holds VRES at 1.37 to 1.5 V from that VREF, and the settle
   timer, charged by the same low current, ends at 37.5 us. Open.
H12. **The bias-free level cut the hysteresis at ss_cold (item H9).** The level's trip on a slow
   fall, read statically with VRES stepped down (sh_refpg alone), was 0.96 V at ss_cold (0.976 V
   in pg sample 2), 0.912 V at tt and 0.873 V at ff_hot, against the comparator's fall of 0.943,
   0.945 and 0.957 V: at ss_cold LVB cleared STATE before the comparator, so PG fell at the level
   and the hysteresis read 67.3 mV, 3 sigma. With MVE1 cut, VREF held within 1 to 2% down to
   VRES = 0.91 V there, so the stack is not what fails. Attempts on the level's PMOS, pg and ramp
   benches at ss_cold (`signoff sim signoff/seriesharvester.toml pg|ramp --corner ss_cold`):
   - w=3 l=1 against one unit sink: ramp_pg_low 0.742 V on the 0.5 V/us fall, too close to 0.73 V.
   - w=4 l=1 against one unit: pg_hyst 123.4 mV, but ramp_pg_low 0.715 V, missed.
   - w=8 l=1 against two unit sinks (kept): pg_hyst 123.6 mV and pg_rise 1.1905 V, 3 sigma, and
     ramp_pg_low 0.761 V at ss_cold; at tt pg_hyst 218.9 mV and ramp_pg_low 0.776 V, at ff_hot
     214.0 mV and 0.748 V (pg and ramp benches, commit 7c902e5).
H13. **Wake and the reference's slow recovery from the kick (items H4 and H10).** The kick pulls
   PB to about 0.02 V, so every PB mirror runs far above I_U and NB rises to 0.70 V against
   0.55 V settled. The core then comes down slowly: VREF settles with a time constant of 8 to
   12 us at tt (restart bench, tt, run to 90 us, VREF fitted from 44 to 85 us), and NB with 15 us
   or more. The gates on NB and PB, some 30 and 12 l = 8 mirror units (estimated from their
   area, not read from a run, at about 2 pF and 1 pF), are charged by 10 to 18 nA. While the core is overdriven the stack guard conducts and its
   mirror holds HX low, so PG waits for the recovery: the wake bench reads PG at 2.72 us at
   tt, 3.25 us at ss_cold and 2.07 us at ff_hot (commit 7c902e5, its window run on to 6 us).
   Released earlier, PG is decided on a VREF that is still moving, and even so the hold ends
   first: in the wake bench at tt (inner nodes saved, commit 7c902e5) NB is 0.75 V at 1.25 us,
   NH falls from 0.93 V to 0.52 V by 2.3 us, RDY rises at 2.45 us and PG at 2.7 us with VREF at
   0.343 V, still 12% under its settled value. Attempts, none kept:
   - The guard's mirror on HX removed: PG at 1.2 to 1.6 us on the wake-like deck of item H10
     (sh_refpg alone) with VREF 0.13 to 0.35 V when PG rose, and the PG pulses of item H4.
   - A weaker guard, MHP w=2 l=2 instead of w=10 l=2: PG at 1.3 to 1.7 us with VREF 0.39 to
     0.42 V at the rise (same deck), but the restart bench counted two RDY rises after RF came
     back at ss_cold, and the dip's VREF error stayed at 5 to 8%.
   - The same with the last follower L3 at w=2 l=2: the dip's VREF error rose to 36% at tt.
   - A weaker kick, MSU w=0.42 with l=8 and l=4: the core started late and VREF overshot to
     0.67 V, as the guard had nothing to act on.
   By estimate, a PG within 2 us on a settled reference needs a core that settles in about 1 us,
   roughly ten times faster: either ten times the core current, which the quiescent-current row
   (tt) cannot carry, or mirrors an order smaller in gate area, which costs the matching that
   VREF and the divider rest on. More attempts in item H15. Open, listed in signoff/pending.
H14. **VREF after a dip, the cause (item H11).** Restart bench, tt, extended to 90 us with inner
   nodes saved (scratch copy of the deck that signoff wrote): before the dip, 11.5 us after RF
   came back, the core was still coming down from that kick (NB 0.564 V, VRES - PB 0.529 V);
   60 us later it sat at NB 0.529 V and VRES - PB 0.481 V, with VREF at 0.399 V instead of the
   0.381 V that the bench had taken as settled. After the dip the core comes back from below,
   PG rises 4.8 us after the return with VREF at 0.358 V (10% under the settled 0.399 V), and
   VREF then approaches with the time constant of item H13. The bench now lets VREF settle for
   72 us before the dip. With VREF settled (tt, 89 us run), the dip is worse: on the return the core
   is moderately overdriven (VRES - PB 0.67 to 0.83 V), too little for the svt guard, whose NH
   had decayed to 0.32 V, and the PB-fed sources of the stack ran ahead of its NB-fed sinks: N3
   rose to 1.12 V, VREF to 0.61 V, the settle timer (a PB copy) ended in 0.2 us and PG rose 1 us
   after the return with VREF 52% high. The restart bench reads 53.7% at tt, 48.2% at ss_cold
   and 5.4% at ff_hot (`signoff sim ... restart`, commit b806420 without its 5 ns step). Open, listed in signoff/pending, for the reason of item H13.
H15. **Attempts on the dip and the wake (items H13 and H14).** Each a copy of the restart
   bench's deck at tt with the dip 72 us after the start (dip error against the settled VREF),
   and of the wake bench or a deck with sh_limiter, sh_refpg and sh_switch on a resistive
   source, none kept:
   - The stack biased from PB alone (a PB copy into its own unit diode NP carries D1 and every
     sink), guard kept: dip error 19.6%. The same without the guard's sinks: 16.3%.
   - That stack with a weak kick (MSU w=0.42 l=4): dip error 5.4% at tt, the worst of it in the
     fall before the fall detector drops PG (2.3% when PG rises after the return), 6.5% at
     ss_cold, 5.6% at ff_hot. But the core then starts late: at ff_hot the wake bench found no
     PG in 6 us, with VRES held at 0.91 V by the limiter's start-up clamp, whose release waits
     on the limiter's own PB bias (ENB 0.17 V 3 us after EN fell, with an lvt ENB pull-up as
     well), and the startup bench from VRES = 0 at ss_cold peaked at 2.39 V. With MSU l=2 or
     l=1 the dip error was 7.9% and 13.4%.
   - The same stack with the strong kick and the kick's discharge MZ on NP: 33.6%, the core
     overdriven on the return as before.
   - The strong kick suppressed while NB is up (an lvt w=4 l=1 NB device on Z): no kick on the
     return, but N3 then recharges at I_U/2 into L3's gate, and PG rose 3.5 us after the return
     with VREF 12% low.
   - A 0.5 pF or 0.2 pF capacitor from PB to VRES (weak kick): 7.0% and 5.6%. CVREF four times
     larger: 23.8%.
   The kick must be strong for a start at ss_cold and ff_hot and weak for a return, and the
   stack's recovery is bound by the core's time constant (item H13). Kept: the reference of
   commit 7c902e5. restart_dip_vref stays listed.
H16. **RDY left charged near 0.2 V with VRES at 0 V (ss_cold).** Restart bench with a 5 ns step
   at most, ss_cold: after the 3 us fall and 2 us at 0 V, RDY still held 0.198 V, and when RF
   returned VRES crossed 0.3 V with RDY/VRES at 0.63, so the bench counted two RDY rises
   (restart_back_rdy 2, restart_back_rdy_low 0.63). With the bench's former 20 ns step no sample
   fell in that crossing. During the fall RDY sits above VRES once its drivers starve, and only
   the PMOS drain junctions into the n-well at VRES and the natives at VGS = 0 discharge it.
   Attempts (the bench's deck at ss_cold): twelve natives cut to six, 0.190 V; to three,
   0.172 V, both still two rises. Fix: CRL from 50 fF to 8 fF (w=2 l=2), so the junctions
   carry RDY down with VRES: restart_back_rdy_low 0.318 and one rise at ss_cold (scratch deck),
   and every row of the restart bench but restart_dip_vref met at the three corners, with the
   pd_start bench's RDY rows met at ss_cold and ff_hot (`signoff sim`, branch of this change).

## sh_limiter and sh_switch (third round)

Figures are from `signoff sim signoff/seriesharvester.toml BENCH --corner C` on this branch, or,
where a note says scratch, from plain ngspice runs of the deck that signoff wrote for the startup
bench at vpre = 0 (its cells.spice with the limiter replaced and more nodes saved), or from small
decks holding one cell with ideal VRES, VREF and NB sources.

L10. **Start-up peak at ff_hot (E6).** At 05d2bd3 the startup bench from VRES = 0 reads 1.964 V
   at ff_hot, 1.887 V at ss_cold and 1.627 V at tt. Every clamp path of the limiter was steered by
   VREF, and the hold EN was a capacitively lifted node. Fix: EN is a latch released only when NB
   and VREF are both up, its hold reaches the shunt gate through a full-rail inverter (HOLD), and
   a bias-free start-up clamp (a stack of two lvt diodes and an NMOS diode, mirrored into a
   200 um shunt MSU) holds VRES until the release. From VRES = 0 the start-up clamp now holds
   1.14 V at ff_hot and 1.88 V at ss_cold, and the release comes at 0.6 us and 1.6 us (scratch).
L11. **Start-up clamp too weak at ss_cold.** With a 96 um MSU the clamp held VRES at 2.00 V at
   ss_cold while the reference was still kicking (NB 0.93 to 0.98 V from 0.4 to 0.6 us, EN
   never released in 1.5 us; scratch). Fix: 200 um. The clamp then sits at 1.14 V at ff_hot, where the reference is up by
   0.6 us, so nothing waits on it there.
L12. **A latch keeper fed from VRES.** With a pfet_01v8 keeper (0.42/8, then 0.5/20) from VRES
   the release moved with VRES: at ff_hot it came at VREF = 0.33 V with VRES at 1.0 V and not at
   all up to VREF = 0.45 V with VRES at 1.9 V (one-cell deck, NB from a 12 nA unit). Fix: the
   keeper runs through two PB mirrors in series, a tenth of the NB unit, and the pull-up of ENB
   through a PB mirror too, so EN cannot be released before NB is up. With the keeper on PB the
   release level no longer follows VRES (0.341 V at 1.0 V against 0.356 V at 1.9 V, ff_hot, with
   a trial MV1 of w=1 l=1); with the MV1 kept it reads VREF = 0.17 / 0.27 / 0.34 V (ff_hot / tt /
   ss_cold) at 1.9 V. The spread is the lvt threshold's: an early release at ff_hot is harmless because VREF
   is up 0.1 us later there.
L13. **A wide release device leaks.** MV1 at w=32 l=0.5 released EN at VREF = 0.05 V at ff_hot,
   its leakage beating the keeper, and two stacked devices of w=64 or 128 came up released.
   Kept: w=32 l=1 (released at 0.17 V at ff_hot, 0.34 V at ss_cold).
L14. **Handover from the start-up clamp to the OTA (ss_cold).** Each step was a scratch run from
   VRES = 0 at ss_cold, where the release comes with VRES on the start-up clamp at 1.88 V, above
   the OTA's target:
   - MHOLD on EN itself: EN fell slowly through the release, the start-up clamp was cut while
     MHOLD still held the shunt gate, 2.016 V. Fix: HOLD, an inverter of ENB, on MHOLD.
   - The cut then emptied R2 in 20 ns through the diode MRN while the shunt gate took 30 ns to
     rise, 1.988 V. Fix: MRS opens the mirror's diode at the release, so R2 keeps its charge.
   - R2 shared charge with the node below its discharge switch (30 mV in a step), 1.964 V; with
     the switch moved below the NB copy, 1.943 V. Fix kept: R2 fades through a 0.42/8 copy of
     the NB unit and is emptied by MRG once the shunt gate has risen, 1.919 V.
L15. **The start-up window ended before the handover.** With the start-up clamp in place the
   startup bench at ss_cold from VRES = 0 read 1.880 V with VRES still on the clamp at the end of
   its 1.5 us run (vres_end_v 1.877 V): the release and the handover peak came later. Fix: from
   VRES = 0 the run now lasts 2.5 us, and reads 1.924 V at ss_cold, 1.772 V at tt and 1.732 V at
   ff_hot (`signoff sim signoff/seriesharvester.toml startup --corner C --at vpre=0`).
S1. **The switch stays closed after PG falls at a low VRES (E8).** One-cell deck, ss_cold, the
   switch closed at 1.1 V and VRES then falling at 0.8 V/us: with PG falling at 0.73 V and VRES
   held there the switch opened after 488 ns; with VRES going on down to 0.4 V, or held at
   0.6 V, not within 10 us. The done latch D stayed set at 0.72 to 0.78 V, above VRES: VOUT lags
   VRES on a fall, and MPX (source VOUT, gate G still at VSS) held D up along with the keeper
   MPL2, while ENB rose to only 0.28 to 0.44 V. Fix: MPX and MPL2 are cut by ENB (MPXE, MPLE), so
   MNR resets D uncontested, and MNR (w=2 l=0.5) and the ENB pull-up MPA (w=0.42 l=1) are lvt
   devices. The gate then still rose too slowly at 0.6 V (1.4 us): the low-VRES pull-up is now two
   lvt 5/0.5 devices in series. One-cell deck, ss_cold: 88 ns at 0.73 V, 425 ns at 0.6 V.
S1b. **Leakage of the lvt ENB pull-up.** MPA as an lvt 0.42/0.35 device leaked from VRES into the
   held-low ENB: switch_iq_closed read 220 nA at ff_hot (switch bench), as item L7 found for the
   same size in the pull-up's place. At L = 1 the closed switch draws 10.7 nA at ff_hot, 1.5 V
   (one-cell deck), against the row's 15 nA.
S2. **Switch gate under VSS in a long dip (E17).** One-cell deck, VRES falling at 0.25 V/us to
   0 V and staying there, PG falling at 0.73 V, VOUT on 10 pF and 1 Mohm: the gate reached
   -136 mV at ss_cold and -83 mV at tt, still falling with VRES at 0 V, because CM follows VOUT
   as it decays and nothing holds the gate. Fix: MGV, an lvt PMOS from VOUT to the gate with its
   gate on VRES, which ties the gate to VOUT once VRES is below VOUT. Switch bench, ss_cold:
   gate_min_dip_mv -1.9 mV.
S3. **Opening with VRES falling on to 0.4 V (open).** In the RF interruption case of the switch
   bench (PG falling at 0.63 V, VRES on to 0.4 V) the latch now resets at VRES = 0.54 V, 110 ns
   after PG, and VOUT stops following VRES (0.70 V against 0.40 V at 20.9 us, ss_cold, one-cell
   deck). The gate, however, settles at 0.18 V, where every pull-up and leak on it is in deep
   weak inversion, so t_open_low_ns (gate within 0.1 V of VRES) reads 4752 ns at ss_cold. A wider
   MGV (4/0.5) did not move it. Open, listed in signoff/pending (switch_open_low).

## Multiplier core layout

Figures from `signoff run signoff/sh_mult.toml --only drc,lvs` (and `signoff extract`) on the
GDS that `make gds` drew at the time.

K1. **Contacts narrower than 0.17 um.** Contacts were centred on arbitrary coordinates and each
   edge was snapped to the 5 nm grid on its own, so some came out 0.165 um wide or 0.165 um
   apart (KLayout licon.2, licon.3, ct.1, ct.2; Magic mcon.1, licon.1). Fix: the first centre of
   a row is snapped and the rest follow at an exact pitch.
K2. **Metal3 pads under the minimum area.** The 0.4 um squares of the via stacks at the tracks
   were 0.16 um2 against 0.24 um2 (m3.6). Fix: 0.5 um squares.
K3. **VRES shorted to X3 and Y3.** The deep n-well ring's tap riser sat 0.2 um from the drain
   riser of the stage-3 NMOS (LVS: 10 nets in the layout against 14). Fix: the ring tap runs the
   width of the ring and is contacted beyond the last drain riser.
K4. **Q1 shorted to Q2.** The two storage halves of one plate sat side by side and the metal4 stub
   of the inner one ran over the outer one's top plate. Fix: every MIM of a plate is stacked, the
   storage halves lowest and at the outer edge, each with its own line.
K5. **Core 254 um wide.** With the PMOS of the kept sizing (271.5 to 391 um in 56 to 80 fingers of
   about 4.9 um) the device row set the width. Fix: devices of more than 24 fingers are drawn with
   half as many fingers of twice the width (LVS merges the fingers; only the total width counts):
   146.9 x 243.9 um.
K6. **P-diffusion over 15 um from its tap (LU.3).** The folded stage-3 PMOS is 17.6 um long with
   its tap at one end. Fix: a second body tap on the gate side of every device whose diffusion is
   longer than 10 um.
K7. **Junction diodes refused in an extracted netlist.** An extraction with the wells' level-1
   diodes added was refused by signoff's pex check ("no kit device, resistor or capacitor"), and
   the kit's own parasitic diodes stop the transient (item 2). Kept: Magic's extraction, which
   carries each well junction once as area capacitance (120 aF/um2: p-well to deep n-well, deep
   n-well and n-well to substrate). It has no junction current and no voltage dependence; the
   twin's schematic copy carries the same wells as diodes at drawn area and perimeter.
K8. **RF benches slower on the extraction.** Magic writes the drawn fingers as 166 transistors
   against the schematic's 12, and the core bench took 3 min 42 s at ss_cold against 21 s.
   Attempt: merging each device's fingers into one instance with nf (w, ad, as, pd, ps summed).
   It is not equivalent with the kit's models, whose threshold correction takes the instance's
   whole w: at ss, 0 C one merged nfet_01v8_lvt of six fingers carried 13% more current than six
   single fingers (plain ngspice operating point), and the core bench gave 1.547 V against
   1.783 V. Dropped: the benches simulate Magic's netlist as it is, and CI takes longer.

## Model

M1. **One drop law for every swing.** The first fit, Vout = k lambda Vp - N D(q) with one
   logarithmic knee in the charge per cycle, rejected the extracted core's 13 records: output
   residual 374 mV rms at tt, 322 mV at ss_cold and 360 mV at ff_hot against its 5% limit
   (model bench at each corner). The records show why: at tt, vd 0.65 V holds 0.7 V at 14 uA
   while vd 0.75 V holds 2.0 V at 18 uA, so the drop at a given charge moves strongly with the
   swing that drives the gates. Fix: each swing is a Thevenin source (Voc, Rout) from a straight
   line of vout against iout, written as the paper's form with D(q, Vd) = D0(Vd) + Rout(Vd) f q / N,
   and interpolated between swings. Residual 9.7 / 26.7 / 18.0 mV rms, model_error 0.07 /
   0.84 / 0.02% (`make model` at 83ff9fc).
M2. **Stepped sources in one transient.** Stepping the multiplier's swing and held output inside
   one run left the output current up to 15% off 300 ns after a step. Fix: one short run of 80
   cycles per point from preset stage nodes, repeated from extrapolated levels until the current
   and the stage levels settle (at most 5 runs). Below about 1 uA (vd near 0.4 V) slow modes
   remain and those records can be 10 to 20% off.
M3. **CI time.** With the model bench and its planted fault, the clean-clone CI of a3f3dee took
   41.6 minutes against the 30 aimed at: 29.3 minutes of row benches on 13,046 CPU seconds, then
   9.3 minutes while the fault reruns the model bench, whose macro run alone takes about
   7 minutes a corner. Fix: the RF benches and the core bench at a 100 ps step limit (accuracy
   in 3c), and the model bench starts its macro run first, in an ngspice process of its own,
   while its block runs go one after another beside it (at ss_cold, with a run of the core
   bench beside it, the whole bench took 209 s, its macro run 207 s; model_error 0.73%). The clean-clone CI of 9c3baa5 took
   27.2 minutes (exit 0): row benches 1256 s, the model's planted fault 238 s.
M4. **model_error read on the clamp.** The row compares VRES at -10 dBm into 100 kohm, where
   the model's point is clamped at every corner (clamped_model = 1) and the macro's sits on the
   limiter at tt and ff_hot, so the limiter and not the multiplier's fit sets both figures. Fix:
   the model bench runs the macro a second time into 39 kohm (VRES 0.86 to 1.19 V, unclamped in
   the model) and prints err_39k_pct for the own row model_error_39k (at most 8%). Two things
   came up on the way:
   - From a fixed preset of 1.0 V, VRES at tt was still rising at 4.6 us (window means 1.0405,
     1.0437 and 1.0463 V ending at 3.5, 4.0 and 4.6 us, a plain ngspice run of the bench's deck),
     while its drift over the last 200 cycles read 0.085%. The figure is now the geometric limit
     of three window means 0.5 us apart, and the run stops at 3.1 us.
   - At ff_hot the 39 kohm run settles at 1.18 V, just over PG's rising threshold. With PD low
     the switch closed at about 4.1 us and VOUT's 10 pF pulled the last window to 1.1655 V
     (1.1808 and 1.1833 V before), and the limit could not be taken. PD is tied to VRES in that
     run, so the switch stays open; the comparator's PD floor is about 70 nA below its active
     draw, about 1 mV of VRES.

   Figures (model bench, `signoff sim signoff/seriesharvester.toml model --corner C`):

   | Corner | Model (V) | Transistors, limit (V) | Last window (V) | model_error_39k (%) | model_error (%) |
   |---|---|---|---|---|---|
   | tt | 1.0592 | 1.0521 | 1.0379 | 0.67 | 0.06 |
   | ss_cold | 0.8580 | 0.8575 | 0.8575 | 0.06 | 0.73 |
   | ff_hot | 1.1884 | 1.1910 | 1.1778 | 0.22 | 0.04 |

M5. **Threshold spread from five samples.** The model took PG's spread from 5 mismatch samples
   where the pg row uses 30. It now runs seeds 1 to 30 of the comparator alone. At tt the rising
   sigma went from 23.4 to 28.7 mV and the highest rising threshold (mean + 3 sigma) from 1.196 to
   1.197 V. At ss_cold the sigma is 67.9 mV and the highest rising threshold 1.286 V, because two
   samples rise near 0.855 V (pg_rise in signoff/pending), and the -14 dBm margin is 410.6 mV. At
   ff_hot: 27.8 mV, 1.213 V, 532.1 mV. Each sample takes about 3 to 4 s of ngspice, so 30 add
   about 90 s of CPU time a corner.

M6. **Run time of the model bench.** With the second macro run and 30 samples the bench does
   about twice the work: at tt 651 s of CPU time against 340 s before, on 2 ngspice processes
   (the two macro runs first, then the block runs in both lanes). Wall times with the machine
   shared: tt 333 s (197 s before), ss_cold 372 s, ff_hot 321 s. The planted fault reruns the
   bench at every corner, so CI pays this twice.

## Slow ramps through a source resistance (fourth round)

The whole macro with VRES ramped from 0 to 1.3 V through 100 ohm and back to 0.6 V, RF off,
under the kit's mismatch (the ramp_mc bench: `signoff sim signoff/seriesharvester.toml ramp_mc
--corner C --samples 30`, at 1 V/ms and, in scratch runs, at 1 V/s, or a scratch copy of a run's
deck with more nodes saved). Unless a note says otherwise the "before" figures are at commit
aa4a0a7 with the bench added. Items L16 and H19 went into the netlists first (commit 0b2d9bb).
The level's last form in item H18, PG on ENDS (H20), the trigger alone on HX (H21), the core
check NV (H22) and the boost switches of item H26 went in together with the ramp_slow bench
(items H25 and H26); the replica's extra I_U/8 of item H21 did not.

L16. **The start-up clamp holds VRES down after a release that came before the bias.** ff_hot,
   1 V/ms, sample 1 of 40: PG never rose, VRES stopped at 0.96 V with 3.4 mA through the 100 ohm,
   R2 at 0.72 V, EN at 0 V and ENB at VRES, NB 0.33 V. Below about 0.6 V the latch is undecided
   (EN 0.04 to 0.16 V, ENB near 0 V), so MRT and MRS conduct and R2 follows MRN to 0.39 V; once
   ENB rises, R2 floats and MRT's leakage (about 2 nA at ff_hot) lifts it, while MRF, on an NB of
   0.29 to 0.33 V, sinks far less. MSU then holds VRES below the level at which NB would come up.
   With the nominal device R2 reached 0.51 V and fell only once NB passed 0.45 V. From 100 kohm
   to 2.2 V the same sample stopped at 0.42 to 0.47 V with R2 at 0.40 to 0.44 V. Fix: MRD's gate
   on ENX, a full-rail inverter of EN, and a native MRL from R2 into RF, so R2 is drained at the
   native's zero-gate current (15 nA at ss_cold, 0.8 uA at ff_hot, one operating point each)
   whenever EN is low. The same seed then raises PG at 1.096 V with R2 at 0.6 mV at 1.3 V, and
   from 100 kohm VRES rises to the clamp (the new devices shift the draws of the later ones).
H17. **The quasi-static taps at ss_cold are gmin's.** On the 1 V/s ramp the nominal device at
   ss_cold (with the sh_refpg of items H18 to H20) raised PG at 1.058 V and dropped it at 0.942 V
   (116.6 mV), against 1.105 and 0.930 V at 1 V/ms. An operating point of sh_refpg alone at VRES = 1.0 V, ss, 0 C, put the taps at
   6.23/17 (D6) and 6.99/17 (D7) and D1 at 1.44/17: each unit carries 1 to 7 pA there, and each
   well junction carried 0.63 pA, which is ngspice's 1 pS gmin times its 0.63 V of reverse bias.
   The kit's junctions leak a few fA at that corner. With gmin at 10 fS the same run reads
   1.097 / 0.920 V (177 mV), so a quasi-static bench needs that setting. At about 1 V/ms (the pg
   and ramp_mc benches) the speed-up capacitors set the taps.
H18. **The level hangs at its trip on a slow ramp.** ff_hot, nominal, 1 V/s: near 0.752 V LV sat at
   the inverter's threshold with LVB at 0.25 to 0.6 V, VREF was emptied and refilled, HX and RDY
   followed, RDY rose 52 times, and the run spent 8552 of its 14755 time points there. Issue 20's
   PG pulses at 0.73 to 0.76 V came from the same mid-level LVB. Attempts, in order:
   - One more NB unit on LV while LVB is high, plain inverter kept: at ss_cold, 1 V/s, LV settled
     at 0.552 V with LVB at 0.51 V on the fall.
   - Two more units and a Schmitt trigger on LV itself: as LVB rose its feedback devices lifted
     the trigger's inner nodes, and their gates lifted LV by 40 mV and more; LVB fell back, two to
     five pulses on each fall at 1 V/ms (tt, ff_hot).
   - The plain inverter, then the trigger, with the extra units' switch at their foot: when the
     switch closed it emptied the units' source node into LS, which rose 18 mV, the main sinks
     weakened and LV rose back: three or four LVB pulses on each fall at every corner.
   - The switch above the extra units, so their node (near VSS) shares its charge with LV on
     the trip: one LVB edge each way at the three corners at 1 V/ms. Without the extra
     units, the VREF emptying that LVB starts pulled NB 15 mV down through the NB devices whose
     drains follow VREF, and that alone took LV back over its trip.
H19. **PG rises again just after it falls.** ff_hot, nominal, 1 V/ms: PG fell at 0.943 V and rose
   35 ns later for 40 ns. The opening switch's gate drive dented VRES by 5 mV; O2, just past the
   inverter's threshold and moving at I_U/4, was lifted 58 mV by MS2A, CMP rose and, with EN high,
   set STATE. Eighteen of forty mismatch samples gave two or three PG rises. With item L16 in and
   the bench's tighter step control, 26 of 30 samples at ff_hot gave more than one rise, three of
   them before the top of the ramp. Fix: O3 is a Schmitt trigger on O2. Every one of the 30
   samples at ff_hot then gives one PG rise and one fall.
H20. **PG on a latch that no decision set.** Issue 20's ff_hot sample: STATE went high while EN
   was low, with LVB at mid-level, and PG rose as DLB fell, some 50 ns before EN let the
   comparator clear STATE. Tried: PG on ENDS, EN delayed on its rise by a two-unit NB sink
   (about 0.1 us), in place of DLB, so that PG waits for STATE to have followed CMP.
H21. **The headroom replica hangs at its trip.** ss_cold, 1 V/s, with items H18 to H20 in: sample
   10 dropped PG at 0.936 V on lost headroom and raised it eight more times within 0.1 ms. HX sat
   at its trip with HXB at 0.55 V, and each HXB pulse emptied the settle timer. An extra I_U/4 while
   HXB is high kept the replica from ever passing at tt and ss_cold (it carries about I_U/2, item
   H2). I_U/8 more while HXB is high, with the switch above it and a Schmitt trigger after the
   plain inverter, gave samples 4 and 10 one PG rise each (1.080 and 1.079 V), but after a
   10 V/us ramp to 1.5 V at tt the overdriven NB sinks held HX at 0.27 V or less for 20 us, and the
   ramp bench found neither RDY nor PG. With the trigger alone the fast ramp gave RDY and PG
   again (PG at the top of the ramp); the slow samples were not run to their end.
H22. **PG decided on a core that has not started.** ss_cold, 1 V/s, sample 5: from 0.6 to 1.0 V
   the core sat at NB 0.19 to 0.27 V and PB 0.18 to 0.26 V under VRES (0.49 to 0.55 V and 0.55 to
   0.6 V settled), with VREF at 0.23 to 0.27 V, then jumped to its settled state near 1.03 V. The
   replica compares two copies of the same core current, and the level's sinks are NB units, so
   both passed, and PG rose at 0.761 V with IN at 0.265 V over VREF at 0.237 V. The kick (CSU)
   does nothing on a slow rise. Fix: NV, eight natives at VGS = 0 or less (8 nA at tt, 0.6 nA at ss_cold, 58 nA at
   ff_hot, one operating point each) against eight NB units, holding HX low while the core carries
   far less than I_U. A first NV with four lvt PMOS (gate at VSS) as its pull-up outgrew the
   sink above 1.2 V at tt (NV 1.02 V at VRES = 1.29 V), and RDY never rose. With the natives,
   sample 5 rose at 1.053 V, after the core's jump; with the trigger alone on HX (item H21) at
   1.002 V, with 103 mV of hysteresis, on a VREF still coming up. The core's low state itself is
   untouched: a start-up that acts on a slow rise is still needed.
H23. **Latches switched by the simulator's step, not by the circuit.** With the default chgtol
   (10 fC), a step of 0.8 us at ff_hot, 1 V/s, moved every node of the RDY loop at once, and RDY
   fell with no path that could pull it down (HOK low, RDY holding HNR low). With trtol 1 and
   chgtol 0.01 fC the 1 V/ms ramp keeps RDY high where chgtol 0.1 fC alone dropped it (ff_hot,
   sample 9, its deck rerun). On the 1 V/s ramp, steps of 0.1 to 0.4 ms still flip RDY in some
   runs: with 0.1 us steps forced across the level's trip RDY held there and fell 30 ms later,
   right after a 0.4 ms step, and with 10 us steps forced from 1.8 s to the end RDY held (ff_hot,
   nominal). The ramp_mc bench keeps trtol 1 and chgtol 0.01 fC at 1 V/ms; a 1 V/s row needs a
   step limit that holds the latches, or must leave RDY out.
H24. **RDY falls at the level's trip on a slow fall.** ff_hot, 1 V/s, the landed netlists of
   commit eec18ab, a copy of ramp_mc's run folder with rate=1 and more nodes saved (signoff's
   mismatch samples 5 and 6): on the way down RDY fell at VRES = 0.7216 and 0.7285 V, with LVB
   high (the level tripped) and EN low, where the 1 V/ms fall releases it at 0.34 V. Sample 5
   also gave RDY a second rise at 0.730 V on the way up, 1.2 ms after the first, while LVB sat
   at 0.03 to 0.41 V (item H18). Both raised PG once (1.113 and 1.127 V) and dropped it once
   (0.950 and 0.970 V). Not yet read further: whether a path drops RDY there or the steps do it
   (item H23). Sample 8 was clean: PG rose at 1.159 V and fell at 0.988 V, RDY rose once and held
   to 0.6 V. Samples 1 to 4 and 7 ran more than 40 minutes each and were stopped.

H25. **A bench for the quasi-static rise (ramp_slow).** The same stimulus at 1 V/s from 0 V, with
   gmin 10 fS (item H17), as the rows slow_pg_once, slow_pg_rise, slow_pg_fall_once and
   slow_pg_hyst (30 samples a corner). With the landed sh_refpg of commit 88ddf68 it does not
   finish: at ff_hot only samples 6 and 8 of the ten started ended (117 and 133 s, one PG edge
   each, 1.129 and 1.157 V); samples 1 to 5 and 7 ran 15 minutes and were stopped, where a run of
   the mended netlist took 1 to 5 minutes on the same loaded machine, and with ramp_mc's step
   control (trtol 1, chgtol 0.01 fC) eight tt samples ran 27 minutes each without ending. The level
   hangs at its trip there (item H18). With the sh_refpg of items H18 and H20 to H22, the ramp_mc
   step control took 8 900 to 22 500 points and 7 to 30 minutes a run at ff_hot, spent in bursts of
   thousands of 40 ps steps around the level's trip; the kit's default trtol and chgtol with a 4 ms
   step limit took 980 to 2 150 points, and PG's rising edge in samples 1 and 3 to 8 moved by 3.3
   mV at most (1.0955 to 1.1824 V against 1.0964 to 1.1823 V). RDY's edges did not agree between
   the two settings (sample 6: two rises under the tight control, one under the default; samples 5,
   7 and 8: two or three under the default, one under the tight), so the bench does not count RDY
   (items H23 and H24). Result with those netlists (`signoff sim signoff/seriesharvester.toml
   ramp_slow --corner C --samples 30`): ff_hot and tt, one PG rise and one fall in every sample,
   rising at 1.077 to 1.191 V (ff_hot) and 1.059 to 1.175 V (tt), 153 to 181 mV of hysteresis;
   ss_cold, sample 14 gave two rises and two falls (item H26), the other 29 one each.
H26. **The headroom replica toggles with the settle timer.** ss_cold, 1 V/s, sample 14, PG high and
   VRES falling through 0.950 V: HX sat at its trigger's threshold (0.588 V). As HXB rose, EN fell
   and BSTC switched on the comparator's boost units, whose switches sat at their foot: the units'
   sources fell and their channels drew charge from NB, which dipped from 0.592 to 0.582 V for some
   microseconds, the replica's sink weakened, HX rose to 0.82 V and HXB fell. The timer ran out 1.2
   us later while O2 was still coming down from the release (IN had not yet followed the tap change
   to D6 at that current), STATE was set, PG rose at 0.9501 V for 0.3 us, and HXB rose again 37
   times over the next 0.1 ms. Fix: each boost switch above its units, as MLH sits above the
   level's extra units. The same sample then gives one PG rise (1.048 V) and one fall, but the fall
   comes from the replica at 0.9506 V, before the comparator's own falling threshold, so its
   hysteresis is 97.7 mV against at least 100 (row slow_pg_hyst). The replica's trip sits within a
   few millivolts of the falling threshold in this sample; moving it down trades against VREF's
   validity below the trip.

H27. **PG waits for a core that starts late on a 1 V/ms rise (ff_hot).** ramp_mc, ff_hot, sample 5,
   with the sh_refpg of items H18, H20 to H22 and H26: from 0.8 to 1.2 V the core ran at NB 0.30 to
   0.37 V, far under I_U (NB about 0.47 V on the 1 V/s ramp). With the netlists of commit 88ddf68
   the replica, which compares two copies of that current, passed from 0.8 V, EN was up, and PG
   rose at 1.193 V on a VREF of 0.369 V, 5% under its settled value. With the core check NV (item
   H22) HX stays low until the core has come up, and PG rises at 1.236 V, against at most 1.22 V
   (row ramp_mc_pg_rise; 1.237 V in the 30-sample run made before item H26's switch move, whose
   other 29 samples rose at 1.085 to 1.201 V). Three what-ifs on the same
   sample: NV taken out, 1.223 V; NV left in but not driving HX, 1.251 V; NV's sink, the level's
   extra units and the ENDS sink on smaller gates (about 90 um2 less gate on NB), 1.297 V. The late
   rise is the core's slow start, which the kick CSU does not help on a slow rise; a start-up that
   acts on slow rises is the open fix.

H28. **Two rows lost with the mended sh_refpg, read from one-corner runs before CI.** (1) rf_drop,
   ss_cold: RF back after the interruption, PG rises 2.155 us after RF returns against at most 2 us
   (1.817 us with the sh_refpg of commit 88ddf68); the wake at ss_cold moved the same way (3.45 us
   against 3.25 us), while at tt it came down to 1.68 us (2.61 us before). ENDS holds PG about 0.1
   us after EN at I_U, longer at ss_cold, and the replica now passes through a trigger; the share
   of each is not yet read from the waveforms. (2) ramp, tt, 1 V/ms fall: RDY falls at 0.809 V
   against at most 0.73 V (0.36 V before). The same deck with ramp_mc's step control (gear, trtol
   1, chgtol 0.01 fC) releases RDY at 0.360 V, and without the kit's compatibility mode at 0.360 V
   too: with the default step control a step at the level's trip switches the RDY latch, as in item
   H23. Fix: the ramp bench now takes that control; RDY is released at 0.360 / 0.333 / 0.338 V
   at tt / ss_cold / ff_hot on the 1 V/ms fall, and its other rows read as before (`signoff sim
   signoff/seriesharvester.toml ramp --corner C`, runs of up to 2 minutes). The
   dip-and-return error (restart_dip_vref) fell to 6.9% at tt, 6.6% at ss_cold and 9.5% at ff_hot
   (51.4 / 48.5 / 8.2% before), still above 3%.

H29. **CI of commit 7aaa691 ends in ERROR: two bench faults, read at ss_cold.** `bash .ci/run` on
   a clean clone, 8 cores: the spec check took 7499 s; the limiter_loop run had not finished after
   60 minutes, and the model bench stopped with "limiter ramp does not rise steadily over 0.9 to
   2.0 V".
   (1) limiter_loop found each case's operating point with a current source into VRES, the
   clamp's high-gain node. At ss_cold (rn 2 kohm, 100 uA, one operating point of the CI's deck)
   Newton's method found no solution even from nodesets of every node at the tt solution; dynamic
   gmin, true gmin and source stepping failed, and ngspice's transient fallback settled at VRES =
   0.200 V with the reference unstarted, 31 s an operating point. With VRES held by a voltage
   source the same netlists solved directly in 1.6 s, and through 1 kohm or 20 kohm from a voltage
   in 5 to 7 s (200 kohm failed as the current source did). The CI of 7aaa691 took 52 such
   fallbacks at ss_cold; that of eec18ab took 37 and left 4 of 18 cases off the clamp (VRES 0.1 to
   1.0 V), which read PM = 180 and so dropped out of the minimum. Fix: VRES is fed from a voltage
   through 20 mV worth of resistance at the case's current and a 1 GH choke, in five passes, each
   current's operating point is found once for its three RN (RN is AC-coupled), and a case that
   settles off the clamp voids pm_deg. At ss_cold all 18 cases sit on the clamp (VRES 1.728 to
   1.779 V), PM 51.2 deg, 353 s for the run (`signoff sim signoff/seriesharvester.toml
   limiter_loop --corner ss_cold`).
   (2) The model bench's limiter deck ran with the trapezoidal rule. At power-good's rise at
   ss_cold (VRES 1.0988 V, 1.64 ms) the source current rang by +-5 uA from step to step, and VRES,
   fed through 1 ohm, stepped back by up to 9 uV four times. With Gear the ramp rises steadily, and
   the drawn current at 1.5 and 1.7 V reads 200 and 214 nA where the trapezoidal run read 270 and
   264 nA. At ss_cold model_error is 1.28% and model_error_39k 0.26% (`signoff sim
   signoff/seriesharvester.toml model --corner ss_cold`, 14 minutes).

H30. **CI time with the mended sh_refpg.** In the CI of commit 7aaa691 the macro benches ran 14 to
   57% longer than in the CI of eec18ab (wall time of each run on the loaded machine: pg 57%,
   startup 53%, rf_drop 41%, ramp_mc 25%, sens 23%, wake_on 14%), and ramp_slow added 90 runs.
   sh_refpg holds 341 of the macro's 607 transistors; at tt sample 1 of the pg bench the mended
   netlist took 14 430 Newton iterations at 1.87 ms each, against 13 291 at 1.57 ms for the
   netlist of commit 88ddf68 (50 more devices, 8 of them natives); device evaluation is most of
   each iteration (27.0 of 34.8 s). The clean-clone CI of e3c04bd, with the fixes of item H29, KLU
   on five RF benches and longer step limits, took 121 minutes (spec check 6360 s, the planted
   fault's rerun 610 s, the steps before them 295 s), still over the 120 that landing allows; its
   only new misses came from KLU on the sens bench: at ss_cold its operating point failed (gmin and
   source stepping) and from ngspice's transient fallback VRES peaked at 0.905 V at 1.49 us and
   stayed at 0.781 V to the end of the 4.6 us run (drift 0.04%), so vres_10dbm read 0.781 V and
   model_error 122%, and the planted fault could no longer be told apart. What holds VRES there
   is read in item H31 (pending sens_start_state); sens keeps the default solver. Then, each
   checked with `signoff sim` at every corner: wake stopping 50 ns after PG rises and wake_on
   5.05 us after the switch has closed, not at fixed ends of 4 and 11 us; startup and pd_start at
   a 120 ps step limit, as wake_on; the twelve device sweeps of make tables side by side (the same
   tables); no apt package lists fetched when the packages are there. Tried and not used: the
   rf_drop rows read from the wake_on run, with RF off 5.05 us after the switch has closed, so
   that one cold start serves both: tt and ss_cold ran (PG back in 1.94 and 2.33 us), but at
   ff_hot the run made no progress for 20 minutes after RF went off (cause not read); the kit's default trtol on ramp_mc
   (with chgtol 0.01 fC): 40 s against 110 s for tt sample 1, but RDY fell in ff_hot samples 2, 6,
   15, 18 and 23, as in item H23; pg at the default reltol: its 3-sigma rows within 2 mV, but one
   sample's falling threshold moved by 6.5 mV and RDY's rise point by up to 143 mV; KLU on pg,
   which moved sample 1's falling threshold by 3 mV; Newton's vntol at 10 uV, which halved
   ramp_slow's iterations but moved PG's rise by 1.6 mV there and 3.7 mV on ramp_mc; device
   bypass, which changed the sens deck's VRES from 1.715 to 1.032 V in its first 0.6 us. On
   ramp_slow, PG's edges move by up to 7 mV between the step limits of 4 and 2 mV (the CIs of
   7aaa691 and e3c04bd, 90 samples), so its figures carry that much of the simulator's step.

H31. **A lock-up held by the limiter with VREF emptied (sens_start_state).** The sens deck at
   ss_cold with KLU, rerun with more nodes saved (a copy of the run folder of the CI of e3c04bd):
   ngspice's fallback operating point starts VRES at 0.085 V with VOUT at 0.598 V and RDY at
   0.114 V. RDY follows VRES up from about 0.76 V (1.0 us), VRES peaks at 0.905 V at 1.49 us, and
   from 2 us to the end of the 4.6 us run VRES holds at 0.775 to 0.781 V with RDY high, PG low,
   the limiter's latch released (EN -0.001 V, R2 0 V) and its shunt gate G at 0.677 V, while VREF
   stays at 0.004 to 0.057 V and NB at 0.43 to 0.44 V. Read as: below the level's trip (about
   0.85 V) with RDY up, LVB empties VREF; the released limiter then sees its tap far above VREF
   and turns the shunt on, which holds VRES under the level, so LVB stays high. Not yet read:
   whether a power-up from 0 V can set RDY below the level's trip with the limiter released, and
   so reach this state; the benches that start from 0 V (wake, wake_on, startup, ramp, ramp_mc,
   ramp_slow) have not shown it.

H32. **CI time, third round: one cold start for the wake-up and the interruption rows.** The CI
   of commit 16b0bf4 did not end within the 120 minutes that landing allows; its log ends with the
   macro's sign-off report printed up to its goals check, so it was stopped during the planted
   fault's rerun (610 s in the CI of e3c04bd), against the 114 minutes estimated here (item H30). What a run costs, read this session (one ngspice
   thread a run; `rusage` added to copies of signoff's run decks):
   - ramp_mc, tt, sample 1, alone on the machine: 77 s, 21 654 Newton iterations over 7 875 time
     points (2 259 rejected), device evaluation 56 of the 76 s. About 4 500 of its 5 615 points
     lie in five windows of about 5 us where the logic switches on nA currents: the replica, the
     settle timer and the boost at VRES = 0.876 V on the rise (850 points, median step 121 ps),
     RDY's and PG's rise at 1.09 to 1.10 V (about 1 300), PG's fall at 0.91 V (640) and the
     replica and timer again at 0.865 V on the fall (1 383, median step 80 ps).
   - Cheaper step controls for ramp_mc, each run over the 30 ff_hot samples (`signoff sim
     signoff/seriesharvester.toml ramp_mc --corner ff_hot` from an uncommitted copy): trtol 3
     with chgtol 0.01 fC (42 s a run) let RDY fall in samples 4, 5, 11, 14 and 27; the kit's trtol
     with a 0.5 us step limit (61 s a run) in samples 21, 24, 26 and 27; trtol 1 with chgtol 1 fC
     (24% fewer iterations at tt, sample 1) in sample 20. Sample 4 under trtol 3, rerun with the
     logic's nodes saved: after steps of 2.1 us, a single step of 12.9 ns at VRES = 0.763 V took
     LVB from 0 to 0.72 V and in the same step HOK, HNR, RDYB and RDY (0.763 to 0.019 V), where
     no path in the circuit pulls RDY down while it is up (item H23). ramp_mc keeps trtol 1 and
     chgtol 0.01 fC.
   - ramp_slow, tt, sample 1, alone: 27 s, 7 981 iterations over 1 244 points.
   - The model bench at tt (`signoff sim signoff/seriesharvester.toml model --corner tt`, the
     machine loaded by other runs): 950 s, 2 020 s of processor time; its run at 100 kohm, the sens
     deck, ended last (15.8 minutes), after the 30 comparator samples of the third lane (13 minutes),
     so that run bounds the planted fault's rerun.
   - `make rebuilt`: 166 s, of which the L-match tuning took 131 s (two ngspice runs side by side)
     and the device tables 19 s.
   Fix: the rf_drop bench repeated the wake_on bench's cold start (the same source, match, load,
   VOUT load and step limit) before its interruption at 6 us. The wake_on run now stops RF 5.05 us
   after the switch has closed (7.19 / 9.14 / 7.04 us at tt / ss_cold / ff_hot), brings it back 2
   ns after VRES has fallen to 0.7 V, and runs 4 us on; the rf_drop_* rows read its figures, and
   the wake-up rows read only while RF is on. `signoff sim signoff/seriesharvester.toml wake_on
   --corner C`, the three corners side by side on a loaded machine, 17.5 / 20.3 / 17.7 minutes:
   the wake-up rows met (switch closed 0.449 / 0.623 / 0.718 us after PG, lowest VRES after PG
   1.402 / 1.425 / 1.280 V, no PG fall); PG falls at VRES = 1.010 / 0.904 / 1.074 V after RF stops,
   RDY holds, VRES peaks at 1.738 V, the switch's gate goes no lower than -19 mV, and PG is back
   1.936 / 2.335 / 1.826 us after RF returns. At ss_cold that is 0.18 us later than with RF
   stopped at 6 us (2.154 us, CI of commit e3c04bd): row rf_drop_pg_back stays pending, now read
   after the later interruption. The attempt of item H30, which made no progress at ff_hot after
   RF stopped, is not kept, and what stalled it was not read; this deck stops RF on a clock of
   bench logic started by the closing.
   Where the 2.335 us at ss_cold go (the same deck rerun from its run folder with the logic's
   nodes saved, commit ce1e717): RF returns with VRES at 0.699 V and the level high. The level
   falls 0.07 us later, but it has emptied VREF, which is at 0.227 V on the return, 0.125 V 0.15
   us later and back to 0.377 V at 1.2 us. The headroom replica's node HX climbs from 0.007 V to
   its trigger over 1.20 us, when HXB falls, RSTS lets go and HOK rises; the comparator decides
   at 1.32 us; the settle timer, which HXB had kept empty, then charges DLN for 1.03 us, and DLB
   falls, EN and ENDS move and PG rises at 2.334 us. So the replica takes 1.20 us and the timer
   1.03 us after it, the comparator's decision lying inside the timer's run; the core check NV
   stays low throughout. A shorter return needs the replica to pass sooner after a dip (HX charged
   at I_U) or a timer that does not start again from empty once it has run out with RDY up.
   A lock-up as in item H31 from a real dip was looked for at ss_cold (a scratch deck outside
   CI: -10 dBm into 100 kohm from the sens bench's preset, RF stopped at 2 us and back once VRES
   had fallen to 0.6 V): VRES fell with the shunt gate down to -0.07 V, the level emptied VREF
   down to 0.026 V, and after RF's return the gate stayed under 0.11 V and VRES rose to 1.52 V in
   4.5 us, so no lock-up; PG had not yet risen again at the end of the run, 4.5 us after RF's
   return, with VREF above 0.39 V from 3.1 us after it.
   The CI of commit ce1e717 (`bash .ci/run` on a clean clone, 8 cores, with the two scratch runs
   above beside it for its first 90 minutes, about 45 minutes of processor time): 123.2 minutes,
   SIGNOFF OPEN for the macro (its misses all listed) and PASS for the drawn core; spec check 6344
   s against 6360 s in the CI of e3c04bd, the planted fault's rerun 870 s against 610 s (its run at
   100 kohm, ss_cold, went on alone for the last eight minutes). The runs of each bench added up
   (docs/runtimes.md): ramp_mc 10 374 s, wake_on with the interruption rows 6 515 s (wake_on and
   rf_drop took 5 974 and 4 700 s in the CI of e3c04bd), ramp_slow 6 037 s, startup 4 762 s, the
   model 4 700 s (each of its runs keeping three ngspice processes busy), pg 3 811 s, sens 3 069 s.
   Benches left as they were ran longer than in the CI of e3c04bd (pg 13%, ramp_mc 17%, the model
   32%), and sens 39% on the default solver, so this machine with the scratch runs beside it ran
   slower than that session's; with the landing machine 7% slower than the local one (commit
   88ddf68), this figure does not land. Where the time is: the model bench takes about a quarter
   of the processor time (its three lanes in the spec check, and all of them again in the planted
   fault's rerun, whose 100 kohm run at ss_cold is the last to end), ramp_mc and ramp_slow a third
   of the spec check, and sh_refpg's 341 devices most of each Newton iteration (item H30). One
   what-if on fewer devices (a copy of the pg bench's run at tt, sample 1, not committed): the
   divider's 68 lvt units written as 17 devices of four fingers (w = 28 um, nf = 4; or m = 4
   with the kit's mismatch scaled by mult = 4) ran in 26.9 s against 31.0 s, but the sample's
   figures moved (the block's current with PD low 375.9 against 331.8 nA), because every device's
   mismatch draw after the divider changes with the count of devices drawn before it. Without
   mismatch the two forms agree to the printed digits (PG rising at 1.12222 and 1.12221 V, VREF
   0.390816 V, 246.807 nA; 32.0 s against 34.6 s, 13% less time an iteration). So the divider can
   be written with fewer devices, at the cost of a new draw of every mismatch sample, which means
   a whole CI run; not done in this commit. Not tried here:
   fewer devices in sh_refpg's stacks of natives; an RDY latch that keeps its state under
   ramp_mc's larger steps. A shorter 100 kohm model run, 3.1 us in place of the sens bench's 4.6
   us, was run on uncommitted copies (`signoff sim signoff/seriesharvester.toml model`): without
   the fault model_error reads 0.20 to 2.60% (drift at most 0.26%), but with the planted fault's
   patch applied the tt run stops at "VRES not settled, drift 0.600% against 0.5%" (VRES 1.916 V),
   so the fault would void the bench rather than fail model_error; not used.

H33. **The core's start on a 1 V/ms rise at ff_hot: a start device on the core check.** The
   item H27 fault judged as the specification's row is judged, by mean plus and minus 3 sigma:
   new rows ramp_mc_pg_rise_3s and ramp_mc_hyst_3s on the ramp_mc run (the deck now prints each
   figure once, as a statistic needs one value a sample). With the netlists of commit f444830,
   `signoff sim signoff/seriesharvester.toml ramp_mc --corner ff_hot --samples 30`: rising
   threshold mean 1.144 V, sigma 35.2 mV, mean + 3 sigma 1.250 V against at most 1.22 V;
   hysteresis 117.7 to 284.1 mV against at most 250 mV; sample 5 rises at 1.237 V and falls at
   0.927 V (310 mV), and sample 35, run by hand from the same folder with its seed, rises at
   1.253 V (293 mV). Read from sample 5 with NB, NV and VREF saved: NB is 0.314 V at VRES = 0.9 V
   and 0.344 V at 1.1 V (about 0.43 V once up); NV, the core check, comes down through 0.2 V only
   at VRES = 1.270 V, and PG rises at 1.237 V as NV lets HX go. The core's few nA charge NB's
   gates for hundreds of microseconds, and the kick CSU (about 20 fF) injects about 20 pA at
   1 V/ms.
   Fix: MSS, four nfet_01v8 w=0.42 l=8 in series from PB to VSS, gated by NV. While the check
   reads the core as starved, MSS draws from PB and the mirror feeds NB; once the core passes NV's
   trip, NV is near VSS and MSS is off, so it adds no static current. Sample 5 with MSS: NV falls
   at VRES = 0.713 V, NB is 0.408 V at 0.9 V, PG rises at 1.132 V with VREF at 0.3767 V (0.3807
   V without MSS, at its late rise); one unit of w=0.42 l=8 in place of four gave 1.131 V, NV
   falling at 0.680 V, and the four-unit stack was kept as the weaker pull on a fast start.
   `signoff sim ... ramp_mc --samples 30` with MSS: rising threshold mean +- 3 sigma 1.048 to
   1.202 / 1.028 to 1.192 / 1.059 to 1.210 V at tt / ss_cold / ff_hot, every sample 1.084 to
   1.174 / 1.063 to 1.159 / 1.087 to 1.193 V, hysteresis mean +- 3 sigma 166.7 to 215.8 / 131.3
   to 217.9 / 169.1 to 213.6 mV; one PG rise, one RDY rise and no RDY fall in every sample. At
   ff_hot the ten samples 31 to 40, run by hand, rise at 1.077 to 1.165 V (sample 35 1.165 V);
   over the 40 samples the rise is 1.133 V, sigma 26.0 mV, mean + 3 sigma 1.211 V, and the
   hysteresis 169.9 to 212.7 mV. The listed misses, `signoff sim` at one corner each: wake 3.459
   us at ss_cold (3.46 before), 1.690 us at tt, 1.267 us at ff_hot; restart_dip_vref 6.91 / 6.65
   / 9.48% at tt / ss_cold / ff_hot (9.5% before); rf_drop_pg_back 2.325 us at ss_cold (2.335
   before); startup at ff_hot peaks at 1.889 V over its presets, under 1.95 V; pg at ff_hot,
   30 samples, 1.216 V mean + 3 sigma, as before.
   The 1 V/s ramp at ss_cold (ramp_slow, 30 samples, before and after MSS, from a worktree of
   commit 2e0ede7 and from this one): sample 5's PG rose at 0.9998 V before, just inside the
   row, and rises at 1.073 V now (hysteresis 102.1 mV before, 175.1 mV now). Sample 5 rerun with
   NB, NV and VREF saved: before, PG rose with VREF at 0.262 V and NB at 0.255 V, the core not
   started: NV stood at 0.319 V when PG rose, between levels and too low for MHC to hold HX, and
   came down through 0.2 V only at VRES = 1.055 V; with MSS, NV falls at VRES = 0.506 V and
   VREF is 0.370 V at PG's rise. Sample 14's hysteresis moved from 99.8 to 98.9 mV (rise 1.0487 V,
   fall 0.9498 V, still by the headroom replica, item H26); the other 29 samples read 128 to 193
   mV.
   The CI of commit 4b59fde (`bash .ci/run` on a clean clone, 8 cores, nothing else running):
   52.8 minutes, exit 0; the macro SIGNOFF OPEN with 87 of 92 spec items passed and the five
   misses listed (twin_gain, wake, restart_dip_vref, slow_pg_hyst, rf_drop_pg_back), the drawn
   core SIGNOFF PASS, the planted faults caught; its figures are those above. Every bench's runs
   added up took 2.0 to 3.2 times less than in the CI of commit ce1e717 (docs/runtimes.md): clamp
   2.0, pce 2.0, sens 2.2 and twin 2.4 times, benches whose runs MSS cannot touch at their
   operating points, so the machine made most of the difference; ramp_mc 2.4, ramp_slow 2.5 and
   pg 3.2 times, where an earlier start of the core may add to it (not read).

H34. **The headroom replica trips before the comparator on a 1 V/s fall (slow_pg_hyst, ss_cold,
   sample 14).** ramp_slow, ss_cold, sample 14, with the netlists of commit 4b59fde, rerun from its
   run folder with the replica, comparator and reference nodes saved: PG rises at 1.0487 V and
   falls at 0.9498 V (98.9 mV); on the fall HXB rises at VRES = 0.9502 V, O2 is pulled low by the
   reset that it starts, and PG falls; VREF is then 0.3705 V against 0.3809 V at the top of the
   ramp (2.7% low), and it is 1%, 2% and 5% low at VRES = 1.123, 0.995 and 0.909 V. The same run
   with the replica PMOS MHL at w = 3 um in place of 2 um (same device count, so the same mismatch
   draws): HXB rises at 0.9398 V, the comparator itself falls first, at 0.9411 V, with VREF 0.3705
   V, and the hysteresis is 107.0 mV; at w = 4 um, 110.4 mV with the replica again first (0.9368
   V). w = 3 um kept, the smaller move. `signoff sim` with it, one bench and one corner a run:
   ramp_slow 30 samples, hysteresis 150.4 to 179.5 / 107.0 to 196.3 / 155.9 to 181.3 mV at tt /
   ss_cold / ff_hot, one PG rise and one fall in each; ramp_mc at ff_hot as before (mean + 3 sigma
   1.2105 V); wake 1.639 / 3.362 / 1.263 us (1.690 / 3.459 / 1.267 before); restart_dip_vref 6.55 /
   6.68 / 9.33% at tt / ss_cold / ff_hot (6.91 / 6.65 / 9.48%); rf_drop_pg_back at ss_cold 2.394 us against 2.325
   us: the wake-up now ends earlier, so RF stops 0.09 us and returns 0.09 us earlier, while PG
   comes back at 12.457 us from the start against 12.480 us, so the return time counted from RF's
   return grows by 3% (within the tenth allowed for a listed miss); at tt and ff_hot it is 1.976
   and 1.957 us (1.930 and 1.807 us before), still met: the wider MHL loads HT, which only I_U
   recharges after the dip. An attempt not kept: the replica's sink weakened in place of the wider
   PMOS (MHQ1 to MHQ4 at w = 0.8 um, about I_U/5, MHL at 2 um). Sample 14 then trips at 0.925 V
   (125.0 mV of hysteresis, VREF 3.2% low there); `signoff sim`: ramp_slow hysteresis at least
   151.9 / 125.0 / 154.9 mV; rf_drop_pg_back 1.483 / 1.776 / 1.282 us, met at every corner; wake
   at ss_cold 2.055 us, with VREF at 0.321 V when PG rises (0.339 V at 3.459 us before, the
   reference not yet back in either); restart_dip_vref 9.95% at ff_hot. But ramp_mc at ff_hot lost
   ramp_mc_rdy_held: RDY fell in samples 4, 5 and 18. Sample 4 rerun with the logic's nodes saved:
   after steps of 2.1 us, one step at VRES = 0.753 V switches LVB, HXB, HOK, HNR and RDYI together,
   the flip of item H32, now that the replica's trip lies on the level's. Not kept, as it loses a
   row that holds; a replica trip apart from the level's, or an RDY latch that holds through such a
   step, would let it be tried again.
   The CI of commit 197fc0a (`bash .ci/run` on a clean clone, 8 cores, nothing else running):
   51.7 minutes, exit 0; the macro SIGNOFF OPEN with 88 of 92 spec items passed and the four
   misses listed (twin_gain, wake, rf_drop_pg_back, restart_dip_vref), slow_pg_hyst met (107.0 mV
   at ss_cold at the lowest), the drawn core SIGNOFF PASS, the planted faults caught; its figures
   are the `signoff sim` figures above.

H35. **RF back after an interruption: a settle timer as long as the comparator's slow recovery from
   its reset (rf_drop_pg_back, ss_cold); attempts, none kept.** The wake_on run at ss_cold with the
   netlists of commit 507c800, rerun from its run folder with the logic's nodes saved (times from
   RF's return): VRES is back above 1.03 V within 0.05 us; VREF, emptied by the level during the
   dip, reads 0.102 V at 0.05 us, 0.304 V at 0.6 us and 0.377 V at 1.2 us (0.385 V settled); HT is
   at 0.95 V from 0.2 us, while HX climbs from 0.03 V at 0.2 us to its trigger at 1.30 us, about 0.8
   V/us; the comparator has decided by 1.40 us, and the settle timer, emptied until HXB fell, runs
   to 2.39 us, when PG rises. So the replica's pass coincides with VREF's return, and the timer's
   1.03 us after it is what misses the row. Attempts, each on that deck (one change each):
   - The timer not emptied by HXB (MDLH's gate at VSS): 1.465 us. But in the restart bench (MDLH
     taken out) restart_dip_vref reads 15.2 / 14.5 / 5.8% at tt / ss_cold / ff_hot, against 6.5 /
     6.7 / 9.3%: after the dip to 0.4 V the core's node GD has drooped (0.76 to 0.50 V at tt, read
     with the nodes saved; MP3 conducts backwards into VRES while PB is near 0 V), I_U comes back
     with it over some 10 us, and the timer's run is what keeps PG low while VREF is 6 to 15% low.
     Not kept. A what-if on the same bench, an ideal switch in MP3's drain open while VRES < GD + 50
     mV, holds GD (0.76 to 0.685 V at tt) and gives 6.1 / 8.3 / 6.0%, VREF then running 6 to 8% high
     after the return at tt and ss_cold.
   - HX's inverter with a lower threshold (0.81 V at VRES = 1.5 V, ss_cold, in a DC sweep): an lvt
     NMOS w=1 l=0.15 and lvt PMOS w=0.42 l=1 (0.65 V) gave 2.330 us; w=2 and l=2 (0.58 V) 2.504 us,
     the larger gate on HX slowing the climb more than the threshold gains. Not kept.
   - The replica's feed and sink doubled, MHL at w=6 um: the wake at ss_cold came to 1.72 us, but
     after the dip HX stayed near 0.26 V and PG did not come back within the run. Not kept.
   - The timing capacitor XCDL at w = l = 2.1 um: 1.993 us; at 1.5 um: 1.804 us, and 1.592 and 1.704
     us at tt and ff_hot; restart_dip_vref 8.67 / 6.63 / 6.53%, the restart bench's edge rows met;
     ramp_mc at ff_hot met. But ramp_slow at ss_cold (30 samples) gave two PG rises and two falls in
     samples 10 and 14.
   Sample 10 of that run, rerun with the comparator's nodes saved: on the 1 V/s fall the replica
   trips at VRES = 0.926 V and its reset holds for 1.2 us; O1 stays at 0.09 to 0.23 V against D1C at
   0.46 to 0.50 V throughout, since the equaliser MEQ, a PMOS with its gate at 0 V and both
   terminals under 0.5 V, does not conduct there. After the release O2 reads high for 0.6 us while
   IN (0.355 V) is under VREF (0.374 V); the timer ran out at 0.64 us, STATE was set and PG rose for
   0.1 us. With the earlier timer that reading lay inside its run (item H26 read the same O2).
   Tried: MEQN, an lvt NMOS w=0.42 l=0.15 gated by RSTS, as MEQ's NMOS half, at the end of the cell
   so that the other devices keep their mismatch draws; O1 then goes from 0.11 to 0.45 V (D1C 0.46
   V) during the reset and O2 stays low after it. Samples 10 and 14 give one PG rise and one fall
   (0.926 and 0.940 V). Committed with the timing capacitor at w = l = 1.5 um (c16b956).
   The clean-clone CI of that commit (c16b956) then missed three rows. (1) pd_release_clean at
   ff_hot: PG/VRES reached 1.019 within 0.5 us of PD's release, since the shorter timer, about 0.5
   us there, was all that held PG while the comparator restarts from its cut tail. Tried: PDD, a
   node at VRES while PD and emptied through one NB unit into CPD (about 10 fF) once PD is low,
   keeps DLN empty about 0.5 us more at ff_hot, longer where I_U is lower; no static current in
   either state (e81aec9). (2) ramp_slow at ff_hot, sample 24: two PG rises 1.2 mV apart at 1.19 V.
   Its deck, rerun with the cells of that CI and a ten times smaller step limit, gives one rise
   (180.2 mV of hysteresis), and the cells with either change alone give one rise: with the bench's
   step limit (a thousandth of the run) one step went across the comparator's decision, and STATE
   was set and cleared within it, as in item H23. (3) limiter_pm at tt: one of the six currents'
   operating points settled off the clamp through ngspice's fallback, so no margin was printed (item
   H29); with the cell of the next commit the same bench reads 49.7 deg at tt.
   The clean-clone CI of commit e81aec9 (MEQN, the 1.5 um timing capacitor and PDD; 8 cores, the
   spec check 2619 s): rf_drop_pg_back met, 1.641 / 1.831 / 1.739 us at tt / ss_cold / ff_hot; wake
   1.564 / 3.062 / 1.285 us; restart_dip_vref 8.19 / 6.43 / 6.67%; pd_release_clean met. But 84 of
   92 spec items passed: lockup_recover at ss_cold read 0.780 V against at least 1 V (VRES at 0.773
   and 0.776 V at 1 and 2 us, near the held state of sens_start_state). That deck finds an operating
   point with VRES set to 1.75 V: its log shows gmin and source stepping failed and ngspice's
   transient fallback taking over, whose printed solution has VRES at 0.088 V, NB at 0.313 V and
   VREF at -0.012 V, so the run did not start from the case it names; in the CI of c16b956 true gmin
   stepping completed there. The model bench stopped at tt and ff_hot with "limiter ramp does not
   rise steadily over 0.9 to 2.0 V"; limiter_loop printed no margin at two corners, an operating
   point settling off the clamp as in (3); and ramp_mc at ff_hot lost ramp_mc_rdy_held in samples 26
   and 30 (not read; the step flip of items H32 and H34 is the known way). The runs of the
   clean-clone CI of c16b956 had met lockup_recover, the model rows and ramp_mc_rdy_held with MEQN
   and the shorter timer alone.
   Neither cell is kept: sh_refpg is back as in commit 507c800, and rf_drop_pg_back stays listed.
   What stands from this item: the replica's pass after a dip follows VREF's return from the level's
   emptying (about 1.2 us at ss_cold), so the return can be shortened mostly in the timer's run; MEQ
   does not equalise at VRES = 0.93 V at ss_cold (sample 10), which the timer's length hides; a
   timer shorter than about 0.5 us at ff_hot needs a hold after PD; and a change of sh_refpg's nodes
   moved the operating points that lockup and limiter_loop start from (the model bench's stop was
   not read).

## Notes moved out of the netlists

The comments of the benches and of sh_top, sh_switch and sh_limiter carried some design history.
It is kept here, quoted as it stood, and the netlists keep only the reason for each size.

### spice/sh_switch.spice

- Pass device MPP: "L = 0.2, not 0.15: at ff, 70 C a 0.15 um pfet_01v8 leaks ~4 nA per um off
  (310 nA for 80 um with 1.2 V across, enough to lift an open VOUT by 0.3 V into 1 Mohm); at
  L = 0.2 it is ~1 pA/um."
- Soft-start sink MNO: "At half of MN1 (50 nA) the switch took 9.5 us to close at tt: the
  wake_on run (5 us past the closing) would have needed about 15 us of RF, some 25 minutes of
  simulation a corner."
- Pre-discharge MNF2: "Pre-discharge: a mirror of I_REF (x13.5, ~1.2 uA) switched by YB: G
  (~0.9 pF with CM, CU and the gate of MPP) falls ~1.3 V/us, about 0.5 us to the plateau at tt
  (estimated; raised with MNO from x4.5)."
- Gate clamp MNS: "MNS holds G at VSS once done: the gate of MPP and CM drag G down on a fast
  fall of VRES and VOUT, which MNH alone let reach -0.2 V (switch bench, RF interruption case,
  tt)."
- Gate clamp MNS: "Its current spike at done is a few ns long: the 100 ns average drawn from
  VRES did not change."
- Reference start-up MSP, MSN, MSI: "While N1 is low the weak inverter MSP/MSN (powered from
  VRI) raises SU, and the follower MSI lifts N1 from VRI; it stops by itself as N1 nears SU - VT
  and as SU falls once N1 passes ~0.4 V, below the operating level (~0.5 V), so N1 does not
  overshoot (a pull-down on P instead opened the mirror fully and overshot N1 by ~0.1 V, a x10
  current burst into the pre-discharge)."

### benches/load.inc

- Preset of VRES: "Every preset sits below the limiter's target, so that the shunt starts off
  at every corner: a preset above the clamp level forces the shunt gate high in the operating
  point, and in the first cut at ss_cold its release from 1.75 V collapsed VRES and left the
  shunt on (docs/failures.md)."

### benches/sens.sp

- Preset of VRES and the stage nodes: "VRES and every stage node start near the level they
  settle at (1.70 V), because at ss_cold the output approaches it with a time constant of about
  4 us: from 1.55 V and unset stage nodes it was still rising by 0.32% over the last 200 cycles
  of the run."

### benches/restart.sp

- Source resistance rsrc: "The 0 dBm start from 0 V takes 0.11 us to 1.0 V (startup deck, tt,
  vpre = 0, plain ngspice with VRES written out, multiplier schematic)."
- Logic threshold of q and r: "Bench logic (ideal). q and r are PG and RDY against VRES/2, as 0
  or 1, read from VRES = 0.3 V (below it RDY is left on its capacitor, 0.12 V at VRES = 0.02 V
  at ss_cold, and no logic runs)."

### spice/sh_refpg.spice

- Stack guard MHP: "Without it the NB sinks lagged the PB sources during the kick, N2 and N3 ran
  up to VRES and VREF peaked at 0.96 V (item G21)."
- Stack guard MHP and VREF sink MHSV: "MHP w=10 l=2 and the 16-unit VREF sink hold a fast start
  to 2.2 V at ff_hot to 0.418 V; with a one-unit VREF sink VREF reached 0.50 V there, and a
  stronger MHP leaves VREF low for longer after the kick."
- Divider dummy wells: "The wells put about 30 fF from each node to VRES, which alone lifted the
  rising tap by tens of percent on a ramp. A dummy p-well at VSS in a deep n-well on each node
  (the same junction, so it tracks the wells over process, which a MIM capacitor did not: 5% of
  tap error at ss_cold and ff_hot) balances it, (17 - j)/j times a well's charge, both taken at
  VRES = 1.0 V with the dummy's own deep n-well to substrate junction counted in."
- Comparator input pair MIA1, MIB1: "lvt input pair, w=20 l=1: with w=7 the tail node sat at
  0.01 V at ss_cold (VREF 0.35 V while the reference settles), the tail mirror went triode, the
  first stage carried pA and leakage set PG at VRES = 0.86 V (pg bench, ss_cold)."
- Second stage MS2A: "A full copy put 1 pF of gate on O1, and the first stage then took tens of
  microseconds to slew through a slow falling threshold."
- Equalizer MEQ: "While RSTS is high O1 is shorted to D1C and O2 held low, so after a fall reset
  the comparator decides from balance: left alone, O1 kept the decision from before the fall,
  and PG rose again at VRES = 0.87 V as soon as RST was released (rf_drop bench, tt)."
- Native leak on O2, MOL1 to MOL4: "O2 leaks low through natives at VGS = 0 (a few nA, 1 mV of
  input offset): with the core starved (below about 0.85 V at ff_hot, where RDY is already up)
  the sink carries pA, and the off PMOS alone lifted O2 and set STATE at VRES = 0.78 V (ramp
  bench, 1 V/ms, ff_hot)."
- Guard mirror on HX, MHG1 to MHG4: "While the guard conducts (the core far above I_U after a
  kick) a quarter mirror of it holds HX low as well: released on the kick alone, PG rose with
  VREF 20% low and fell again within 1 us (restart bench, all corners); a full mirror held HX
  past 2.4 us at ff_hot and the wake failed."
- HXB inverter MIHP: "HXB = NOT HX, with an lvt pull-up: with an svt one (l=1) HXB lagged a fast
  rise at ss_cold, HOK followed VRES up during the kick and RDY rose at VRES = 0.9 V (restart
  bench)."
- Level PMOS MLV: "w=8 l=1 (W/L 8, was 0.5): the trip must sit below the comparator's fall at
  ss_cold (0.943 V) or it cuts the hysteresis; W/L 8 against two sinks puts it near 0.90 V
  there (H12)"
- Level sinks MLQ, MLQ2: "Two, not one: a wider PMOS against one unit trips too low to hold PG
  down on a 0.5 V/us fall."
- LVB inverter MILP: "LVB = NOT LV: an lvt pull-up, as an svt one gave 2 nA at VRES = 0.7 V and
  LVB never rose in a 0.25 V/us fall; small gates, since LV moves on nanoamperes."
- VREF discharge MVE1, MVE2: "Both svt, as an lvt device at VGS = 0 leaked about 1 nA out of VREF
  at ff_hot."
- Fall detector: "The comparator alone, at 20 nA, left PG high through a fall at 1.2 V/us
  (rf_drop bench, tt)."
- EN gate MIE1P to MIE2N: "EN = NOR(DLB, PD), so that PD closes the latch before anything else
  moves (with EN = NOT DLB, PD forcing O2 low reached RN first and cleared STATE: pd_toggle
  bench, no PG after the pulse at 1.1 V)."
