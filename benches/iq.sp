* iq: current drawn from the reservoir held at 1.5 V, RF off, PD asserted (row iq)
* VRES is held by an ideal source at {vdd}; RF off: RFP and RFN at 0 V DC, as the balun holds
* them; PD driven to VRES. Everything counts: multiplier reverse leakage, limiter, reference,
* comparator at its leakage floor, switch driver and the 20 pF reservoir's leakage. The current
* is taken from a transient after settling (the mean over its last 20 us), not from .op.
* The datasheet's current with PD low runs it with pd_on=0 and VOUT unloaded (rvout=1e15), so
* that the switched load's own current is left out.

* Include
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* Parameters
.param tstop=200u pd_on=1 rvout=1meg

* Sources
Vres VRES 0 {vdd}
Vpd PD 0 {pd_on*vdd}
Vrfp RFP 0 0
Vrfn RFN 0 0

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 {rvout}

* Control
.save i(Vres) v(PG) v(VOUT)
.tran 10n {tstop} 0 100n

* Measures
.meas tran iq_na avg par('-i(Vres)*1e9') from={tstop-20u} to={tstop}
.meas tran pg_max_v max v(PG) from={tstop-20u} to={tstop}
.meas tran vout_max_v max v(VOUT) from={tstop-20u} to={tstop}
.end
