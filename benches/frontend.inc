* seriesharvester bench front end (outside the macro): the RF source, balun and L-match.
*
* sh_rf drives RFP/RFN of a multiplier:
*   - a 50 ohm source at 433 MHz whose amplitude a slow integrator (AGC) sets so that the
*     power delivered into the match holds at pin_w, because every row's input power is the
*     power delivered into the match. The loop's time constant tau is about 13 RF cycles, so the
*     2f ripple of the instantaneous power moves the amplitude by about 0.3%; its integral
*     action holds the mean delivered power at pin_w, which each bench measures and prints
*     over its window (pin_dbm, pin_err_db);
*   - an ideal 1:1 balun whose centre tap is VSS: it holds RFP and RFN at 0 V DC through the
*     series inductors;
*   - a differential low-pass L-match: a series inductor in each line with Q = 30 at 433 MHz
*     (a series resistor of 2 pi f L / 30) and an ideal shunt capacitor across RFP-RFN.
*     The values are tuned once at tt, -6 dBm, 39 kohm for each multiplier by
*     tools/tune_match.py (make match) and kept in match.inc, with the run that tuned them.
* Nodes for the benches: xrf.pw (instantaneous delivered power, in V = W) and xrf.amp_v (the
* source amplitude, V).
* RF is on from time 0.

.subckt sh_rf RFP RFN VSS params: pin_w=251e-6 lser=60n csh=0.6p f=433e6 tau=30n
.param a0 = {sqrt(8*50*pin_w)}
.param kagc = {1e-9*a0/(2*pin_w*tau)}
* Source: amplitude a0 + v(da), the AGC's correction.
Bsrc src VSS V = (a0 + v(da)) * sin(6.283185307179586*f*time)
Rsrc src mid 50
Vpm mid pri 0
Hps isense VSS Vpm 1
Bpw pw VSS V = v(pri)*v(isense)
Bamp amp_v VSS V = a0 + v(da)
* AGC integrator: 1 nF, current kagc*(pin_w - p), off at the operating point (time = 0) so that
* it starts from 0; 1 Gohm gives the node a DC path.
Bagc VSS da I = time > 0 ? kagc*(pin_w - v(pw)) : 0
Cagc da VSS 1n
Ragc da VSS 1g
* Ideal 1:1 balun, centre tap at VSS.
Ep bp VSS pri VSS 0.5
En bn VSS pri VSS -0.5
Vsp bp lp 0
Vsn bn ln 0
Fp pri VSS Vsp 0.5
Fn pri VSS Vsn -0.5
* L-match: series L with Q = 30 in each line, shunt C across the lines.
Lp lp lp2 {lser}
Rlp lp2 RFP {6.283185307179586*f*lser/30}
Ln ln ln2 {lser}
Rln ln2 RFN {6.283185307179586*f*lser/30}
Csh RFP RFN {csh}
.ends sh_rf
