* frontend: RF source, balun and L-match of the benches

* The source amplitude is servoed by an integrator (AGC, tau about 13 RF cycles) so that the mean
* power delivered into the match holds at pin_w.
.subckt sh_rf RFP RFN VSS params: pin_w=251e-6 lser=60n csh=0.6p f=433e6 tau=30n
.param a0 = {sqrt(8*50*pin_w)}
.param kagc = {1e-9*a0/(2*pin_w*tau)}
* 50 ohm source, amplitude a0 plus the AGC correction
Bsrc src VSS V = (a0 + v(da)) * sin(6.283185307179586*f*time)
Rsrc src mid 50
Vpm mid pri 0
Hps isense VSS Vpm 1
* Delivered power (xrf.pw, V = W) and source amplitude (xrf.amp_v)
Bpw pw VSS V = v(pri)*v(isense)
Bamp amp_v VSS V = a0 + v(da)
* AGC integrator. Its current is zero at the operating point so that it starts from 0, and 1 Gohm
* gives the node a DC path.
Bagc VSS da I = time > 0 ? kagc*(pin_w - v(pw)) : 0
Cagc da VSS 1n
Ragc da VSS 1g
* Ideal 1:1 balun, centre tap at VSS
Ep bp VSS pri VSS 0.5
En bn VSS pri VSS -0.5
Vsp bp lp 0
Vsn bn ln 0
Fp pri VSS Vsp 0.5
Fn pri VSS Vsn -0.5
* L-match, series L with Q = 30 in each line and shunt C
Lp lp lp2 {lser}
Rlp lp2 RFP {6.283185307179586*f*lser/30}
Ln ln ln2 {lser}
Rln ln2 RFN {6.283185307179586*f*lser/30}
Csh RFP RFN {csh}
.ends sh_rf
