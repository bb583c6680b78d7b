* sh_switch: PMOS load switch of seriesharvester, VRES -> VOUT, with soft start.
.subckt sh_switch VRES VOUT PG PD VSS

* ---- Pass device ------------------------------------------------------------------------
* L = 0.2, not 0.15: at ff, 70 C a 0.15 um pfet_01v8 leaks ~4 nA per um off (310 nA for 80 um
* with 1.2 V across, enough to lift an open VOUT by 0.3 V into 1 Mohm); at L = 0.2 it is ~1 pA/um.
* W = 160 um (16 fingers of 10 um): ~380 ohm at ss, 0 C, VSG = 1.0 V, so ~19 mV at 50 uA.
XMPP VOUT G VRES VRES sky130_fd_pr__pfet_01v8 w=160 l=0.2 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Miller capacitor, top plate on G, bottom plate on VOUT (its bottom-plate parasitic then lands
* on the tag decoupling). 12 x 12 um = 0.30 pF (+ ~50 fF Cgd of MPP): with I_PD ~ 0.36 uA,
* dVOUT/dt ~ 1 V/us, ~10 uA into the tag's 10 pF, about 1 us to ramp 1.1 V. Kept small because
* G follows VRES when VRES ramps with PG = 0, and CM then kicks VOUT by VRES*CM/(CM + C_VOUT):
* 36 mV at 1.2 V into 10 pF.
XCM G VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Hold-up capacitor CU, VRES to U, coupled onto G through MCU while PG = 0: as VRES ramps from
* 0 V with PG = 0 (below the pull-ups' threshold) it keeps G near VRES/2 or above, so MPP stays
* off. With PG = 1 MCU is off and U floats, so a fast fall of VRES cannot drag G below VSS and
* hold the pass device on (an RF interruption after power-good).
XCU VRES U sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XMCU G PG U VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- PD input: inverter and keeper-leaker -------------------------------------------------
* Minimum inverter; its NMOS has a longer gate (L = 1) so that the gate capacitance of PD to
* VSS outweighs the PMOS gate coupling to VRES while VRES ramps: an undriven PD stays low.
XMPI PDB PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper-leaker: a switch (on while PD reads 0) in series with a long NMOS whose gate is at
* VRES, so an undriven PD is pulled all the way to VSS. A driver taking PD high sinks a few uA
* until PDB falls, then nothing: the switch opens.
XMK1 K1 PDB PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 K1 VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Enable logic (minimum static CMOS: no static current) ---------------------------------
* ENB = NAND(PG, PDB): low while the switch is commanded closed.
XMPA ENB PG VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB ENB PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA ENB PG YA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB YA PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BONB = NAND3(PG, PDB, DB): low (bias on) only while closing and not yet done. The DB input
* moves slowly (the latch is weak): L = 1 on its two devices limits the crowbar current.
XMPC1 BONB PG VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 BONB PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 BONB DB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC1 BONB PG YC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 YC1 PDB YC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC3 YC2 DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Gate pull-ups (opening) ---------------------------------------------------------------
* W = 4 um each: ~20 uA at 1.1 V lifts G (~0.9 pF) by 1 V in ~50 ns, and below VRES = 1 V
* still outruns the pass device while VRES ramps with PG = 0.
XMPU1 G PG VRES VRES sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU2 G PDB VRES VRES sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low-VRES pull-up: two lvt devices in series still lift the gate within 0.3 us when PG falls at
* 0.6 V, where the pfet_01v8 pull-ups are in weak inversion; the stack keeps their leakage into
* the held-down gate at the level of one long device.
XMPU3 G PG U3 VRES sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU4 U3 PG VRES VRES sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Once VRES falls below VOUT, MGV ties the gate to VOUT: the pass device stays off and CM cannot
* drag the gate under VSS while VOUT decays.
XMGV G VRES VOUT VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Gate pull-down stack: enabled by PG and PDB, cut at once by either -------------------
XMNE1 G PG S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE2 S1 PDB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Soft-start sink: four times MN1 (w=16 against 4), I_PD ~ 4 I_REF ~ 0.36 uA. At half of MN1
* (50 nA) the switch took 9.5 us to close at tt: the wake_on run (5 us past the closing) would
* have needed about 15 us of RF, some 25 minutes of simulation a corner.
XMNO TS N1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Pre-discharge: a mirror of I_REF (x13.5, ~1.2 uA) switched by YB: G (~0.9 pF with CM, CU and
* the gate of MPP) falls ~1.3 V/us, about 0.5 us to the plateau at tt (estimated; raised with
* MNO from x4.5).
* Being a copy of I_REF, like the sink MNO and the detector current, its slope, and so its
* overshoot past the detector's trip, scale with the detector's speed over VRES and corners.
XMNF TS YB TF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF2 TF N1 VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=2 nf=6 ad=15.66 as=15.66 pd=108.58 ps=108.58
* Hold-down once done: a weak long NMOS (0.5/20, ~0.3 uA), so G slides to VSS over ~2 us and
* VOUT's last few mV follow with no current spike; G then rests at VSS with no current.
XMNH TS D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNS holds G at VSS once done: the gate of MPP and CM drag G down on a fast fall of VRES and
* VOUT, which MNH alone let reach -0.2 V (switch bench, RF interruption case, tt). Its current
* spike at done is a few ns long: the 100 ns average drawn from VRES did not change.
XMNS G D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Pre-discharge detector ------------------------------------------------------------------
* MPY: replica of MPP (same type, length and 10 um fingers) at 1/8 of its width, fed from VRI
* (powered only while the bias runs), against a sink of ~I_REF/5 (~20 nA): Y rises when MPP's
* current density would reach ~ 1/8 of its density at the start of the plateau (~7 nA/um),
* ~60 mV of gate short of it, so the pass device is still off when the soft start takes over.
XMPY Y G VRI VRES sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNY Y N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNYR Y BONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Inverter Y -> YB with L = 1: Y moves slowly (nA), so the crowbar current is kept to ~1 uA.
XMPIY YB Y VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNIY YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Done detector and latch ---------------------------------------------------------------
* MPX: source on VOUT, gate on G. Through the plateau VOUT - G < VRES - G, so it carries far
* less than its share of MPP's current; once G falls below the plateau (VOUT at VRES) it
* overcomes the weak keeper MNL2 (0.5/20, ~0.3 uA) and sets D.
* MPXE cuts MPX off as soon as the switch is commanded open, so a VOUT still above a falling VRES
* cannot hold the latch set.
XMPXE XS ENB VOUT VRES sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPX D G XS VRES sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Latch: I1 (MPL1, MNL1) D -> DB; weak I2 (MPL2, MNL2) DB -> D. I1 has L = 2: D rises slowly
* to the trip point, and the long gates keep the crowbar current near 1 uA.
XMPL1 DB D VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MPLE cuts the keeper while the switch is commanded open: MNR then resets D without a contest,
* at any VRES.
XMPLE DK ENB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL2 D DB DK VRES sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL2 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Reset while the switch is commanded open (lvt, so it still conducts with ENB at 0.6 V).
XMNR D ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Current reference (beta multiplier), I_REF ~ 90 nA at 1.1 V, powered only while BONB = 0
* Header: off while open and once done, so the reference then draws nothing. Wide enough
* (drop of a few mV) that VRI stands for VRES at the replica MPY.
XMPH VRI BONB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS mirror 1:1, LVT (a long pfet_01v8 has |VT| near 1 V: no headroom at VRES = 1 V),
* 2/4 for output resistance and matching (8 um2).
XMP1 N1 P VRI VRES sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 P P VRI VRES sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Weak-inversion pair, K = 8 (W 4 vs 32, L = 2): VX = n*Ut*ln(8) ~ 70 mV across MR. In weak
* inversion a mirror's current error is dVT/(n*Ut): gate areas of 8 um2 and more (MN1 and its
* copies MNO, MNF2, all L = 2) keep it near 10% (1 sigma) against ~25% at L = 0.5.
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 P N1 X VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* MR: two 0.5/20 in series (L = 20 is the longest bin; the 0.42/20 bin has a negative Pclm at
* ss and stops ngspice) in triode, gates on VRES, ~0.75 Mohm at 1.1 V tt: I_REF = VX/R grows
* linearly with VRES - VT (x1.6 from 1.1 to 1.4 V).
XMR1 X VRES XR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 XR VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Start-up: N1 carries ~1 pF of gates (MN1, MN2 and the copies), so released from the clamps
* the loop can sit near zero current for tens of us. While N1 is low the weak inverter MSP/MSN
* (powered from VRI) raises SU, and the follower MSI lifts N1 from VRI; it stops by itself as
* N1 nears SU - VT and as SU falls once N1 passes ~0.4 V, below the operating level (~0.5 V),
* so N1 does not overshoot (a pull-down on P instead opened the mirror fully and overshot N1 by
* ~0.1 V, a x10 current burst into the pre-discharge).
XMSP SU N1 VRI VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SU N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSI VRI SU N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Disable clamps (on while BONB = 1): P and N1 held at VSS; L = 1 limits the crowbar against
* the header while BONB passes mid-rail. P low at release is also the start-up: the mirror
* opens fully, then settles to the operating point.
XMCP P BONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN N1 BONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Wire loads ----------------------------------------------------------------------------
* Estimated routing lengths in metal1, 0.14 um wide over field: 0.085 fF/um (the kit's Magic
* values, 25.78 aF/um2 of area and 40.57 aF/um of fringe on each edge).
Cw_G G VSS 17f              $ 200 um, pass-device gate fingers, pull-ups, CM and the pull-down stack
Cw_D D VSS 2.55f            $ 30 um
Cw_DB DB VSS 2.55f          $ 30 um
Cw_ENB ENB VSS 3.4f         $ 40 um
Cw_BONB BONB VSS 3.4f       $ 40 um
Cw_PDB PDB VSS 3.4f         $ 40 um
Cw_TS TS VSS 2.55f          $ 30 um
Cw_N1 N1 VSS 3.4f           $ 40 um, gate line of MN1 and its copies MNO, MNF2, MNY
Cw_P P VSS 1.7f             $ 20 um
Cw_X X VSS 1.7f             $ 20 um
Cw_XR XR VSS 0.85f          $ 10 um
Cw_VRI VRI VSS 3.4f         $ 40 um
Cw_Y Y VSS 1.7f             $ 20 um
Cw_YB YB VSS 1.7f           $ 20 um
Cw_U U VSS 0.85f            $ 10 um
Cw_SU SU VSS 0.85f          $ 10 um
Cw_TF TF VSS 0.85f          $ 10 um
Cw_S1 S1 VSS 0.425f         $ 5 um
Cw_YA YA VSS 0.255f         $ 3 um
Cw_YC1 YC1 VSS 0.255f       $ 3 um
Cw_YC2 YC2 VSS 0.255f       $ 3 um
Cw_K1 K1 VSS 0.425f         $ 5 um
Cw_DK DK VSS 0.255f         $ 3 um
Cw_XS XS VSS 0.425f         $ 5 um
Cw_U3 U3 VSS 0.425f         $ 5 um
.ends sh_switch
