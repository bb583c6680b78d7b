* restart: fast starts from 0 V and a dip to 0.4 V with RF off

* INCLUDE
.include "spice/sh_top.spice"
.include "spice/sh_mult.spice"
.include "spice/sh_limiter.spice"
.include "spice/sh_refpg.spice"
.include "spice/sh_switch.spice"

* PARAMETERS
* 5 kohm into the 20 pF reservoir lifts VRES to 1.0 V in about 0.07 us, faster than a 0 dBm start.
.param vhigh=2.0 rsrc=5k
* The dip comes 72 us after RF is back: VREF settles with a time constant near 10 us at tt after a
* start, and its value just before the dip is the one that the dip's error is taken against.
.param tfall=12u tback=17u tdip=89u tstop=102u
.param tsample={tdip-0.5u}

* SOURCES
* Start, fall to 0 V over 3 us, 2 us at 0 V, step back, then a dip to 0.4 V
Vsrc src 0 pwl(0 0 2n {vhigh} {tfall} {vhigh} {tfall+3u} 0 {tback} 0 {tback+2n} {vhigh}
+ {tdip} {vhigh} {tdip+1u} 0.4 {tdip+2u} 0.4 {tdip+3u} {vhigh})
Rsrc src VRES {rsrc}
Vpd PD 0 0

* DUT
Xdut 0 0 VRES VOUT PG RDY PD 0 sh_top
Cvout VOUT 0 10p
Rvout VOUT 0 1meg

* Bench logic (ideal)
* PG and RDY against VRES/2, read from VRES = 0.3 V because below it no logic runs
Bq q 0 V = (v(VRES) > 0.3 && v(PG) > 0.5*v(VRES)) ? 1 : 0
Br r 0 V = (v(VRES) > 0.3 && v(RDY) > 0.5*v(VRES)) ? 1 : 0
* RDY/VRES, whose lowest value after RF is back catches a RDY left high through the fall
Brq rq 0 V = v(VRES) > 1m ? v(RDY)/v(VRES) : 0
* VREF held from tsample on
Bvs 0 vs I = time < {tsample} ? 1e-6*(v(Xdut.VREF) - v(vs)) : 0
Cvs vs 0 1p
Rvs vs 0 1e15
* VREF error (%) while PG is high in the dip
Bvrerr vrerr 0 V = (time > {tdip} && v(q) > 0.5) ? 100*abs(v(Xdut.VREF)/v(vs) - 1) : 0

* CONTROL
* A 5 ns step at most: VRES crosses 0.3 to 0.5 V within 20 ns when RF returns, where RDY's
* leftover charge is read.
* Edges are counted per window (start, RF back, dip). A PG pulse is short if it falls within 1 us
* of its rise. The times below are literals and must follow tfall, tback, tdip and tstop.
.control
set num_threads=1
save v(VRES) v(PG) v(RDY) v(q) v(r) v(rq) v(vs) v(vrerr)
tran 1n 102u 0 5n uic

* MEASURES
meas tran vres_before_back_v find v(VRES) at=17u
meas tran vref_settled_v find v(vs) at=89u
meas tran vres_dip_min_v min v(VRES) from=89u to=102u
meas tran dip_vref_err_pct max v(vrerr) from=89u to=102u
let tv = time
let qv = v(q)
let rv = v(r)
let rqv = v(rq)
let vv = v(VRES)
let back_rdy_low = 1
let n = length(tv)
let edges = vector(9)*0
let trise = vector(3)*0
let dip_rdy_falls = 0
let i = 1
while i < n
  let w = 0
  if tv[i] ge 17u
    let w = 1
  end
  if tv[i] ge 89u
    let w = 2
  end
  if tv[i] ge 12u
    if tv[i] lt 17u
      let w = 3
    end
  end
  if w eq 1
    if edges[3] eq 0
      if vv[i] gt 0.3
        if rqv[i] lt back_rdy_low
          let back_rdy_low = rqv[i]
        end
      end
    end
  end
  if w eq 2
    if rv[i] lt 0.5
      if rv[i-1] gt 0.5
        let dip_rdy_falls = dip_rdy_falls + 1
      end
    end
  end
  if w lt 3
    if rv[i] gt 0.5
      if rv[i-1] lt 0.5
        let edges[3*w] = edges[3*w] + 1
      end
    end
    if qv[i] gt 0.5
      if qv[i-1] lt 0.5
        let edges[3*w+1] = edges[3*w+1] + 1
        let trise[w] = tv[i]
      end
    end
    if qv[i] lt 0.5
      if qv[i-1] gt 0.5
        if tv[i] - trise[w] lt 1u
          let edges[3*w+2] = edges[3*w+2] + 1
        end
      end
    end
  end
  let i = i + 1
end
let start_rdy_rises = edges[0]
let start_pg_rises = edges[1]
let start_pg_short = edges[2]
let back_rdy_rises = edges[3]
let back_pg_rises = edges[4]
let back_pg_short = edges[5]
let dip_pg_rises = edges[7]
let dip_pg_short = edges[8]
echo "start_rdy_rises = $&start_rdy_rises"
echo "start_pg_rises = $&start_pg_rises"
echo "start_pg_short = $&start_pg_short"
echo "back_rdy_low = $&back_rdy_low"
echo "back_rdy_rises = $&back_rdy_rises"
echo "back_pg_rises = $&back_pg_rises"
echo "back_pg_short = $&back_pg_short"
echo "dip_pg_rises = $&dip_pg_rises"
echo "dip_pg_short = $&dip_pg_short"
echo "dip_rdy_falls = $&dip_rdy_falls"
.endc
.end
