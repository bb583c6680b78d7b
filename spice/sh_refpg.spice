* sh_refpg: MOS-only reference (VREF, NB) and hysteretic power-good comparator of seriesharvester.
* Pins: VRES (harvested supply, the only supply), PD (1 = comparator to leakage floor, PG low),
* VREF (0.40 V), NB (gate of the unit diode nfet_01v8 w=1 l=8 at I_U ~ 10 nA), PG (power good),
* RDY (VRES above ~0.8 V and reference started; PD cannot force it), VSS.
* Blocks:
*  1. Core: beta multiplier. MN1 (the NB diode) and MN2 (K = 5 x MN1) share a gate; the PTAT
*     difference of their gate-source voltages (n Vt ln 5 ~ 60 mV) lies across MR, a stack of
*     long nfet_01v8 in triode whose gate GD sits on the diode stack MD of the same devices.
*  2. VREF = V(NB) - VGS(native follower): threshold difference of nfet_01v8 (thin oxide, VT ~0.5)
*     and nfet_03v3_nvt (native, VT ~0), both at the unit current.
*  3. Divider: 12 identical diode-connected nfet_01v8_lvt units, each body tied to its own source
*     (isolated p-well in deep n-well), so every unit drops the same voltage and the ratio is set
*     by count: tap over 4 of 11 units while PG = 0 (rise at VREF * 11/4 = 1.10 V); PG = 1 opens
*     the short across the bottom unit U0, giving 5 of 12 (fall at VREF * 12/5 = 0.96 V).
*  4. Comparator: nfet_01v8_lvt input pair, pfet_01v8_lvt mirror load, a copy of the load side
*     as second stage (no systematic offset).
*  5. Logic (static CMOS on VRES): RDY = vres_ok AND bias_ok; PG = comparator AND RDY AND NOT PD
*     AND settled (CDL charged by a unit copy after PD falls and after RDY rises); BOOST = NOR(PD, PG) switches
*     extra MR width in, which raises the core current (and all mirrors, NB included) about 5x.
.subckt sh_refpg VRES PD VREF NB PG RDY VSS

