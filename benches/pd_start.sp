* pd_start: 0 dBm start from VRES = 0 with PD released during the rise

* INCLUDE
.include "benches/frontend.inc"
.include "benches/match.inc"
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* PARAMETERS
.param f=433e6 pin_dbm=0
.param pin_w={1e-3*pwr(10, pin_dbm/10)}
.param tpd=1u

* SOURCES
Xrf RFP RFN 0 sh_rf pin_w={pin_w} lser={lser_split} csh={csh_split} f={f}
* PD follows VRES while asserted, as the tag's logic on VRES would drive it.
Bpd PD 0 V = v(VRES)*min(1, max(0, ({tpd} + 10n - time)/10n))

* DUT
Xdut RFP RFN VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 1meg
.ic v(VRES)=0
Bpgr pgr 0 V = v(PG)/max(v(VRES), 0.1)
Brdr rdr 0 V = v(RDY)/max(v(VRES), 0.1)

* CONTROL
.control
set num_threads=1
save VRES VOUT pgr rdr
* PD released at 1 us. The step limit is 120 ps, as in wake_on: this bench judges VRES's peak,
* VOUT, PG and RDY, not the conversion efficiency.
tran 0.1n 2.2u 0 120p

* MEASURES
meas tran vpeak_v max v(VRES) from=0 to=2.2u
meas tran vout_pd_max_v max v(VOUT) from=0 to=1u
meas tran pg_pd_max max v(pgr) from=0 to=1u

* PG and RDY edges at VRES/2
let pgh = v(pgr) gt 0.5
let rdh = v(rdr) gt 0.5
let n = length(pgh)
let pgd = pgh[1,n-1] - pgh[0,n-2]
let rdd = rdh[1,n-1] - rdh[0,n-2]
let pg_rises = mean(pgd gt 0.5)*(n-1)
let pg_falls = mean(pgd lt -0.5)*(n-1)
let tv = time[1,n-1]
let pg_rises_pd = mean((pgd gt 0.5)*(tv lt 1u))*(n-1)
let rdy_rises = mean(rdd gt 0.5)*(n-1)
let rdy_falls = mean(rdd lt -0.5)*(n-1)
let pg_end = pgh[n-1]
echo "pg_rises = $&pg_rises"
echo "pg_falls = $&pg_falls"
echo "pg_rises_pd = $&pg_rises_pd"
echo "rdy_rises = $&rdy_rises"
echo "rdy_falls = $&rdy_falls"
echo "pg_end = $&pg_end"
.endc
.end
