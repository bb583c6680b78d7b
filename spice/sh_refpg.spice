* sh_refpg: reference, power-good comparator and ready detector
.subckt sh_refpg VRES PD VREF NB PG RDY VSS

* ==== CORE CURRENT ====
* I_U, about 10 nA at VRES = 1.1 V (tt), is never boosted: VREF moves with it.
* PMOS mirror
XMP2 PB PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 NB PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 GD PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NB unit diode, shared interface
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN2, K = 5
XMN2 PB NB X VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* MR, seven units on GD
* w=0.42 l=8 units, as the w=0.42 l=20 bin has a negative Pclm at ss and stops the
* simulator. I_U is steep in the 7 to 12 ratio of MR to MD.
XMR1 X GD MRN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 MRN1 GD MRN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 MRN2 GD MRN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 MRN3 GD MRN4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 MRN4 GD MRN5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 MRN5 GD MRN6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 MRN6 GD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MD, twelve diode units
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
* Start-up kick, no static current; on a slow rise MSS (SLOW-RISE START, below) starts the core
* On a 1 V/us ramp CSU injects about twice what MZ sinks, so the kick lasts as long as the
* ramp.
XCSU Z VRES sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XMSU PB Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMZ Z NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* ==== VREF ====
* VREF = 3 (VGS_svt - VGS_lvt), about 0.39 V. D1 is MN1. L1 and L3 run at a lower current
* density than their diodes, a small PTAT term. Bodies stay at VSS: the sizes include the
* body effect.
* Follower L1 and sink
XL1 VRES NB S1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Diode D2 and its feed
XMF2A F2 PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2B N2 PB F2 VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 N2 N2 S1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Follower L2 and sink
XL2 VRES N2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Diode D3 and its feed
XMF3A F3 PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3B N3 PB F3 VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 N3 N3 S2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Follower L3, wide to keep N3 low down to VRES = 0.9 V
XL3 VRES N3 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* VREF sink and capacitor
XMSVA VREF NB SV VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSVB SV NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Stack guard against VREF overshoot on a fast start (G21)
* The svt MHP is off at I_U and conducts only while the kick holds PB low; MHN mirrors it onto
* S1, S2 and VREF, so VREF rises from below. MHP w=10 l=2 and the 16-unit VREF sink MHSV
* limit the peak; a stronger MHP holds VREF low for longer after the kick.
XMHP NH PB VRES VRES sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMHN NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS1 S1 NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS2 S2 NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHSV VREF NH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==== DIVIDER ====
* Seventeen equal lvt diode units, each body on its own source in an isolated p-well, so the
* taps sit at k/17 of VRES.
* The comparator reads D6 (rising, 1.10 V) while STATE = 0 and D7 (falling, 0.95 V) once
* STATE = 1, both on the one chain, so a decision never waits for the divider to settle.
* A unit carries about 0.1 nA at ss_cold: on a ramp the 2 pF speed-up capacitors set the
* ratio, and every load on a node is balanced. A dummy p-well at VSS on each node, the same
* junction as the wells, balances each well's 30 fF to VRES over process.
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
* perimeter in um). The kit's model carries a series resistance that holds the time step near
* 1 ns on these floating nodes, and its resistor-free variant is a .model that the sign-off
* netlister cannot take inside the cell. The dummies use the same model as the wells so that
* the taps keep their ratio at every corner (H7, H8).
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
* Tap select
XMSWR IN STATEB D6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWF IN STATE D7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CIN balances the input gate load
XCIN VRES IN sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* ==== COMPARATOR ====
* lvt input pair, w=20 l=1, to keep the tail mirror saturated at ss_cold while VREF is low
XMIA1 D1C VREF TL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMIB1 O1 IN TL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* Load mirror, 112 um2 a side for offset
XMLA1 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA2 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA3 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLA4 D1C D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB1 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB2 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB3 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMLB4 O1 D1C VRES VRES sky130_fd_pr__pfet_01v8_lvt w=7 l=4 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Tail, 2 I_U, cut by PD
XMT1 TL NB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TL NB TS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTS TS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tail boost, 3 I_U while BSTC. MTBS sits above the units, so their sources stay at VSS and
* switching the boost does not pull charge out of NB (a switch at their foot dipped NB by 10 mV
* at ss_cold, which let the headroom replica toggle with the settle timer, H26).
XMTBS TL BSTC TB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB1 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB2 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB3 TB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* O1 high while PD
XMO1 O1 PDB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Second stage: a sixteenth of one load side against a quarter of the tail's half,
* which keeps the gate load on O1 small.
XMS2A O2 O1 VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1.75 l=4 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* O1 is shorted to D1C while RSTS, so after a fall reset the comparator decides from
* balance.
XMEQ O1 RSTSB D1C VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Second-stage sink, I_U/4
XMK1 O2 NB K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 K1 NB K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK3 K2 NB K3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 K3 NB KS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKS KS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Sink boost, I_U/2 while BSTC, its switch above the units as on the tail boost
XMKBS O2 BSTC KB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB1 KB NB KB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB2 KB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The natives hold O2 low against the off PMOS while the core is starved (below about
* 0.85 V at ff_hot). A few nA, about 1 mV of input offset.
XMOL1 O2 VSS OL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL2 OL1 VSS OL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL3 OL2 VSS OL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOL4 OL3 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O2 held low while RSTS
XMO3 O2 RSTS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O3 = NOT O2, Schmitt trigger
* O2 crosses slowly at I_U/4, and the switch's gate drive dents VRES just after PG moves. The
* trigger's hysteresis keeps that kick on O2 from turning the decision back.
XMI3P1 O3P O2 VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P2 O3 O2 O3P VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N1 O3N O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N2 O3 O2 O3N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3PF O3P O3 VSS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3NF O3N O3 VRES VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CMP = NOT O3
XMI4P CMP O3 VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4N CMP O3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== READY ====
* Bias-free VRES detector, about 0.8 V
XMDV DV VSS VRES VRES sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMDL1 DV VSS DL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL2 DL1 VSS DL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL3 DL2 VSS DL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL4 DL3 VSS DL4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL5 DL4 VSS DL5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL6 DL5 VSS DL6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL7 DL6 VSS DL7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDL8 DL7 VSS DL8 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DV latched once RDY is up: a dip that only takes PG down leaves RDY up, and RDY falls
* only where the logic stops driving it, about 0.3 V.
XMDLX DL8 RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DVB = NOT DV
XMI5P DVB DV VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5N DVB DV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HNR = NOR(HOK, RDY)
XMHNP1 HN1 HOK VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHNP2 HNR RDY HN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHNN1 HNR HOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHNN2 HNR RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RDYI = DV AND (HOK OR RDY)
XMR1P RN1 DVB VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2P RDYI HNR RN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1N RDYI DVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2N RDYI HNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RDY buffer
XMI7P RDYB RDYI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7N RDYB RDYI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI8P RDY RDYB VRES VRES sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8N RDY RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bias-free hold: below about 0.5 V natives at VGS = 0 keep RDY low, and CRL outweighs
* the drain junctions that lift it on a fast rise from 0 V. CRL is only 8 fF so that RDY follows
* VRES down through those junctions on a fall; a larger one is left charged near 0.2 V (H16).
XCRL RDY VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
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
* HX rises once a copy of the stack's top branch, through an svt PMOS whose source sits
* near N3, outruns I_U/4, so HOK follows the headroom that holds VREF, not VREF's level.
* Copy of MF3A, MF3B
XMHR1 HR1 PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHR2 HT PB HR1 VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica PMOS, gate at VSS. w=3: at w=2 the replica tripped on a 1 V/s fall at 0.950 V in an
* ss_cold sample whose comparator falls at 0.941 V, which cut its hysteresis to 98.9 mV; w=3
* passes the same current about 10 mV lower, with VREF 2.7% under its value at VRES = 1.3 V.
XMHL HX VSS HT HT sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Sink, I_U/4
XMHQ1 HX NB HS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ2 HS1 NB HS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ3 HS2 NB HS3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHQ4 HS3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* HX low during the kick
XMHZ HX Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A quarter mirror of the stack guard holds HX low while the guard conducts after a kick;
* a full mirror delays the wake at ff_hot.
XMHG1 HX NH HG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG2 HG1 NH HG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG3 HG2 NH HG3 VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHG4 HG3 NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* HX low below the level
XMHV HX LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HX low while the core is off (NV)
XMHC HX NV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HXI = NOT HX, lvt pull-up
XMIHP HXI HX VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIHN HXI HX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HXS = NOT HXI, Schmitt trigger, as on the level
XMHSP1 HXP HXI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSP2 HXS HXI HXP VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSN1 HXN HXI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSN2 HXS HXI HXN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSPF HXP HXS VSS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHSNF HXN HXS VRES VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HXB = NOT HXS
XMHBP HXB HXS VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBN HXB HXS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== CORE RUNNING ====
* NV is high while the core carries far less than I_U. On a slow rise the core can sit in a
* low-current state with VREF far under its value, which the ratiometric replica does not see.
* NV also turns on the slow-rise start MSS (below).
* Pull-up, eight natives at VGS = 0 or less: 8 nA at tt, 0.6 nA at ss_cold, 58 nA at ff_hot
XMNV1 VRES NV NV1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV2 NV1 NV NV2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV3 NV2 NV NV3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV4 NV3 NV NV4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV5 NV4 NV NV5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV6 NV5 NV NV6 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV7 NV6 NV NV7 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNV8 NV7 NV NV VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sink, eight NB units
XMNVS NV NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* HOK = NOR(HXB, LVB)
XMIK1P HK1 HXB VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK2P HOK LVB HK1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIK1N HOK HXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIK2N HOK LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== LEVEL ====
* Bias-free VRES level near 0.85 V, never latched: below it LVB clears STATE, pulls PG
* low and, with RDY up, empties VREF.
* w=8 l=1 against two sinks puts the trip near 0.90 V at ss_cold, under the comparator's
* fall (0.943 V), so the hysteresis is kept (H12). Two sinks keep it high enough to hold PG
* down on a 0.5 V/us fall.
XMLV LV VSS VRES VRES sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* Sink, two NB units
XMLQ LV NB LS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLQ2 LV NB LS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Two more units while LVB is high, so the level rises about 30 mV above its fall. MLH sits above
* them: on the trip LH (near VSS) shares charge with LV and LS is not disturbed.
XMLH LV LVB LH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLQ3 LH NB LS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLQ4 LH NB LS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Natives, for when the core is off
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
* Sink cut by PD
XMLS LS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVI = NOT LV, lvt pull-up, small gates
XMILP LVI LV VRES VRES sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMILN LVI LV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LVS = NOT LVI, Schmitt trigger
* LV hangs at its trip on a slow ramp. A trigger on LV itself kicks LV back through its gates, so
* it follows the plain inverter.
XMISP1 LVP LVI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMISP2 LVS LVI LVP VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMISN1 LVN LVI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMISN2 LVS LVI LVN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMISPF LVP LVS VSS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMISNF LVN LVS VRES VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LVB = NOT LVS
XMLBP LVB LVS VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLBN LVB LVS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VREF discharge, svt for low leakage
XMVE1 VREF LVB VE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVE2 VE RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VREF into F on fast falls
XMVF VREF VSS F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== FALL DETECTOR ====
* Bias-free, for falls too fast for the comparator. CF pulls F below VSS and MFD trips
* (about -0.35 V) on falls faster than about 0.6 V/us; RST then rises.
* Coupling capacitor
XCF VRES F sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* F return, about 0.7 us
XMFR1 F VRES FR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR2 FR1 VRES FR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR3 FR2 VRES FR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR4 FR3 VRES FR4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR5 FR4 VRES FR5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR6 FR5 VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Trip device and keeper
XMFD FX VSS F VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXK FX VSS VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RST = NOT FX
XMXIP RST FX VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXIN RST FX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTS = OR(RDYB, RST, LVB, HXB)
XMS1P SR1 RDYB VRES VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS2P SR2 RST SR1 VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS3P SR3 LVB SR2 VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS4P RSTSB HXB SR3 VRES sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS1N RSTSB RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2N RSTSB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3N RSTSB LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4N RSTSB HXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RSTS = NOT RSTSB
XXMSIP RSTS RSTSB VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXMSIN RSTS RSTSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== SETTLE TIMER ====
* About 2 us at I_U. PD, RDYB or HXB empties DLN at once; RST does not.
* PDB = NOT PD
XMI9P PDB PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI9N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Charge, half a unit PMOS copy
XMDLP DLP PB VRES VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLP2 DLS PB DLP VRES sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDLS DLN PD DLS VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Discharge switches
XMDLR DLN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLQ DLN RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDLH DLN HXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Timing capacitor
XCDL DLN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* DLB = NOT DLN, long gates
XMIAP DLB DLN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIAN DLB DLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN = NOR(DLB, PD), so that PD closes the latch before anything else moves
XMIE1P EN1 PD VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIE2P EN DLB EN1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIE1N EN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIE2N EN DLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* BSTC = NOR(EN, PD), comparator boost
XMC1P BC1 EN VRES VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2P BSTC PD BC1 VRES sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1N BSTC EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2N BSTC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENDS = NOT EN, delayed on EN's rise
* EN lets STATE follow CMP before ENDS lets PG follow STATE, so PG rises only on a decision
* taken while EN is up. ENDL falls through a two-unit NB sink, about 0.1 us.
XMED1 ENDL EN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMED2 ENDL EN EDX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMED3 EDX NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEI1P ENX ENDL VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEI1N ENX ENDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEI2P ENDS ENX VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEI2N ENDS ENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== DECISION LATCH ====
* STATE follows CMP while EN and holds otherwise, through PD as well, so the tap is kept.
* SN = NAND(EN, CMP)
XMSN1P SN EN VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN2P SN CMP VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN1N SN EN SNX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN2N SNX CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RN = NOT((EN AND O3) OR RSTS)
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
* PGI = NOR(STATEB, ENDS, PD, LVB)
XMQ1P Q1 STATEB VRES VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2P Q2 ENDS Q1 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3P Q3 PD Q2 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4P PGI LVB Q3 VRES sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1N PGI STATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2N PGI ENDS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ3N PGI PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ4N PGI LVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PG buffer
XMIBP PGB PGI VRES VRES sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBN PGB PGI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMICP PG PGB VRES VRES sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMICN PG PGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold capacitor, as on RDY
XCPL PG VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Fall reset into F, as the gates that drive PG are starved by then and CPL would hold
* PG up.
XMFP PG VSS F VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* LVB pulls PG low directly, as the gates that drive PG are weak at that VRES.
XMPV PG LVB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Natives, as on RDY
XMPL1 PG VSS PL1 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL2 PL1 VSS PL2 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL3 PL2 VSS PL3 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL4 PL3 VSS PL4 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL5 PL4 VSS PL5 VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPL6 PL5 VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==== SLOW-RISE START ====
* The kick CSU injects nothing on a slow rise, where the core's few nA take hundreds of us to
* charge NB. While NV reads the core as starved, MSS draws from PB, so the mirror feeds NB until
* the core passes NV's trip, and then MSS is off (NV near VSS): no static current. Four w=0.42
* l=8 units in series, a weak pull that starts the core on a 1 V/ms rise at ff_hot (NV falls at
* VRES = 0.71 V) without adding much to the kick on a fast one.
XMSS1 PB NV SS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSS2 SS1 NV SS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSS3 SS2 NV SS3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSS4 SS3 NV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ==== WIRE LOADS ====
* Estimated metal1 routing at 0.09 fF/um, until drawn
* Bias lines, 150 um
CwNB NB VSS 13.5f
CwPB PB VSS 13.5f
* VREF, 100 um
CwVREF VREF VSS 9f
* Control lines, 50 um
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
* Local, 20 um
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
* Local, 10 um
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
CwENDL ENDL VSS 0.9f
CwENX ENX VSS 0.9f
CwENDS ENDS VSS 0.9f
CwEDX EDX VSS 0.9f
CwO3P O3P VSS 0.9f
CwO3N O3N VSS 0.9f
CwLVI LVI VSS 0.9f
CwLVS LVS VSS 0.9f
CwLVP LVP VSS 0.9f
CwLVN LVN VSS 0.9f
CwLH LH VSS 0.9f
CwHXI HXI VSS 0.9f
CwHXS HXS VSS 0.9f
CwHXP HXP VSS 0.9f
CwHXN HXN VSS 0.9f
* NV, 50 um: the core check by the logic, its start device MSS by the core
CwNV NV VSS 4.5f
.ends sh_refpg
