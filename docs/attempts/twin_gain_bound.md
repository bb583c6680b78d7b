# Twin gain: power budget and bound

The twin bench drives each multiplier with the same power delivered into its L-match (-10 dBm)
and loads each with 100 kohm and 20 pF. The split's output can only be higher if more of that
power reaches its load. We split the delivered power of each half into the inductors' loss, the
devices' dissipation and the load, at tt and ss_cold, and bound what the split can gain.

## Run

A scratch copy of commit 05d2bd3 (not committed) with a 0 V source in series with the drain
and the gate of every multiplier device in sh_mult_sch and sh_mult_conv, and the twin bench
writing every stage node, the line voltages, the series-resistor voltages of the inductors and
the sense currents of its measured run (`signoff sim signoff/seriesharvester.toml twin --corner
C`, tt and ss_cold). The sources leave the row where it was: +3.667% at tt and -4.573% at ss_cold
against +3.686% and -4.581% in the clean-clone CI of 9c3baa5. Powers are means over the last 100
RF cycles. A device's dissipation is id vds + ig vgs (each body is tied to its source), and its
id vds is split by the sign of vds into forward (conducting towards the output) and reverse. The
inductor loss is the voltage across each line's Q = 30 series resistor, squared, over that
resistor. What is left after all terms is 0.04 to 0.17 uW of 100 uW.

## Budget

Per 100 uW delivered, split / twin:

| term | tt | ss_cold |
|---|---|---|
| inductors (Q = 30) | 32.3 / 39.2 | 37.0 / 40.6 |
| PMOS, forward | 6.5 / 2.9 | 13.8 / 3.8 |
| PMOS, reverse | 7.8 / 2.9 | 4.3 / 0.9 |
| PMOS, gate term | -3.4 / 1.7 | -3.4 / 2.6 |
| NMOS, forward | 4.6 / 3.4 | 3.7 / 3.1 |
| NMOS, reverse | 3.3 / 3.4 | 2.7 / 2.1 |
| NMOS, gate term | -1.1 / -0.1 | -0.9 / -0.1 |
| load (100 kohm) | 49.9 / 46.5 | 42.7 / 46.9 |
| output (V) | 2.235 / 2.156 | 2.067 / 2.166 |
| line swing, differential peak (V) | 0.764 / 0.850 | 0.813 / 0.883 |

A gate term is the power that flows in at the devices' gates, and the three terms of a device
add up to its dissipation. The split's lower input resistance saves 6.9 uW in the inductors at
tt and 3.6 uW at ss_cold. Its PMOS dissipate 3.4 uW more than the twin's at tt (10.9 against
7.5) and 7.3 uW more at ss_cold (14.7 against 7.4), and the NMOS 0.05 and 0.4 uW more. At
ss_cold the PMOS take back twice what the inductors gave, because the smaller swing is also
their gate drive.

## Bound

Each multiplier is a load on its match. From the run, the power into the multiplier (delivered
less the inductor loss) and the line swing give its input resistance at the fundamental,
Rin = Vpk^2 / (2 P), and its own efficiency, load power over the power into it:

| | tt | ss_cold |
|---|---|---|
| twin: Rin, multiplier efficiency | 5949 ohm, 76.5% | 6555 ohm, 78.9% |
| split: Rin, multiplier efficiency | 4315 ohm, 73.8% | 5247 ohm, 67.8% |

For a conjugate L-match from 50 ohm with a series inductor of Q = 30, the series loss r and the
transformed load Rt satisfy Rt + r = 50 ohm, r = Qm Rt / 30 and Qm = sqrt(Rin / Rt - 1), so the
inductor takes Qm / (30 + Qm) of the delivered power. At equal delivered power and equal
multiplier efficiency the outputs then stand as the square root of the match efficiencies.

- The split at its ideal ratio. An ideal split gives (4N+2)/2N = 7/3 times the twin's output
  at the same swing ("A novel cascading scheme to improve the performance of voltage multiplier
  circuits", sections 2 and 3), so its Rin would be (3/7)^2 of
  the twin's: 1093 ohm at tt and 1204 ohm at ss_cold. With the twin's multiplier efficiency
  this bounds the output at 1.110 times the twin's at tt and 1.115 at ss_cold (+11.0% and
  +11.5%). Taking Qm against 50 ohm in place of Rt, the approximation of the design review
  (Review of the third round, E1), gives 1.087 and 1.091.
- The split at its measured Rin. With the twin's multiplier efficiency the bound is 1.027 at tt
  and 1.020 at ss_cold (+2.7% and +2.0%).

So the row needs the split's multiplier efficiency well above the twin's: 87.7% against 76.5%
at tt and 91.7% against 78.9% at ss_cold, with the measured input resistances, where the runs
give 73.8% and 67.8%. Even an ideal (4N+2)/2N split, which neither the paper's measurements nor
seven sizing attempts came near, clears +10% by 1 to 1.5 points at most, and only with a
multiplier as efficient as the twin's. The row is recorded as out of reach with its best
figure. Its sizing attempts are in "Twin gain: sizing attempts" and the topology what-ifs in
"Twin gain: topology what-ifs".
