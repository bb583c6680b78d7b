# Design failures: sh_refpg, second round

Each failure met while rebuilding the reference, the comparator and the ready detector, with the
run that showed it and the fix, or that it is open. Unless a note says otherwise the figures come
from `signoff sim signoff/seriesharvester.toml BENCH --corner C` on the schematics, without
mismatch (`--samples 0`), or from plain ngspice decks built from those runs with more nodes saved.

## Reference

1. **A threshold-difference stack runs out of headroom.** Three pairs of an nfet_01v8 diode and
   an nfet_01v8_lvt follower (bodies at VSS) give VREF = 0.397 / 0.395 / 0.400 V at tt / ss_cold /
   ff_hot with VRES = 1.2 V, but the top node sat at 0.83 V (0.86 V at ss_cold), so VREF sagged
   below VRES = 0.95 V and the falling threshold read 0.85 V instead of 0.88 V (pg bench, tt).
   Fix: the last follower is four times wider (its gate 50 mV lower) and the first two half as
   wide, which keeps the sum; the falling tap was moved up to 0.95 V (item 6).
2. **Boosting the core moves VREF.** With the first cut's core boost (five times the current until
   RDY) VREF read 0.426 / 0.419 / 0.434 V boosted against 0.397 / 0.395 / 0.400 V (VRES = 1.2 V),
   and when the boost ended at RDY VREF undershot to 0.339 V for several microseconds at ss_cold,
   so one sample of 30 set PG at VRES = 0.86 V (pg bench, ss_cold, sample 27). The wake bench
   gave the same PG time at tt with and without the boost (1.40 us). Fix: the boost is removed;
   only the comparator is boosted while the settle timer runs.
3. **VREF kicked by the comparator's tail.** When PD was released the tail node fell and rose by
   27 mV and VREF followed it through the input device's gate capacitance (0.39 to 0.42 V with
   0.1 pF on VREF; pd_toggle bench, tt). With 0.5 pF, though, VREF came down from its start-up
   overshoot (item 18) so slowly that PG rose 2.11 us after RF at ff_hot (wake bench). Kept:
   0.2 pF.
4. **VREF's mismatch.** 30 samples at tt give a VREF sigma of 10.5 mV (first cut 7.2 mV). Most of
   it follows the core current, whose sigma is about 60% (NB sigma 23 mV): the stack moves about
   10 mV for each doubling of its current. Open: it takes most of the rising threshold's budget.

## Divider

5. **Well junctions outweigh the speed-up capacitors.** The isolated p-wells of the lvt units load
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
6. **Hysteresis too wide.** With 14 units (taps 5/14 and 6/14) the hysteresis was 222 / 224 /
   207 mV at tt / ss_cold / ff_hot without mismatch, about 40 mV above the taps' own 182 mV: VREF
   is 6 mV lower at 0.9 V than at 1.1 V, and the falling decision came late. Fix: 17 units, taps
   6/17 (1.10 V) and 7/17 (0.95 V): 191 / 190 / 184 mV.

## Comparator and logic

7. **Second stage slows the first.** A full copy of a load side as the second stage put 1 pF on
   O1; with 1.4 nA of imbalance the first stage took tens of microseconds to swing, and the falling
   threshold read 50 mV low. Fix: a quarter copy against a quarter of the sink.
8. **Latch cleared by PD.** With EN = NOT DLB, PD forced O2 low, and the AND of EN and O3 reached
   the latch's reset before EN fell: STATE was cleared and PG did not come back after a PD pulse at
   1.1 V (pd_toggle bench, tt, pg_back 0.00). Fix: EN = NOR(DLB, PD), and PD no longer touches O2.
9. **Unsettled comparator read at the start.** The settle timer, charged by a copy of the boosted
   core current, ended 0.1 us after RDY while O2 was still high from start-up, and the latch set
   STATE at VRES = 0.81 V (pg bench, tt, sample 16). Fix: O2 held low until RDY, the timer charged
   by half a unit copy (about 2 us at I_U).
10. **Starved comparator at ff_hot.** Below about 0.85 V the core is starved at ff_hot (NB 0.31 V
    against 0.48 V) while RDY is already up (0.74 V); the sink then carried pA, the off PMOS of
    the second stage lifted O2 and PG rose at 0.78 V (ramp bench, 1 V/ms, ff_hot). Fix: natives at
    VGS = 0 leak O2 low (a few nA, about 1 mV of input offset): PG now rises at 1.128 V there.
