* iq: supply current at VRES = 1.5 V with RF off and PD asserted

* INCLUDE
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* PARAMETERS
* The datasheet's current with PD low uses pd_on=0 and rvout=1e15, which leaves out the switched
* load's own current.
.param tstop=200u pd_on=1 rvout=1meg

* SOURCES
* Reservoir held at vdd, RF inputs at 0 V DC as the balun holds them
Vres VRES 0 {vdd}
Vpd PD 0 {pd_on*vdd}
Vrfp RFP 0 0
Vrfn RFN 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 {rvout}

* CONTROL
.save i(Vres) v(PG) v(VOUT)
.tran 10n {tstop} 0 100n

* MEASURES
* Mean over the last 20 us of the transient, after settling
.meas tran iq_na avg par('-i(Vres)*1e9') from={tstop-20u} to={tstop}
.meas tran pg_max_v max v(PG) from={tstop-20u} to={tstop}
.meas tran vout_max_v max v(VOUT) from={tstop-20u} to={tstop}
.end
