* sh_switch: soft-start PMOS load switch from VRES to VOUT
.subckt sh_switch VRES VOUT PG PD VSS

* PASS DEVICE
* L = 0.2 because a 0.15 um pfet_01v8 leaks about 4 nA/um when off at ff, 70 C (about 1 pA/um
* at 0.2). W = 160 um gives about 380 ohm at ss, 0 C, or 19 mV at 50 uA.
XMPP VOUT G VRES VRES sky130_fd_pr__pfet_01v8 w=160 l=0.2 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Miller capacitor, bottom plate on VOUT
* 0.3 pF sets about 1 V/us on VOUT with I_PD = 0.36 uA. It is kept small because it kicks VOUT
* while VRES ramps with PG = 0 (36 mV at 1.2 V into 10 pF).
XCM G VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* Hold-up capacitor CU keeps G near VRES/2 or above through MCU while VRES ramps with PG = 0.
* MCU opens at PG = 1, so a fast fall of VRES cannot drag G below VSS and hold MPP on.
XCU VRES U sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XMCU G PG U VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD INPUT
* MNI has L = 1 so that an undriven PD couples more to VSS than to VRES and stays low on a ramp.
XMPI PDB PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper-leaker pulls an undriven PD to VSS. A driver taking PD high sinks a few uA only until
* PDB falls and MK1 opens.
XMK1 K1 PDB PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 K1 VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENABLE LOGIC
* ENB = NAND(PG, PDB)
XMPA ENB PG VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB ENB PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA ENB PG YA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB YA PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BONB = NAND3(PG, PDB, DB), bias on while closing
* L = 1 on the DB inputs limits the crowbar current, because the weak latch moves DB slowly.
XMPC1 BONB PG VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 BONB PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 BONB DB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC1 BONB PG YC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 YC1 PDB YC2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC3 YC2 DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GATE PULL-UPS
* W = 4 um lifts G by 1 V in about 50 ns and outruns MPP while VRES ramps with PG = 0.
XMPU1 G PG VRES VRES sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU2 G PDB VRES VRES sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low-VRES pull-up. The lvt pair lifts G within 0.3 us when PG falls at 0.6 V, where MPU1 and
* MPU2 are in weak inversion, and the stack keeps its leakage into the held-down gate low.
XMPU3 G PG U3 VRES sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPU4 U3 PG VRES VRES sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MGV ties G to VOUT once VRES falls below VOUT. This keeps MPP off and stops CM dragging G
* below VSS while VOUT decays.
XMGV G VRES VOUT VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE PULL-DOWN
* Enable by PG and PDB
XMNE1 G PG S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE2 S1 PDB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Soft-start sink, four times MN1 (I_PD about 0.36 uA), for a closing of about 1 us
XMNO TS N1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Pre-discharge, 13.5 times I_REF (about 1.2 uA), brings G to the plateau in about 0.5 us at tt.
* As a copy of I_REF, its overshoot past the detector's trip tracks the detector over VRES and
* corners.
XMNF TS YB TF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF2 TF N1 VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=2 nf=6 ad=15.66 as=15.66 pd=108.58 ps=108.58
* Hold-down once done. The weak 0.5/20 device slides G to VSS over about 2 us, so VOUT's last few
* mV follow without a current spike.
XMNH TS D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MNS holds G at VSS once done, because the gate of MPP and CM drag G down on a fast fall of VRES.
XMNS G D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRE-DISCHARGE DETECTOR
* MPY is a 1/8 replica of MPP against a sink of about I_REF/5. Y rises about 60 mV of gate short
* of the plateau, so MPP is still off when the soft start takes over.
XMPY Y G VRI VRES sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNY Y N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNYR Y BONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Inverter Y to YB. L = 1 keeps the crowbar current near 1 uA while Y moves slowly.
XMPIY YB Y VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNIY YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DONE DETECTOR AND LATCH
* MPX sets D once G falls below the plateau, overcoming the weak keeper MNL2. MPXE cuts MPX as
* soon as the switch is commanded open, so a VOUT above a falling VRES cannot hold the latch set.
XMPXE XS ENB VOUT VRES sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPX D G XS VRES sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Latch. L = 2 on MPL1 and MNL1 keeps the crowbar current near 1 uA while D rises slowly.
XMPL1 DB D VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MPLE cuts the keeper while the switch is commanded open, so MNR resets D at any VRES.
XMPLE DK ENB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL2 D DB DK VRES sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL2 D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Reset, lvt to conduct with ENB at 0.6 V
XMNR D ENB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT REFERENCE
* Beta multiplier, I_REF about 90 nA at 1.1 V
* Header, on only while BONB = 0. Its drop of a few mV lets VRI stand for VRES at MPY.
XMPH VRI BONB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=0.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS mirror 1:1. It is lvt because a long pfet_01v8 has |VT| near 1 V and no headroom at
* VRES = 1 V.
XMP1 N1 P VRI VRES sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 P P VRI VRES sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Weak-inversion pair, K = 8, about 70 mV across MR
* L = 2 on MN1 and its copies MNO, MNF2 keeps the mirror error near 10% (1 sigma).
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 P N1 X VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* MR, two 0.5/20 in triode, about 0.75 Mohm at 1.1 V, tt. W = 0.5 because the 0.42/20 bin has a
* negative Pclm at ss, which stops ngspice.
XMR1 X VRES XR VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 XR VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Start-up. N1 carries about 1 pF of gates, so while N1 is low MSP/MSN raise SU and MSI lifts N1
* from VRI. It lets go near 0.4 V, below the operating level, so N1 does not overshoot.
XMSP SU N1 VRI VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SU N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSI VRI SU N1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Disable clamps, on while BONB = 1. L = 1 limits the crowbar current against the header while
* BONB passes mid-rail.
XMCP P BONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN N1 BONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
* Estimated metal1 routing at 0.085 fF/um (the kit's Magic values)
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
