* sh_refpg: reference (VREF, NB), power-good comparator and ready detector of seriesharvester.
.subckt sh_refpg VRES PD VREF NB PG RDY VSS

* ==== CORE CURRENT ====
* I_U is about 10 nA at VRES = 1.1 V (18 nA at 1.5 V), tt. Never boosted: VREF moves with it.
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
* Start-up: CSU couples the rising VRES onto Z; MSU then pulls PB low and the core starts; the
* NB mirror MZ discharges Z. No static current. On a 1 V/us wake ramp CSU injects 20 nA, about
* twice what MZ sinks, so the kick lasts as long as the ramp.
XCSU Z VRES sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XMSU PB Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* ==== VREF ====
* Three threshold differences of nfet_01v8 (diodes D1 to D3) and nfet_01v8_lvt (followers L1 to
* L3), stacked: VREF = 3 (VGS_svt - VGS_lvt), about 0.39 V at VRES = 1.1 V and 0.40 V at 1.75 V.
* D1 is MN1 itself. L1 and L3 run at a lower current density than their diodes, a small PTAT term
* against the pairs' negative drift. Bodies stay at VSS: the sizes were set with the body effect.
* L3 is wide so that N3, the highest node, stays low enough for VRES down to 0.9 V.
XL1 VRES NB S1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2A F2 PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2B N2 PB F2 VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 N2 N2 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 VRES N2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3A F3 PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3B N3 PB F3 VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 N3 N3 S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3 VRES N3 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMSVA VREF NB SV VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSVB SV NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Stack guard: an svt PMOS on PB, off at I_U (its threshold is about 0.3 V above the lvt
* mirror's), conducts while the start-up kick holds PB low, and MHN mirrors that onto S1, S2 and
* VREF. The followers' sinks then stay ahead of the diodes' sources and VREF rises from below.
* Without it the NB sinks lagged the PB sources during the kick, N2 and N3 ran up to VRES and VREF
* peaked at 0.96 V (item G21). MHN, MHS1 and MHS2 are units like MS1. MHP w=10 l=2 and the
* 16-unit VREF sink hold a fast start to 2.2 V at ff_hot to 0.418 V; with a one-unit VREF sink
* VREF reached 0.50 V there, and a stronger MHP leaves VREF low for longer after the kick.
XMHP NH PB VRES VRES sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHN NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS1 S1 NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS2 S2 NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHSV VREF NH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==== DIVIDER ====
* Seventeen equal units of nfet_01v8_lvt diodes, each body on its own source (isolated p-well in
* a deep n-well at VRES), so the taps sit at k/17 of VRES whatever the units' law. The comparator
* reads D6 (rising, 17/6 VREF = 1.10 V) while STATE = 0 and D7 (falling, 17/7 VREF = 0.95 V)
* once STATE = 1. Both taps belong to the one chain, which never changes, so a decision never
* waits for the divider to settle. A unit carries about 1 nA at tt and 0.1 nA at ss_cold, so
* the chain's time constant is hundreds of microseconds: the ratio of any ramp is the 2 pF
* speed-up capacitors' (one across each unit), and every load on a node is balanced to keep it.
* The wells put about 30 fF from each node to VRES, which alone lifted the rising tap by tens of
* percent on a ramp. A dummy p-well at VSS in a deep n-well on each node (the same junction, so
* it tracks the wells over process, which a MIM capacitor did not: 5% of tap error at ss_cold and
* ff_hot) balances it, (17 - j)/j times a well's charge, both taken at VRES = 1.0 V with the
* dummy's own deep n-well to substrate junction counted in. Junctions are the kit's pw2dn and
* ps2dn models, area in um2 and perimeter in um.
* DIVIDER START: lines typed out by tools/refpg_divider.py
XU17a VRES VRES D16 D16 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU17b VRES VRES D16 D16 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU17c VRES VRES D16 D16 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU17d VRES VRES D16 D16 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU16a D16 D16 D15 D15 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU16b D16 D16 D15 D15 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU16c D16 D16 D15 D15 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU16d D16 D16 D15 D15 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU15a D15 D15 D14 D14 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU15b D15 D15 D14 D14 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU15c D15 D15 D14 D14 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU15d D15 D15 D14 D14 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU14a D14 D14 D13 D13 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU14b D14 D14 D13 D13 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU14c D14 D14 D13 D13 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU14d D14 D14 D13 D13 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU13a D13 D13 D12 D12 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU13b D13 D13 D12 D12 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU13c D13 D13 D12 D12 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU13d D13 D13 D12 D12 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU12a D12 D12 D11 D11 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU12b D12 D12 D11 D11 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU12c D12 D12 D11 D11 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU12d D12 D12 D11 D11 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11a D11 D11 D10 D10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11b D11 D11 D10 D10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11c D11 D11 D10 D10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU11d D11 D11 D10 D10 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10a D10 D10 D9 D9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10b D10 D10 D9 D9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10c D10 D10 D9 D9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU10d D10 D10 D9 D9 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9a D9 D9 D8 D8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9b D9 D9 D8 D8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9c D9 D9 D8 D8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU9d D9 D9 D8 D8 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8a D8 D8 D7 D7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8b D8 D8 D7 D7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8c D8 D8 D7 D7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU8d D8 D8 D7 D7 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7a D7 D7 D6 D6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7b D7 D7 D6 D6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7c D7 D7 D6 D6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU7d D7 D7 D6 D6 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6a D6 D6 D5 D5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6b D6 D6 D5 D5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6c D6 D6 D5 D5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU6d D6 D6 D5 D5 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5a D5 D5 D4 D4 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5b D5 D5 D4 D4 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5c D5 D5 D4 D4 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU5d D5 D5 D4 D4 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4a D4 D4 D3 D3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4b D4 D4 D3 D3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4c D4 D4 D3 D3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU4d D4 D4 D3 D3 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3a D3 D3 D2 D2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3b D3 D3 D2 D2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3c D3 D3 D2 D2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU3d D3 D3 D2 D2 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2a D2 D2 D1 D1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2b D2 D2 D1 D1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2c D2 D2 D1 D1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU2d D2 D2 D1 D1 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1a D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1b D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1c D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XU1d D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* SPEED-UP CAPACITORS
XCU17 VRES D16 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU16 D16 D15 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU15 D15 D14 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU14 D14 D13 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU13 D13 D12 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU12 D12 D11 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU11 D11 D10 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU10 D10 D9 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU9 D9 D8 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU8 D8 D7 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU7 D7 D6 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU6 D6 D5 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU5 D5 D4 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU4 D4 D3 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU3 D3 D2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU2 D2 D1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCU1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* ISOLATED P-WELLS TO THE DEEP N-WELL AT VRES, THAT DEEP N-WELL TO THE SUBSTRATE
* Junctions are level-1 copies of the kit's pw2dn at tt (bottom by area in um2, sidewall by
* perimeter in um). The kit's model carries a series resistance that, with the p-well on a
* floating node, held the time step near 1 ns: a 6 us ramp took 42 s instead of 6 s, and the
* vref bench over 5 minutes. Its resistor-free variant is a .model that the sign-off netlister
* cannot take inside the cell. The dummies must use the same model as the wells: with the
* kit's corner-following pw2dn on the dummies alone the taps lagged at ss_cold and PG rose
* at 1.11 to 1.24 V (pg bench, 30 samples).
.model sh_refpg_pw d (level=1 is=1.47e-17 n=1.08 cjo=0.382e-15 m=0.344 vj=0.6)
.model sh_refpg_pw_sw d (level=1 is=7.4e-18 n=1.08 cjo=0.374e-15 m=0.25 vj=0.6)
DW17 D16 VRES sh_refpg_pw area=65
DW17s D16 VRES sh_refpg_pw_sw area=33
DW16 D15 VRES sh_refpg_pw area=65
DW16s D15 VRES sh_refpg_pw_sw area=33
DW15 D14 VRES sh_refpg_pw area=65
DW15s D14 VRES sh_refpg_pw_sw area=33
DW14 D13 VRES sh_refpg_pw area=65
DW14s D13 VRES sh_refpg_pw_sw area=33
DW13 D12 VRES sh_refpg_pw area=65
DW13s D12 VRES sh_refpg_pw_sw area=33
DW12 D11 VRES sh_refpg_pw area=65
DW12s D11 VRES sh_refpg_pw_sw area=33
DW11 D10 VRES sh_refpg_pw area=65
DW11s D10 VRES sh_refpg_pw_sw area=33
DW10 D9 VRES sh_refpg_pw area=65
DW10s D9 VRES sh_refpg_pw_sw area=33
DW9 D8 VRES sh_refpg_pw area=65
DW9s D8 VRES sh_refpg_pw_sw area=33
DW8 D7 VRES sh_refpg_pw area=65
DW8s D7 VRES sh_refpg_pw_sw area=33
DW7 D6 VRES sh_refpg_pw area=65
DW7s D6 VRES sh_refpg_pw_sw area=33
DW6 D5 VRES sh_refpg_pw area=65
DW6s D5 VRES sh_refpg_pw_sw area=33
DW5 D4 VRES sh_refpg_pw area=65
DW5s D4 VRES sh_refpg_pw_sw area=33
DW4 D3 VRES sh_refpg_pw area=65
DW4s D3 VRES sh_refpg_pw_sw area=33
DW3 D2 VRES sh_refpg_pw area=65
DW3s D2 VRES sh_refpg_pw_sw area=33
DW2 D1 VRES sh_refpg_pw area=65
DW2s D1 VRES sh_refpg_pw_sw area=33
DW1 VSS VRES sh_refpg_pw area=65
DW1s VSS VRES sh_refpg_pw_sw area=33
XDN VSS VRES sky130_fd_pr__model__parasitic__diode_ps2dn area=1105 perim=561
* DUMMY P-WELLS AT VSS IN A DEEP N-WELL ON EACH NODE (THAT DEEP N-WELL'S JUNCTION NOT MODELLED)
DC1 VSS D1 sh_refpg_pw area=893.6
DC1s VSS D1 sh_refpg_pw_sw area=453.7
DC2 VSS D2 sh_refpg_pw area=428
DC2s VSS D2 sh_refpg_pw_sw area=217.3
DC3 VSS D3 sh_refpg_pw area=271.9
DC3s VSS D3 sh_refpg_pw_sw area=138
DC4 VSS D4 sh_refpg_pw area=193.3
DC4s VSS D4 sh_refpg_pw_sw area=98.13
DC5 VSS D5 sh_refpg_pw area=145.6
DC5s VSS D5 sh_refpg_pw_sw area=73.94
DC6 VSS D6 sh_refpg_pw area=113.5
DC6s VSS D6 sh_refpg_pw_sw area=57.61
DC7 VSS D7 sh_refpg_pw area=90.18
DC7s VSS D7 sh_refpg_pw_sw area=45.78
DC8 VSS D8 sh_refpg_pw area=72.42
DC8s VSS D8 sh_refpg_pw_sw area=36.76
DC9 VSS D9 sh_refpg_pw area=58.34
DC9s VSS D9 sh_refpg_pw_sw area=29.62
DC10 VSS D10 sh_refpg_pw area=46.85
DC10s VSS D10 sh_refpg_pw_sw area=23.79
DC11 VSS D11 sh_refpg_pw area=37.23
DC11s VSS D11 sh_refpg_pw_sw area=18.9
DC12 VSS D12 sh_refpg_pw area=29.01
DC12s VSS D12 sh_refpg_pw_sw area=14.73
DC13 VSS D13 sh_refpg_pw area=21.86
DC13s VSS D13 sh_refpg_pw_sw area=11.1
DC14 VSS D14 sh_refpg_pw area=15.54
DC14s VSS D14 sh_refpg_pw_sw area=7.888
DC15 VSS D15 sh_refpg_pw area=9.872
DC15s VSS D15 sh_refpg_pw_sw area=5.012
DC16 VSS D16 sh_refpg_pw area=4.728
DC16s VSS D16 sh_refpg_pw_sw area=2.4
* DIVIDER END
* Tap select.
XMSWR IN STATEB D6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWF IN STATE D7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The input gate loads the tap toward VSS; CIN from VRES gives that load the taps' ratio.
XCIN VRES IN sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* ==== COMPARATOR ====
* lvt input pair, w=20 l=1: with w=7 the tail node sat at 0.01 V at ss_cold (VREF 0.35 V
* while the reference settles), the tail mirror went triode, the first stage carried pA and
* leakage set PG at VRES = 0.86 V (pg bench, ss_cold).
XMIA1 D1C VREF TL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMIB1 O1 IN TL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* Load mirror: four pfet_01v8_lvt w=7 l=4 a side (112 um2 a side for offset, |VGS| ~ 0.4 V).
XMLA1 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA2 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA3 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA4 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB1 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB2 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB3 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB4 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Tail: 2 I_U, plus 3 I_U while BSTC (settling after RDY or PD); cut while PD.
XMT1 TL NB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TL NB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS TS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB1 TL NB TB VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB2 TL NB TB VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB3 TL NB TB VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTBS TB BSTC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1 O1 PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Second stage: a sixteenth of one load side against a quarter of the tail's half, so O2 rises
* once O1 is about 50 mV under D1C (2 mV at the input). A full copy put 1 pF of gate on O1, and
* the first stage then took tens of microseconds to slew through a slow falling threshold.
XMS2A O2 O1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1.75 l=4 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* While RSTS is high O1 is shorted to D1C and O2 held low, so after a fall reset the comparator
* decides from balance: left alone, O1 kept the decision from before the fall, and PG rose again
* at VRES = 0.87 V as soon as RST was released (rf_drop bench, tt).
XMEQ O1 RSTSB D1C VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sink I_U/4: four unit devices in series. Boost: I_U/2 more while BSTC.
XMK1 O2 NB K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 K1 NB K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 K2 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 K3 NB KS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKS KS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB1 O2 NB KB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB2 KB1 NB KB VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBS KB BSTC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* O2 leaks low through natives at VGS = 0 (a few nA, 1 mV of input offset): with the core
* starved (below about 0.85 V at ff_hot, where RDY is already up) the sink carries pA, and the
* off PMOS alone lifted O2 and set STATE at VRES = 0.78 V (ramp bench, 1 V/ms, ff_hot).
XMOL1 O2 VSS OL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL2 OL1 VSS OL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL3 OL2 VSS OL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL4 OL3 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O2 is held low until RDY, so after start-up it must rise on its own to read TAP > VREF.
XMO3 O2 RSTS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O3 = NOT O2 (CMPB), CMP = NOT O3.
XMI3P O3 O2 VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N O3 O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P CMP O3 VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4N CMP O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== READY ====
* VRES detector, bias-free: DV rises once VRES passes about 0.8 V. Once RDY is up, MDLX cuts
* the natives, so DV stays high and a dip that only takes PG down does not reset the tag.
XMDV DV VSS VRES VRES sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMDL1 DV VSS DL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL2 DL1 VSS DL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL3 DL2 VSS DL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL4 DL3 VSS DL4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL5 DL4 VSS DL5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL6 DL5 VSS DL6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL7 DL6 VSS DL7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL8 DL7 VSS DL8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLX DL8 RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RDYI = DV AND (HOK OR RDY): set once the headroom replica passes after the kick, held until
* DV drops. DV is latched by MDLX, so RDY is released where the logic stops driving it: VRES of
* 0.29 to 0.36 V over the corners on a 1 V/ms fall (ramp bench, rdy_release_v).
XMI5P DVB DV VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5N DVB DV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHNP1 HN1 HOK VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHNP2 HNR RDY HN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHNN1 HNR HOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHNN2 HNR RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1P RN1 DVB VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2P RDYI HNR RN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1N RDYI DVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2N RDYI HNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7P RDYB RDYI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7N RDYB RDYI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI8P RDY RDYB VRES VRES sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8N RDY RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bias-free hold: below about 0.5 V the gates are too weak to drive RDY, so natives at VGS = 0
* (twelve in series, about 6 nA at 1.5 V, tt) keep it low, and CRL (50 fF) outweighs the drain
* junctions that lift it with VRES on a fast rise from 0 V.
XCRL RDY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMRL1 RDY VSS RL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL2 RL1 VSS RL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL3 RL2 VSS RL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL4 RL3 VSS RL4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL5 RL4 VSS RL5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL6 RL5 VSS RL6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL7 RL6 VSS RL7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL8 RL7 VSS RL8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL9 RL8 VSS RL9 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL10 RL9 VSS RL10 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL11 RL10 VSS RL11 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRL12 RL11 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== HEADROOM ====
* A copy of the stack's top sources (MF3A, MF3B) feeds an svt PMOS with its gate at VSS, whose
* source sits about where N3 does (0.72 to 0.81 V over the corners). The copy carries I_U/2,
* as the top branch does, against a sink of I_U/4.
* HX rises only once the copy can deliver that current at that level, so HOK follows the
* headroom that holds VREF, not VREF's level. The kick (Z) holds HX low while it lasts.
XMHR1 HR1 PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHR2 HT PB HR1 VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHL HX VSS HT HT sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHQ1 HX NB HS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ2 HS1 NB HS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ3 HS2 NB HS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ4 HS3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHZ HX Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* While the guard conducts (the core far above I_U after a kick) a quarter mirror of it holds HX
* low as well: released on the kick alone, PG rose with VREF 20% low and fell again within 1 us
* (restart bench, all corners); a full mirror held HX past 2.4 us at ff_hot and the wake failed.
XMHG1 HX NH HG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG2 HG1 NH HG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG3 HG2 NH HG3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG4 HG3 NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Below the level LVB holds HX low, so it never floats.
XMHV HX LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HXB = NOT HX, with an lvt pull-up: with an svt one (l=1) HXB lagged a fast rise at ss_cold, HOK
* followed VRES up during the kick and RDY rose at VRES = 0.9 V (restart bench).
* HOK = NOR(HXB, LVB), so it is never high below the bias-free level either.
XMIHP HXB HX VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIHN HXB HX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK1P HK1 HXB VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK2P HOK LVB HK1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK1N HOK HXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK2N HOK LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== LEVEL ====
* Bias-free VRES level, about 0.85 V: LVB clears STATE and pulls PG low below it, whatever the
* fall rate, and with RDY up it empties VREF. Unlike DV it is never latched.
* w=8 l=1 (W/L 8, was 0.5): the trip must sit below the comparator's fall at ss_cold (0.943 V)
* or it cuts the hysteresis; W/L 8 against two sinks puts it near 0.90 V there (H12)
XMLV LV VSS VRES VRES sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* Sink: two unit NB mirrors, which track the PMOS over the corners while the core runs, and natives
* at VGS = 0 for when it does not (at ss_cold they alone set the level near 0.65 V). PD cuts both.
* Two, not one: a wider PMOS against one unit trips too low to hold PG down on a 0.5 V/us fall.
XMLQ LV NB LS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLQ2 LV NB LS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLK1 LV VSS LK1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK2 LK1 VSS LK2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK3 LK2 VSS LK3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK4 LK3 VSS LK4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK5 LK4 VSS LK5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK6 LK5 VSS LK6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK7 LK6 VSS LK7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK8 LK7 VSS LK8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK9 LK8 VSS LK9 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK10 LK9 VSS LS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLS LS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVB = NOT LV: an lvt pull-up, as an svt one gave 2 nA at VRES = 0.7 V and LVB never rose in a
* 0.25 V/us fall; small gates, since LV moves on nanoamperes.
XMILP LVB LV VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMILN LVB LV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VREF emptied while LVB and RDY, so it never comes back from a stale charge; on fast falls
* into F as well. Both svt, as an lvt device at VGS = 0 leaked about 1 nA out of VREF at ff_hot.
XMVE1 VREF LVB VE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVE2 VE RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVF VREF VSS F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== FALL DETECTOR ====
* A fall of VRES pulls F below VSS through CF; MFR (six long devices in series, about 0.7 us
* with CF) returns it, so F reaches the trip of MFD (about -0.35 V) on falls faster than about
* 0.6 V/us. MFD then empties FX against the weak keeper MXK and RST rises. No bias. The comparator
* alone, at 20 nA, left PG high through a fall at 1.2 V/us (rf_drop bench, tt).
XCF VRES F sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XMFR1 F VRES FR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR2 FR1 VRES FR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR3 FR2 VRES FR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR4 FR3 VRES FR4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR5 FR4 VRES FR5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR6 FR5 VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFD FX VSS F VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXK FX VSS VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXIP RST FX VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXIN RST FX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTS = OR(RDYB, RST, LVB, HXB) clears STATE, so after a starved reference PG needs the rising
* threshold again. RST leaves the settle timer alone.
XMS1P SR1 RDYB VRES VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS2P SR2 RST SR1 VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS3P SR3 LVB SR2 VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS4P RSTSB HXB SR3 VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS1N RSTSB RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N RSTSB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3N RSTSB LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4N RSTSB HXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXMSIP RSTS RSTSB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXMSIN RSTS RSTSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== SETTLE TIMER ====
* Half a unit PMOS copy charges DLN once RDY is up and PD is low; PD, RDYB or HXB empties it at once.
* About 2 us at I_U.
XMI9P PDB PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI9N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLP DLP PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLP2 DLS PB DLP VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLS DLN PD DLS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLR DLN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLQ DLN RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLH DLN HXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDL DLN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* DLB = NOT DLN (slow input, long gates); EN = NOR(DLB, PD), so that PD closes the latch
* before anything else moves (with EN = NOT DLB, PD forcing O2 low reached RN first and cleared
* STATE: pd_toggle bench, no PG after the pulse at 1.1 V).
XMIAP DLB DLN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIAN DLB DLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIE1P EN1 PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIE2P EN DLB EN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIE1N EN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIE2N EN DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BSTC = NOR(EN, PD): comparator boost while the timer runs.
XMC1P BC1 EN VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2P BSTC PD BC1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1N BSTC EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2N BSTC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== DECISION LATCH ====
* STATE follows CMP while EN and holds otherwise (through PD, so the tap is kept); RSTS clears it.
* SN = NAND(EN, CMP)
XMSN1P SN EN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2P SN CMP VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1N SN EN SNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN2N SNX CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RN = NOT((EN AND O3) OR RSTS), O3 being NOT CMP.
XMRN1P RNX RSTS VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN2P RN EN RNX VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN3P RN O3 RNX VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN1N RN EN RNY VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN2N RNY O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN3N RN RSTS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* STATE = NAND(SN, STATEB), STATEB = NAND(RN, STATE)
XMLS1P STATE SN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLS2P STATE STATEB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLS1N STATE SN LSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLS2N LSX STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLR1P STATEB RN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLR2P STATEB STATE VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLR1N STATEB RN LRX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLR2N LRX STATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ==== PG ====
* PGI = NOR(STATEB, DLB, PD, LVB)
XMQ1P Q1 STATEB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2P Q2 DLB Q1 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3P Q3 PD Q2 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4P PGI LVB Q3 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1N PGI STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2N PGI DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3N PGI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ4N PGI LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP PGB PGI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBN PGB PGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICP PG PGB VRES VRES sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMICN PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bias-free hold, as on RDY.
XCPL PG VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Fall reset, bias-free: on a fast fall F goes below VSS and MFP empties PG into it (the gates
* that drive PG are starved by then, and CPL would otherwise hold PG above VRES/2).
XMFP PG VSS F VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVB pulls PG low directly: the gates that drive PG are weak at that VRES.
XMPV PG LVB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL1 PG VSS PL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL2 PL1 VSS PL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL3 PL2 VSS PL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL4 PL3 VSS PL4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL5 PL4 VSS PL5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL6 PL5 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ==== WIRE LOADS ====
* Estimated until drawn: metal1 at 0.09 fF/um to the substrate (0.14 um line, area and both
* fringes), over the route length given for each group. Bias lines and VREF cross the cell to
* every mirror and the comparator; control lines run the logic's length; the rest are local.
* 150 um, 13.5 fF
CwNB NB VSS 13.5f
CwPB PB VSS 13.5f
* 100 um, 9 fF
CwVREF VREF VSS 9f
* 50 um, 4.5 fF
CwPD PD VSS 4.5f
CwPDB PDB VSS 4.5f
CwEN EN VSS 4.5f
CwBSTC BSTC VSS 4.5f
CwRSTS RSTS VSS 4.5f
CwRSTSB RSTSB VSS 4.5f
CwSTATE STATE VSS 4.5f
CwSTATEB STATEB VSS 4.5f
CwRDYB RDYB VSS 4.5f
CwLVB LVB VSS 4.5f
CwHXB HXB VSS 4.5f
CwHOK HOK VSS 4.5f
CwDLB DLB VSS 4.5f
CwPG PG VSS 4.5f
CwRDY RDY VSS 4.5f
* 20 um, 1.8 fF
CwGD GD VSS 1.8f
CwZ Z VSS 1.8f
CwX X VSS 1.8f
CwS1 S1 VSS 1.8f
CwS2 S2 VSS 1.8f
CwN2 N2 VSS 1.8f
CwN3 N3 VSS 1.8f
CwNH NH VSS 1.8f
CwIN IN VSS 1.8f
CwTL TL VSS 1.8f
CwD1C D1C VSS 1.8f
CwO1 O1 VSS 1.8f
CwF F VSS 1.8f
CwD6 D6 VSS 1.8f
CwD7 D7 VSS 1.8f
* 10 um, 0.9 fF
CwF2 F2 VSS 0.9f
CwF3 F3 VSS 0.9f
CwSV SV VSS 0.9f
CwO2 O2 VSS 0.9f
CwO3 O3 VSS 0.9f
CwCMP CMP VSS 0.9f
CwDV DV VSS 0.9f
CwDVB DVB VSS 0.9f
CwHNR HNR VSS 0.9f
CwRDYI RDYI VSS 0.9f
CwHT HT VSS 0.9f
CwHR1 HR1 VSS 0.9f
CwHX HX VSS 0.9f
CwLV LV VSS 0.9f
CwFX FX VSS 0.9f
CwRST RST VSS 0.9f
CwDLN DLN VSS 0.9f
CwSN SN VSS 0.9f
CwRN RN VSS 0.9f
CwPGI PGI VSS 0.9f
CwPGB PGB VSS 0.9f
CwVE VE VSS 0.9f
.ends sh_refpg
