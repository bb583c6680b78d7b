# Design history moved out of the netlists

We cut these sentences from the comments of the benches and cells during the style pass, so that
they can be filed into the failure notes. Each one is quoted as it stood, with the comment
markers and line breaks removed. Where a part of a sentence still gives the reason for a size or
a setting, that part stays in the netlist in a shorter form.

## spice/sh_switch.spice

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

## benches/load.inc

- Preset of VRES: "Every preset sits below the limiter's target, so that the shunt starts off
  at every corner: a preset above the clamp level forces the shunt gate high in the operating
  point, and in the first cut at ss_cold its release from 1.75 V collapsed VRES and left the
  shunt on (docs/failures.md)."

## benches/sens.sp

- Preset of VRES and the stage nodes: "VRES and every stage node start near the level they
  settle at (1.70 V), because at ss_cold the output approaches it with a time constant of about
  4 us: from 1.55 V and unset stage nodes it was still rising by 0.32% over the last 200 cycles
  of the run."

## benches/restart.sp

- Source resistance rsrc: "The 0 dBm start from 0 V takes 0.11 us to 1.0 V (startup deck, tt,
  vpre = 0, plain ngspice with VRES written out, multiplier schematic)."
- Logic threshold of q and r: "Bench logic (ideal). q and r are PG and RDY against VRES/2, as 0
  or 1, read from VRES = 0.3 V (below it RDY is left on its capacitor, 0.12 V at VRES = 0.02 V
  at ss_cold, and no logic runs)."
