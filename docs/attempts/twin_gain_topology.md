# Twin gain: topology what-ifs

The sizing attempts ("Twin gain: sizing attempts") left the split multiplier at +3.69% over its
twin at tt and -4.58% at ss_cold, against +10%. The design review of the third round (E1) then
tried eleven changes of topology on the twin bench, none of them allowed by the specification's
sizing rules or kept: n-well ties of the PMOS, PMOS and NMOS gates taken from split or lower
nodes, and smaller pump capacitors. Every tie and gate change made ss_cold worse. The best was
Cp = 3 pF, at +3.75% at tt and +0.5% at ss_cold. We ran the two that decide the question again
here.

## Runs

Both runs are on scratch copies of commit 05d2bd3 (not committed). Each retuned both L-matches
with `python3 tools/tune_match.py` at tt, -6 dBm, 39 kohm, as `make match` does, and ran the twin
bench with `signoff sim signoff/seriesharvester.toml twin --corner C`. The twin keeps the split's
devices in both.

- Cp 3 pF. `python3 tools/size.py --drive-n 0.78 --drive-p 0.9 --storage 0.8,0.8 --cp 3`, with
  3 pF added to the script's list of pump capacitors and its 5 to 15 pF bound turned into a
  message (the wake budget of review finding R7 sets that bound). Storage halves 40 fF, devices
  as committed, the drawn wells of that copy's drawing in sh_mult_sch. The retuned split match
  passes 78.1% (81.5% at 7.5 pF), at a loaded Q of 8.4.
- Gate rewiring. In sh_mult_sch the PMOS gates of stages 2 and 3 were taken from the pump node
  one stage down (Mp12 gate Y1, Mp22 gate X1, Mp13 gate Y2, Mp23 gate X2), which adds about a
  third of VRES to their gate drive while they conduct. The match could not be retuned: the
  rewired input is so capacitive that the tuning asks for a shunt inductor (tune_match stops on
  a negative shunt susceptance), so the committed match was kept. Delivered power is still held
  at -10 dBm by the bench's source control.

| what-if | gain tt | gain ss_cold | gain ff_hot | drift, worst |
|---|---|---|---|---|
| committed sizing (clean-clone CI of 9c3baa5) | +3.69% | -4.58% | +1.72% | 0.027% |
| Cp 3 pF (split / twin: 2.208 / 2.128 V tt, 2.123 / 2.111 V ss_cold, 1.949 / 1.914 V ff_hot) | +3.75% | +0.53% | +1.82% | 0.025% |
| PMOS gates from the pump node one stage down | not run | -36.41% | not run | 0.19% |

## What decides it

- A smaller Cp moves the split nodes more for the same storage, so ss_cold gains about five
  points. tt and ff_hot do not move, and no corner comes near +10%. Cp 3 pF also breaks the
  pump capacitor's wake budget (R7), so it is not a design choice.
- More gate drive from a lower node leaves the PMOS on while their drain is below their source,
  so charge flows back each cycle: at ss_cold the split settles at 1.378 V while the twin gives
  2.166 V (the committed split gives 2.07 V there). The split was still falling by 0.19% over the
  last 200 cycles, so its true level is lower still.
- Neither change reaches the order of the gap. The bound in "Twin gain: power budget and
  bound" shows why: at equal delivered power the split gains only through its lower input
  resistance against the inductor's loss, about 9% at most even at the ideal (4N+2)/2N output.
