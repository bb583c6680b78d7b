* vref: reference level over corners with VRES held

* INCLUDE
.include "spice/sh_refpg.spice"

* OPTIONS
.options method=gear reltol=1e-4

* PARAMETERS
.param vpg=1.1

* SOURCES
* Ramp to vpg and hold, then step to the 1.75 V clamp and hold
VRES vres 0 PWL(0 0 10u {vpg} 110u {vpg} 111u 1.75 211u 1.75)
VPD pd 0 0

* DUT
XDUT vres pd vref nb pg rdy 0 sh_refpg

* CONTROL
.control
set num_threads=1
save v(vref) v(nb)
tran 0.2u 211u uic

* MEASURES
* After 100 us of each hold
meas tran vref_pg_v find v(vref) at=110u
meas tran vref_clamp_v find v(vref) at=211u
meas tran nb_v find v(nb) at=110u
.endc
.end
