* sh_limiter: shunt limiter of seriesharvester, clamping VRES near 1.75 V (13/3 VREF).
.subckt sh_limiter VRES VREF NB VSS params: lgv=0 lgi=0

* ---- Divider: 13 equal pfet_01v8_lvt diodes, each body to its own source (own n-well) ----------
* Equal two-terminal elements in series divide VRES equally whatever their I-V law, so the tap
* n3 = 3/13 VRES (k_lim = 0.2308, clamp 0.40/0.2308 = 1.733 V). Each device drops 0.135 V at the
* clamp, in weak inversion: W/L = 8 gives about 3 nA at 1.75 V and 2 nA at 1.5 V.
XD1  n1  VSS VSS n1  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2  n2  n1  n1  n2  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3  TAP n2  n2  TAP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4  n4  TAP TAP n4  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5  n5  n4  n4  n5  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD6  n6  n5  n5  n6  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD7  n7  n6  n6  n7  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD8  n8  n7  n7  n8  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD9  n9  n8  n8  n9  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD10 n10 n9  n9  n10 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD11 n11 n10 n10 n11 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD12 n12 n11 n11 n12 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD13 VRES n12 n12 VRES sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Capacitive divider in the same ratio, so the tap follows fast steps (the stack alone takes
* microseconds). CDB is trimmed with the pair's gate and the stack's wells on TAP: an AC run
* (1 to 100 MHz) reads 0.2308 at tt, 0.2296 at ff_hot and 0.2321 at ss_cold against 3/13.
XCDT VRES TAP sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCDB TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16.15 l=16.15

* ---- OTA bias: NB mirrored (1:1, 10 nA) into a PMOS diode, then into the tail ------------------
XMNB PB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB PB  PB  VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TAIL PB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tail boost: a rising VRES pushes C*dV/dt into the pair (3 pF, 30 uA at 10 V/us), which steers
* it by the level of the tap against VREF: the fast path that catches a 0 dBm rise.
XCT VRES TAIL sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* ---- OTA: PMOS pair (n-well at VRES: body effect lifts the tail, widening the output range) ----
* Divider tap on the diode side, VREF on the output side: VRES up -> G up (negative feedback).
XMP1 DL  TAP  TAIL VRES sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 G   VREF TAIL VRES sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 DL  DL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 G   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Release after a fall, bias-free ---------------------------------------------------------
* A fall of VRES drags TAIL down through CT, the pair turns off and G would float wherever it
* was, so a shunt left on holds VRES near 0.1 to 0.4 V with the OTA unbiased. The diode MTD then
* empties G into TAIL, using the charge that CT draws on the fall. In operation TAIL sits above G
* and MTD is off (VGS = 0).
XMTD G G TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- Reference-valid hold: shunt gate held low until VREF is up ---------------------------
* With VREF below about 0.3 V (the reference not yet started, or settling) the OTA reads every
* VRES as over the clamp, and with the reference's output decoupled VREF lags NB by a few
* hundred ns at wake-up: the first cut's hold, driven by the rise of VRES and released by NB,
* let the OTA turn the shunt on at VRES = 0.8 V in the -6 dBm wake-up run and VRES stalled at
* 0.63 V. EN = "VREF not valid": CEN (20 fF) lifts EN with VRES as it rises from 0 V; MEN, an lvt
* NMOS gated by VREF (w=4 l=1), empties EN once VREF is up (estimated: tens of nA at 0.40 V, pA
* at 0 V);
* MEP, a pfet_01v8 held off (gate at VRES), only leaks EN upward, so EN carries no static current
* with VREF up. (A PMOS pull-up gated by VREF, tried first, outran MEN above VRES = 1.7 V and
* held the shunt off: the loop bench clamped nowhere.)
XCEN VRES EN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XMEP EN VRES VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN EN VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Level release of the hold, bias-free: while EN is high (VREF not valid), a stack of two
* diode-connected pfet_01v8_lvt and one nfet_01v8 from VRES conducts once VRES passes about
* 1.4 V (tt; about 1.65 V at ss_cold, 1.2 V at ff_hot, from the threshold table; on a 0 dBm
* rise from 0 V at ss_cold EN was seen to fall from VRES = 1.81 V), and MREL then empties EN: the shunt
* may clamp even before the reference is up. Without it, RF on at 0 dBm from 0 V took VRES to
* 3.4 V at tt (3.9 V at ss_cold), the hold keeping the shunt off until VREF was valid. Once EN
* is low the switch MRS opens the stack, R2 rises and MREL stays on while VRES stays up; with
* VREF valid the stack carries no current.
XMR1 R1 R1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 R2 R2 R1 R1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN R2 R2 RS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS RS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREL EN R2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MHOLD: w=2 l=0.15, tens of uA with EN at VRES (estimated): it outruns the OTA and the tail boost.
XMHOLD G EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- Loop-gain probe point (inactive: 0 V, 0 A) ----------------------------------------------
VLG G GS dc 0 ac {lgv}
ILG VSS G dc 0 ac {lgi}

* ---- Shunt -----------------------------------------------------------------------------------
* W = 16 um: the multiplier gives at most about 170 uA at 0 dBm (ff_hot), and a third of the
* first cut's gate charge lets the tail boost turn it on before a 0 dBm rise overshoots.
XMS VRES GS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

.ends sh_limiter
