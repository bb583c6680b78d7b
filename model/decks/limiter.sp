* model bench: sh_limiter with sh_refpg, VRES ramped slowly from 0.9 to 2.0 V

* Include
.include "${header}"
.include "${netlist}"

* Options
* Gear: with the trapezoidal rule the source current rang at power-good's rise at ss_cold
* (+-5 uA from step to step, VRES stepping back by up to 9 uV through the 1 ohm source).
.options method=gear

* Sources
* From 0 V with every node at 0 (uic), as at power-up: 0.9 V in 10 us, held 40 us while the
* reference starts, then up at 0.125 V/ms. The reference's divider settles over hundreds of
* microseconds: at 1 V/ms the current above the power-good threshold read up to 80 nA off.
Vsrc src 0 PWL(0 0 10u 0.9 50u 0.9 8850u 2.0)
Rsrc src VRES 1
Rpd PD 0 1k

* DUT
Xlim VRES VREF NB 0 sh_limiter
Xref VRES PD VREF NB PG RDY 0 sh_refpg

* Control
.control
set num_threads=1
save v(vres) i(vsrc)
tran 0.5u 8850u 0 1u uic
set wr_singlescale
set wr_vecnames
wrdata ${data} v(vres) i(vsrc)
.endc
.end
