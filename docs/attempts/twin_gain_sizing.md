# Twin gain: sizing attempts

The row twin_gain compares the split multiplier's output with its conventional twin of equal
capacitor area at -10 dBm delivered, 100 kohm, both on schematics (twin bench). The
specification asks for at least +10%. We sized the split seven times against it. Each attempt
changed the options of `tools/size.py`, retuned both L-matches with `make match` (tt, -6 dBm,
39 kohm) and ran the twin bench at each corner (`signoff sim signoff/seriesharvester.toml twin
--corner C`). The twin kept the split's devices in every attempt. Attempts 1 to 4 were run at
commit b8f597e, attempts 5 to 7 at commit 8c3a961, on the schematic well estimates of that time.

## Attempts

| attempt | `python3 tools/size.py` options | NMOS (um) | PMOS (um) | Cs (fF) | gain tt | gain ss_cold | gain ff_hot |
|---|---|---|---|---|---|---|---|
| first cut | `--drive-n 1 --drive-p 1 --storage 1,1` | 5.5 to 8 | 84 to 121 | 250, 250 | -3.49% | -11.50% | -1.87% |
| 1, sized from the real drive | `--drive-n 0.8 --drive-p 0.94 --storage 1,1` | 15 to 21.5 | 159.5 to 230 | 250, 250 | +1.38% | -8.29% | +1.80% |
| 2, NMOS and PMOS wider | `--drive-n 0.78 --drive-p 0.92 --storage 1,1` | 18.5 to 26.5 | 206 to 296.5 | 250, 250 | +2.80% | -7.47% | +2.27% |
| 3, storage falling by stage | `--drive-n 0.78 --drive-p 0.92 --storage 0.9,0.8` | 18.5 to 26.5 | 206 to 296.5 | 225, 200 | +3.07% | -6.30% | +2.20% |
| 4, kept | `--drive-n 0.78 --drive-p 0.9 --storage 0.8,0.8` | 18.5 to 26.5 | 271.5 to 391 | 200, 200 | +3.86% | -3.77% | +2.35% |
| 5, PMOS wider still | `--drive-n 0.78 --drive-p 0.88 --storage 0.8,0.8` | 18.5 to 26.5 | 364.5 to 525 | 200, 200 | +4.01% | -5.84% | +2.80% |
| 6, Cp 10 pF | attempt 4 with `--cp 10` | 18.5 to 26.5 | 271.5 to 391 | 267, 267 | +3.80% | -5.25% | +2.21% |
| 7, near-square wells | attempt 4 with PMOS fingers of 13.6 to 16.3 um in place of 5 um | 18.5 to 26.5 | 271.5 to 391 | 200, 200 | +3.21% | -4.64% | +1.84% |

Cp is 7.5 pF in every attempt but 6. Attempt 4 is the committed sizing. Once the drawn core's
wells replaced the estimates in the split's schematic copy (commit ffaa3c7), the same sizing
reads +3.69% at tt, -4.58% at ss_cold and +1.72% at ff_hot (clean-clone CI of 9c3baa5).

## Volt budgets

Over the last 100 RF cycles of the twin bench, each stage of each half adds its output's mean
over its input's mean. That sum splits exactly into four terms, each a mean weighted by the
forward part of one device's drain current:

| term | definition, stage k |
|---|---|
| swing | pump node Xk while the PMOS conducts, less Xk while the NMOS conducts |
| NMOS drop | input node less Xk, while the NMOS conducts |
| PMOS drop | Xk less output node, while the PMOS conducts |
| lift | input node while the NMOS conducts less its mean, plus the output node's mean less its value while the PMOS conducts |

Split less twin, summed over the three stages (lift / swing / drops, V):

| attempt | tt | ss_cold |
|---|---|---|
| first cut | +0.731 / -0.277 / -0.532 | +0.815 / -0.286 / -0.778 |
| 1 | +0.544 / -0.206 / -0.308 | +0.610 / -0.234 / -0.557 |
| 2 | +0.495 / -0.188 / -0.246 | +0.557 / -0.225 / -0.496 |
| 3 | +0.456 / -0.172 / -0.217 | +0.513 / -0.203 / -0.449 |
| 4 | +0.409 / -0.156 / -0.170 | +0.451 / -0.147 / -0.385 |
| 5 | +0.383 / -0.155 / -0.143 | +0.416 / -0.170 / -0.372 |
| 6 | +0.463 / -0.179 / -0.202 | +0.513 / -0.175 / -0.452 |
| 7 | +0.434 / -0.166 / -0.198 | +0.477 / -0.167 / -0.409 |

At ff_hot the devices carry two to three times the load charge a cycle in both directions, so
the weighted drops there do not read as forward drops; the tt and ss_cold budgets are the ones
to read.

## What the attempts show

- Wider devices cut the drop, and smaller storage halves cut the gate drive lost while a device
  conducts. Both also cut the lift, because the PMOS n-wells sit on the split nodes and a
  smaller half moves its node less.
- The split loses on the forward drop, not on reverse conduction: its PMOS carry back 0.5 to
  0.8 fC a cycle at tt against 3.7 to 6.9 fC in the twin.
- At ss_cold the split's PMOS gate drive at the conduction peak sits at their 0.91 V threshold.
  The kept sizing still loses 0.385 V more in its devices than the twin there, nearly all in
  the PMOS.
- The specification's sizing rules bound the rest: equal pump capacitors, storage near Cp/30
  (no lower than 0.8 of it here) and widths rising at most 25% a stage.

Best figures, attempt 4: +3.86% at tt, -3.77% at ss_cold, +2.35% at ff_hot on the estimated
wells. The topology what-ifs are in "Twin gain: topology what-ifs", and the bound that the
power budget sets is in "Twin gain: power budget and bound".