11. **Logic undriven below 0.5 V.** Between VRES = 0.3 and 0.5 V every gate of the block sat near
    0.6 VRES and PG reached 0.29 V at VRES = 0.43 V (pg bench, tt, sample 1); on a rise from 0 V
    at 1 V/us PG followed VRES through the drain junctions and read above VRES/2 from VRES = 1 mV
    (wake bench, tt). Fix: natives at VGS = 0 on PG and RDY and 50 fF from each to VSS.
12. **PG held up on a fast fall.** With 50 fF on PG, a 10 V/us fall left PG at 0.21 V with VRES at
    0.39 V, because the gates that drive PG were already starved (ramp bench, tt: PG high at
    0.08 V). Fix: MFP empties PG into the fall detector's negative node F.

13. **A floating VREF check.** Before the core starts the PMOS copy that pulls VKN up is off, so
    VKN floated low, read as VREF good, and RDY rose at VRES = 0.83 V and fell again 60 ns later
    (rf_drop bench, tt, RDY edges at 0.449, 0.508 and 0.888 us). Fix: VKN precharged high by an
    lvt PMOS while DV is low. At L = 0.35 it leaked 220 nA at ff_hot (pg bench, PD asserted); at
    L = 1 and 4 RDY pulsed again; L = 0.5 costs 30 nA at ff_hot.
14. **RDY falls inside the working range.** The VRES detector trips at 0.75 to 0.85 V, just under
    the falling threshold (0.95 V), so any dip that takes PG down would also reset the tag. Fix:
    once RDY is up the detector's natives are cut, and RDY falls only when VREF collapses or the
    logic stops (about 0.5 V). This also saves their 9 nA.
14b. **VREF check overdriven by the start-up kick.** While the kick held PB low, the PMOS copy
    that pulls VKN up carried microamperes, VKN read VREF as low, and RDY fell at VRES = 1.49 V,
    2.07 us after RF on (wake bench, ss_cold). Fix: natives at VGS = 0 in series cap it.
15. **PG held through an RF interruption.** With the fall detector's return device as strong as
    one long NMOS, F reached only -0.14 V on a 1.2 V/us fall, the 20 nA comparator could not
    follow either, and PG stayed high down to 0.86 V (rf_drop bench, tt). Fix: six return devices
    in series (0.7 us with CF), so falls faster than about 0.6 V/us trip it: PG now falls at
    VRES = 1.07 V there.
16. **Stale comparator after a fall reset.** After RST the comparator kept its decision from
    before the fall and set STATE again at VRES = 0.87 V when RST was released (rf_drop bench,
    tt). Fix: O1 is shorted to D1C while RSTS is high, so it decides from balance.
17. **Starved input pair at ss_cold.** With a w=7 input pair the tail node sat at 0.01 V at
    ss_cold while VREF settled (0.35 V); leakage then lowered O1 and PG rose at VRES = 0.86 V
    (pg bench, ss_cold). Fix: w=20 (tail node about 0.05 V there).

18. **VREF overshoots at start-up.** On a 1 V/us rise the start-up kick holds PB low for the
    whole ramp, the core runs at several times I_U (NB 0.72 to 0.80 V against 0.52 V), and VREF
    peaks at 0.61 to 0.64 V before it settles about 1 us later (sh_refpg alone, ideal ramp). PG
    waits for it, so the wake time carries it. Attempts: a weaker kick device (w=0.42 l=4) started
    the core later and VREF peaked at 0.79 V; a four times stronger kick discharge peaked at
    0.72 V. Both reverted; open.
19. **Bin limits under mismatch.** An nfet_01v8_lvt follower of w=7 l=8 in two fingers (3.5 um a
    finger) stopped a mismatch sample at ss_cold with "Pclm not positive" (sample 23). The kept
    size, 4 um a finger, ran every sample.

## Open

- **Early PG in mismatch samples at ss_cold.** At the last commit three of 30 samples at ss_cold
  set PG at VRES = 0.855 V, just after RDY (pg bench, 30 samples, ss_cold), so pg_rise and
  pg_hyst miss there; tt and ff_hot meet both. Before the last three changes (0.2 pF on VREF,
  the capped VREF-check pull-up, the latched VRES detector) every sample at ss_cold met both
  rows. Sample 23 rerun alone in a plain deck with every node saved gave PG at 1.15 V and VREF
  0.40 V against 0.855 V and 0.375 V in the sign-off run; the cause is not isolated.
- VREF's mismatch (item 4) and its start-up overshoot (item 18).
- The block draws 112 nA at tt with PD asserted (pg bench, 1.5 V), over the 85 nA planned for
  the reference, ready detector, comparator floor and divider: the core carries 18 nA a branch
  at 1.5 V (53 nA in its three branches) and the VREF stack 44 nA.
