## sh_limiter and sh_switch (second round)

Figures are from `signoff sim signoff/seriesharvester.toml BENCH --corner C` on the schematics of
this branch, with the sh_refpg of the first cut (VREF 0.363 / 0.403 / 0.444 V at ss_cold / tt /
ff_hot). Runs marked "scratch" used decks kept outside the repository (the limiter and sh_refpg
against a Norton current source, or the limiter with an AC source on VRES).

1. **Start-up hold fought the tail boost (D9).** Scratch run, ff_hot, 330 uA into 20 pF from
   VRES = 1.0 V: Q, the ramp-driven gate of MLK, sat at 0.34 to 0.59 V while VRES rose, and the
   shunt gate reached only 0.27 V at VRES = 1.85 V (peak 2.06 V). Fix: MLK and its ramp drive
   (CQ, MQD, MQ, MQU) removed. The start-up hold is now the level-released EN hold alone, and
   above about 0.9 V the OTA with its tail boost holds the gate low while the tap is below VREF.
   Same run after the fix: peak 1.91 V with the clamp settling at 1.88 V (VREF 0.431 V).
2. **Fast tap read low (D9).** Scratch AC run, tap over VRES from 1 to 100 MHz: 0.2255 at tt,
   0.2242 at ff_hot, 0.2267 at ss_cold against 3/13 = 0.2308 at DC. CDB 16.4 um to 16.15 um
   square: 0.2308 / 0.2296 / 0.2321. The remaining spread is the MIM's corner against the fixed
   well and gate loads. The same run shows VREF moving 3.2 to 3.8% of a fast VRES step (the
   reference's follower through its 0.5 pF decoupling), which the pair reads as 15% of the tap's
   step. That share belongs to sh_refpg.
3. **Pair steering too slow for a 0 dBm rise.** Scratch run, tt, from 1.5 V: with the 48 um
   shunt the gate took 20 ns after the crossing to reach 0.5 V and VRES overshot the settled
   clamp by 130 mV. The boost current splits by the tap's small overdrive (3/13 of VRES) and the
   48 um gate needed about 150 fF of charge. Fix: shunt 16 um (the multiplier gives at most
   about 170 uA at 0 dBm, ff_hot, VRES held at 1.6 V, scratch run). Overshoot 71 mV. A wider pair
   (10 um) gained 9 mV and moved the fast ratio by 2%, so it was not kept. A larger mirror
   (w=2 l=1) made it worse.
4. **Shunt left on after a fast fall (D8, failures item 6b).** Scratch run, ss_cold, VRES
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
5. **Loop bench operating point.** With sh_refpg in the loop bench and a 1 uA clamp current,
   the operating point settled with the reference unstarted or the comparator drawing 2 to 4 uA
   (VRES 0.16 to 1.17 V, no loop). Fix: the reference's PD tied high (BOOST off, as at the clamp
   with PG high), the Norton current raised by what the reference draws, found in four passes,
   and node sets near the clamp.
6. **Switch gate below VSS on a fall (D15).** Switch bench, tt, VRES falling at 0.8 V/us from
   1.1 V with the switch closed: the gate reached -197 mV with the hold-up capacitor switched off
   (MCU), because the pass device's own gate capacitance and CM follow VRES and VOUT down and the
   0.5/20 hold-down cannot hold it. Fix: MNS, gated by D, holds the gate once done. At w=1 l=1
   it gave -12.9 / -15.1 / -15.3 mV at tt / ss_cold / ff_hot and -21.0 mV at ss with 70 C (a
   crossing), so it was widened to w=2: -6.1 / -6.9 / -8.3 mV, and -10.4 mV at ss, 70 C. Its
   raw current peak at done rises (17.7 against 13.1 uA at tt, 1.1 V), while the 100 ns average
   that the reservoir feels is unchanged (11.4 uA). Cutting MNS by PG as well let the gate fall
   to -87 mV at ss_cold once PG fell, so it was not kept. VOUT is no longer pumped when VRES
   returns with PG low (2.2 / 10.2 / 0 mV).
7. **Opening at a low VRES.** An lvt pull-up (w=0.42 l=0.35) opened the switch 234 ns after PG
   fell at VRES = 0.63 V (tt) but leaked 210 nA into the held gate at ff_hot (switch_iq_closed).
   At L = 1 (w=1) it leaks 3.2 nA, and the opening at 0.63 V takes 4.7 us at tt and 5.0 us at
   ss_cold (112 ns at ff_hot), with the pass device itself in weak inversion there. Open, printed
   as t_open_low_ns without a row.
8. **Undriven PD (ramp.pd_hold_v).** A lvt NMOS at VGS = 0 in place of the two diodes left PD at
   0.60 to 0.68 V (ramp bench, tt and ss_cold), and beside them 0.34 to 0.43 V: PD is lifted by
   more than that device's leakage, and once PD nears the inverter's trip point the keeper's
   switch turns itself off. Six native NMOS at VGS = 0 held 15 nA at tt, over the 5 nA budget.
   The first cut's keeper is kept. Open.
