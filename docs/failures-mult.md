# Design failures: multiplier and its benches

Figures are from `signoff sim signoff/seriesharvester.toml BENCH --corner C` on the schematics,
without mismatch, unless a note says otherwise. The volt budgets come from a copy of the twin
bench that also writes out every stage node and the drain current of each device of the
measured run (`--schematic`, so that the device names hold). That copy stays out of the
repository.

## Volt budget of the twin bench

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

## Item 3, replacing the first cut's text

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

## Crossings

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
