* startup: 0 dBm start from a preset VRES

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* OPTIONS
* KLU, as in wake_on; the CI of commit eec18ab gave peaks within 1 mV of the default
* solver's run of 012d018
.options klu

* PARAMETERS
.param f=433e6 pin_dbm=0 vpre=0
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
* From VRES = 0 the run covers the start-up clamp handing over to the OTA (1.6 us at ss_cold).
* tmax is 120 ps, as in wake_on: this bench judges the peak of VRES, not the conversion efficiency.
.param tstop={vpre < 0.5 ? 2.5u : 1.5u} tmax=120p

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
Vpd PD 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
.ic v(VRES)={vpre}
* Largest voltage across any multiplier device's terminals or wells
.func vd4(x, y, a, b) {max(max(abs(x-y), max(abs(x-a), abs(y-a))), max(abs(x-b), abs(y-b)))}
Bdev1 dev1 0 V = max(vd4(v(xdut.xmult.X1), v(xdut.xmult.Y1), 0, 0), vd4(v(xdut.xmult.X1), v(xdut.xmult.Y1), v(xdut.xmult.P1), v(xdut.xmult.Q1)))
Bdev2 dev2 0 V = max(vd4(v(xdut.xmult.X2), v(xdut.xmult.Y2), v(xdut.xmult.P1), v(xdut.xmult.Q1)), vd4(v(xdut.xmult.X2), v(xdut.xmult.Y2), v(xdut.xmult.P2), v(xdut.xmult.Q2)))
Bdev3 dev3 0 V = max(vd4(v(xdut.xmult.X3), v(xdut.xmult.Y3), v(xdut.xmult.P2), v(xdut.xmult.Q2)), vd4(v(xdut.xmult.X3), v(xdut.xmult.Y3), v(VRES), v(VRES)))
Bwell well 0 V = max(max(abs(v(VRES)-v(xdut.xmult.P1)), abs(v(VRES)-v(xdut.xmult.Q1))), max(max(abs(v(VRES)-v(xdut.xmult.P2)), abs(v(VRES)-v(xdut.xmult.Q2))), max(max(abs(v(xdut.xmult.P1)), abs(v(xdut.xmult.Q1))), max(abs(v(xdut.xmult.P2)), abs(v(xdut.xmult.Q2))))))
Bdev dev 0 V = max(max(v(dev1), v(dev2)), max(v(dev3), max(v(well), abs(v(VRES)))))

* CONTROL
.save v(VRES) v(dev)
.tran 0.1n {tstop} 0 {tmax}

* MEASURES
.meas tran vpeak_v max v(VRES) from=0 to={tstop}
.meas tran vdev_max_v max v(dev) from=0 to={tstop}
.meas tran vres_end_v avg v(VRES) from={tstop-10n} to={tstop}
.end
