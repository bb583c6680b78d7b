* sh_limiter: shunt limiter clamping VRES near 1.75 V (13/3 VREF)
.subckt sh_limiter VRES VREF NB VSS

* DIVIDER
* Equal diodes in series divide VRES equally whatever their I-V law (TAP = 3/13 VRES). Each lvt
* diode has its own n-well on its upper node.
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
* Capacitive divider in the same ratio for fast steps. CDB allows for the pair's gate, the well
* junctions and the wire load on TAP.
XCDT VRES TAP sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCDB TAP  VSS sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1

* OTA BIAS
XMNB PB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB PB  PB  VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT TAIL PB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tail boost, 3 pF (30 uA at 10 V/us). It reaches the shunt only once the hold is released.
XCT VRES TAIL sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* OTA
XMP1 DL  TAP  TAIL VRES sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 G   VREF TAIL VRES sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 DL  DL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 G   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RELEASE AFTER A FALL
* MTD empties G into TAIL when a fall drags TAIL below G through CT, so a shunt left on cannot
* hold VRES down with the OTA unbiased. It has VGS = 0 in operation.
XMTD G G TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE-VALID LATCH
* EN holds the shunt gate low through HOLD and arms the start-up clamp. It is released only once
* NB is up and VREF passes about 0.17 to 0.34 V over corners, and stays released until VRES
* collapses.
XCEN VRES EN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMEP EN VRES VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL KS PB KT VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKL2 KT PB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP EN ENB KS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIQ IQ PB VRES VRES sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIP ENB EN IQ VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV1 EN VREF VV VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2 VV NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHP HOLD ENB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN HOLD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHOLD G HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP CLAMP
* Bias-free. The diode stack conducts from about 1.1 V (ff_hot) to 1.8 V (ss_cold) and MSU mirrors
* MRN about 1500 times. On release R2 keeps its charge until MRF or MRG empty it, so the OTA takes
* the load over without a step.
* Whenever EN is low, ENX turns MRD on and the native MRL drains R2 with its zero-gate current
* (about 15 nA at ss_cold, 0.8 uA at ff_hot), far above MRT's leakage. This needs no bias, so a
* latch that comes up released on a slow rise cannot leave MSU on.
XMRT R0 ENB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 R1 R1 R0 R0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 R2 R2 R1 R1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRS R2 HOLD RD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN RD R2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRF R2 NB RF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL R2 VSS RF VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD RF ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENX = NOT EN, full rail
XMXP ENX EN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN ENX EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRG R2 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSU VRES R2 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SHUNT
* W = 16 um sinks the 170 uA that the multiplier gives at most (0 dBm, ff_hot).
XMS VRES G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* WIRE LOADS AND WELLS
* Estimated metal1 routing at 0.085 fF/um (the kit's Magic values)
Cw_TAP TAP VSS 1.7f         $ 20 um
Cw_G G VSS 2.55f            $ 30 um, OTA to the shunt gate and the hold
Cw_TAIL TAIL VSS 1.7f       $ 20 um
Cw_DL DL VSS 1.28f          $ 15 um
Cw_PB PB VSS 1.7f           $ 20 um
Cw_EN EN VSS 1.7f           $ 20 um
Cw_ENB ENB VSS 2.55f        $ 30 um
Cw_HOLD HOLD VSS 0.85f      $ 10 um
Cw_R2 R2 VSS 3.4f           $ 40 um, to the 200 um start-up shunt
Cw_RD RD VSS 0.255f         $ 3 um
Cw_RF RF VSS 0.255f         $ 3 um
Cw_R0 R0 VSS 0.255f         $ 3 um
Cw_R1 R1 VSS 0.255f         $ 3 um
Cw_KS KS VSS 0.255f         $ 3 um
Cw_ENX ENX VSS 0.85f        $ 10 um
Cw_KT KT VSS 0.255f         $ 3 um
Cw_IQ IQ VSS 0.255f         $ 3 um
Cw_VV VV VSS 0.425f         $ 5 um
* Divider n-wells, about 15 um2 each at 91.6 aF/um2 (diode_ps2nw at 0 V). XD13's well is on VRES.
Cj_n1 n1 VSS 1.4f
Cj_n2 n2 VSS 1.4f
Cj_TAP TAP VSS 1.4f
Cj_n4 n4 VSS 1.4f
Cj_n5 n5 VSS 1.4f
Cj_n6 n6 VSS 1.4f
Cj_n7 n7 VSS 1.4f
Cj_n8 n8 VSS 1.4f
Cj_n9 n9 VSS 1.4f
Cj_n10 n10 VSS 1.4f
Cj_n11 n11 VSS 1.4f
Cj_n12 n12 VSS 1.4f
.ends sh_limiter