* ==== 1. Core current (I_U ~ 10 nA at tt, 27 C; ~50 nA while BOOST) ==========================
* PMOS mirror: pfet_01v8_lvt (|VGS| ~ 0.45 V at I_U) leaves headroom down to VRES ~ 0.8 V;
* L = 8 for output resistance (VRES sensitivity of the core).
XMP2 PB PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 NB PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 GD PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN1: the unit diode of the shared interface (w=1 l=8); consumers mirror NB with l=8 devices.
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN2: K = 5 (w=5 l=8): n Vt ln 5 ~ 60 mV across MR.
XMN2 PB NB X VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MR: 7 x (w=0.42 l=8) in series, gates on GD (7 MR units against 12 MD units sets I_U ~ 10 nA;
* the current is steep in this ratio). l=8 units: the sign-off models' w=0.42 l=20 bin has a
* negative Pclm at ss and stops the simulator.
XMR1 X GD MRN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 MRN1 GD MRN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 MRN2 GD MRN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 MRN3 GD MRN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 MRN4 GD MRN5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 MRN5 GD MRN6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 MRN6 GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MD: 12 units of the same device, diode-connected, at I_U.
XMD1 GD GD MDN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 MDN1 GD MDN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 MDN2 GD MDN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 MDN3 GD MDN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 MDN4 GD MDN5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 MDN5 GD MDN6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7 MDN6 GD MDN7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8 MDN7 GD MDN8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD9 MDN8 GD MDN9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD10 MDN9 GD MDN10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD11 MDN10 GD MDN11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD12 MDN11 GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Boost: BOOST = 1 switches a second MR stack in parallel (2 x the MR conductance); the core
* current rises several-fold.
XMBS X BOOST XB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB1 XB GD MRBN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB2 MRBN1 GD MRBN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB3 MRBN2 GD MRBN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB4 MRBN3 GD MRBN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB5 MRBN4 GD MRBN5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB6 MRBN5 GD MRBN6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRB7 MRBN6 GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Start-up: CSU couples the rising VRES onto Z; MSU then pulls PB low and the core starts; the
* NB mirror MZ discharges Z. No static current. CSU (20 fF) is small enough that a 1 V/us wake
* ramp (20 nA) cannot overcome MZ (boosted ~90 nA) once the core runs.
XCSU Z VRES sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XMSU PB Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==== 2. VREF: threshold difference nfet_01v8 (MN1) - native follower =====================
* Native follower: 10 x (w=0.42 l=0.8) in series (one W/L = 0.053 device) at I_U; the count
* sets VREF = 0.40 V at tt on the sign-off models. The sink MSV is a unit mirror of NB.
XMV1 VRES NB V1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 V1 NB V2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV3 V2 NB V3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV4 V3 NB V4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV5 V4 NB V5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV6 V5 NB V6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV7 V6 NB V7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV8 V7 NB V8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV9 V8 NB V9 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV10 V9 NB VREF VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSV VREF NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VREF decoupling, 0.5 pF (16 x 16 um of cap_mim_m3_1): the follower's drain stack couples VRES
* into VREF; without it VREF moved 0.6 x a fast step of VRES (0.40 to 0.53 V on a 0 dBm rise from
* 1.5 V; down to -0.06 V when a preset above the clamp was released at ss_cold), so the limiter
* and the comparator compared against a moving reference. With 0.5 pF the share is about a tenth.
* It settles through the follower (about 0.7 Mohm boosted, estimated: about 0.35 us); its settling
* was not measured alone: with it the wake bench meets its row at every corner.
XCVREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ==== 3. Divider: 12 units of nfet_01v8_lvt, body on own source ===========================
* A unit: 4 instances (separate mismatch draws) of w=7 l=0.5 m=4, W/L = 224 in all, 56 um2 of gate.
* ~0.1 V a unit at VRES = 1.1 V, ~1 nA at tt 27 C. Equal units give the ratio by count; their
* channel capacitance lies across each unit and acts as the speed-up capacitor in the same ratio.
XU11a VRES VRES B10 B10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11b VRES VRES B10 B10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11c VRES VRES B10 B10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11d VRES VRES B10 B10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10a B10 B10 B9 B9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10b B10 B10 B9 B9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10c B10 B10 B9 B9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10d B10 B10 B9 B9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9a B9 B9 B8 B8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9b B9 B9 B8 B8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9c B9 B9 B8 B8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9d B9 B9 B8 B8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8a B8 B8 B7 B7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8b B8 B8 B7 B7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8c B8 B8 B7 B7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8d B8 B8 B7 B7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7a B7 B7 B6 B6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7b B7 B7 B6 B6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7c B7 B7 B6 B6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7d B7 B7 B6 B6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6a B6 B6 B5 B5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6b B6 B6 B5 B5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6c B6 B6 B5 B5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6d B6 B6 B5 B5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5a B5 B5 TAP TAP sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5b B5 B5 TAP TAP sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5c B5 B5 TAP TAP sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5d B5 B5 TAP TAP sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4a TAP TAP B3 B3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4b TAP TAP B3 B3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4c TAP TAP B3 B3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4d TAP TAP B3 B3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3a B3 B3 B2 B2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3b B3 B3 B2 B2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3c B3 B3 B2 B2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3d B3 B3 B2 B2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2a B2 B2 B1 B1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2b B2 B2 B1 B1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2c B2 B2 B1 B1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2d B2 B2 B1 B1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1a B1 B1 B0 B0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1b B1 B1 B0 B0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1c B1 B1 B0 B0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1d B1 B1 B0 B0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU0a B0 B0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU0b B0 B0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU0c B0 B0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU0d B0 B0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=1 m=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Speed-up capacitors, one across each unit (cap_mim_m3_1 16 x 16 um, ~0.5 pF): the tap follows
* fast VRES steps in the divider's ratio; the comparator gate on TAP (~0.1 pF) is the residual error.
XCU11 VRES B10 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU10 B10 B9 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU9 B9 B8 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU8 B8 B7 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU7 B7 B6 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU6 B6 B5 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU5 B5 TAP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU4 TAP B3 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU3 B3 B2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU2 B2 B1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU1 B1 B0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCU0 B0 VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Hysteresis switch: shorts U0 while PG = 0 (gate PGB at VRES: ~10 kohm against ~50 Mohm units).
XMHY B0 PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==== 4. Comparator (tail 2 I_U, second stage I_U; several times more while BOOST) =====================
* Input pair: nfet_01v8_lvt w=7 l=1 (7 um2 a side, ~2 mV sigma each). W/L = 7 puts VGS near
* 0.25 V at I_U, so the tail node TL sits near 0.15 V and the tail mirror stays saturated (with
* w=2 l=4 TL fell to 0.045 V: the tail went triode and the offset grew to 15 mV). Kept small: its
* gate tunnelling current (w=7 l=8 drew enough from TAP to upset the pA-level divider by 5%) and
* its gate capacitance load the tap.
XMIA1 D1C VREF TL VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMIB1 O1 TAP TL VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Load mirror: four pfet_01v8_lvt w=7 l=4 a side (112 um2 a side for offset, |VGS| ~ 0.4 V).
XMLA1 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA2 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA3 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA4 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB1 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB2 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB3 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB4 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Tail: 2 x unit mirror, cut by PDB (series switch) when PD = 1.
XMT1 TL NB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TL NB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS TS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD = 1: O1 pulled to VRES, so the second stage is off.
XMO1 O1 PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Second stage: a copy of one load side (four pfet_01v8_lvt w=7 l=4) against a unit sink (I_U,
* half the tail): at balance O1 sits at the level of D1C, so the stage adds no systematic offset.
* O2 high = TAP > VREF.
XMS2A O2 O1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMS2B O2 O1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMS2C O2 O1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMS2D O2 O1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMK1 O2 NB KS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKS KS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 O2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O2 -> O3 = NOT O2 (first logic stage, sharpens the slow comparator edge).
XMI3P O3 O2 VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P CMP O3 VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4N CMP O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== 5a. RDY ================================================================================
* Bias-free VRES detector: pfet_01v8 w=5 l=0.5 with VSG = VRES pulls DV up against a native
* stack at VGS = 0 (4 x w=0.42 l=0.8, a few nA): DV rises once VRES passes about 0.75 V.
XMDV DV VSS VRES VRES sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDL1 DV VSS DL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL2 DL1 VSS DL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL3 DL2 VSS DL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL4 DL3 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bias-good detector: a unit NMOS copy of NB (w=1 l=8) pulls BGN down against a ~0.4 x PMOS copy
* (w=0.42 l=8) pulling up; CBG from VRES starts BGN high (bias not good). BGN falls only once the
* NMOS side, NB itself, carries more than 0.4 of the PMOS side's current: the start-up kick, which
* pulls PB low and turns every PMOS copy on before NB has risen, now reads as "not good". (The
* first cut had the ratio the other way round, PMOS unit up against NMOS 0.4 x down: the kick
* read as good, RDY rose at VRES 0.87 V with NB at 0.1 V, and PG rose at 0.98 V with VREF at
* 0.30 V in the wake-up run, then fell again: the wake_on bench.)
XMBGP BGN PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBGN BGN NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBG VRES BGN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* BG = NOT BGN.
XMBGIP BG BGN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBGIN BG BGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DVB = NOT DV, BGB = NOT BG, RDYB = NAND... RDY = NOR(DVB, BGB) through two inverters.
XMI5P DVB DV VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5N DVB DV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6P BGB BG VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6N BGB BG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P RN1 DVB VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2P RDYI BGB RN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1N RDYI DVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2N RDYI BGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7P RDYB RDYI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7N RDYB RDYI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Output driver (w=2/1): RDY is the reset of the tag's always-on logic.
XMI8P RDY RDYB VRES VRES sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8N RDY RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==== 5b. PD, settle delay, BOOST, PG =========================================================
XMI9P PDB PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI9N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Settle delay: a unit PMOS copy charges CDL (~50 fF) after PD falls (and after RDY rises);
* PD = 1 discharges it at once.
XMDLP DLS PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLS DLN PD DLS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLR DLN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ... and is held discharged until RDY, so the delay also runs from start-up.
XMDLQ DLN RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDL DLN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMIAP DLB DLN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIAN DLB DLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A = NAND(CMP, RDYI)
XMA1P A CMP VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2P A RDYI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1N A CMP AN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2N AN RDYI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Q = NOR(A, DLB, PD): PG high only if all three are low.
XMQ1P Q1 A VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2P Q2 DLB Q1 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3P PGI PD Q2 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1N PGI A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2N PGI DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3N PGI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PGB (hysteresis switch), PG output driver.
XMIBP PGB PGI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBN PGB PGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICP PG PGB VRES VRES sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMICN PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* BOOST = NOR(PD, PGI)
XMB1P BN1 PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2P BOOST PGI BN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1N BOOST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2N BOOST PGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sh_refpg
