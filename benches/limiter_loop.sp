* limiter_loop: sh_limiter loop gain by Tian's probe

* INCLUDE
* Copy of sh_limiter with VLG in series with the shunt gate and ILG into G
* Edit the copy with the cell, because tests/test_limiter_probe.py holds them equal.
.include "benches/sh_limiter_probe.spice"
.include "spice/sh_refpg.spice"

* OPTIONS
.option gmin=1e-15 reltol=1e-4 abstol=1e-15

* PARAMETERS
.param cres=20p

* SOURCES
* Reference of each copy with PD tied to its VRES, so that the operating point has one solution
Vm1 vres1 vrr1 0
Xref1 vrr1 vrr1 vref1 nb1 pg1 rdy1 0 sh_refpg
Vm2 vres2 vrr2 0
Xref2 vrr2 vrr2 vref2 nb2 pg2 rdy2 0 sh_refpg
* Multiplier as a Norton source, and the reservoir
* RN is AC-coupled through 1 F, so the shunt carries I_clamp at DC while the loop sees RN.
IN1 0 vres1 dc 1u
RN1 vres1 rb1 10meg
CB1 rb1 0 1
CRES1 vres1 0 {cres}
IN2 0 vres2 dc 1u
RN2 vres2 rb2 10meg
CB2 rb2 0 1
CRES2 vres2 0 {cres}

* DUT
* Operating points start near the clamp, because from VRES = 0 the reference can settle unstarted.
.nodeset v(vres1)=1.7 v(vres2)=1.7 v(vref1)=0.4 v(vref2)=0.4 v(nb1)=0.55 v(nb2)=0.55 v(x1.g)=0.5 v(x2.g)=0.5
* Latch and start-up clamp released
.nodeset v(x1.en)=0 v(x2.en)=0 v(x1.enb)=1.7 v(x2.enb)=1.7 v(x1.hold)=0 v(x2.hold)=0 v(x1.r2)=0 v(x2.r2)=0
X1 vres1 vref1 nb1 0 sh_limiter_probe lgv=1 lgi=0
X2 vres2 vref2 nb2 0 sh_limiter_probe lgv=0 lgi=1

* CONTROL
* Copy 1 takes the voltage injection and copy 2 the current injection, combined by Tian's
* formula. The Norton current adds what the reference draws, found in four passes.
.control
set num_threads=1
set pmw = 1000
set vc200u = 0
set vc1u = 0
foreach rn 2e3 1e4 10e6
  foreach ic 1e-6 1e-5 5e-5 1e-4 2e-4 5e-4
    alter rn1 = $rn
    alter rn2 = $rn
    let isrc = $ic + 1e-6
    let pass = 0
    while pass < 4
      alter in1 dc = isrc
      alter in2 dc = isrc
      op
      let isrc = $ic + i(vm1)
      let pass = pass + 1
    end
    let vres_op = v(vres1)
    let vrf = v(vref1)
    set vrfs = "$&vrf"
    let irf = i(vm1)
    set irfs = "$&irf"
    set vop = "$&vres_op"
    if $rn = 10e6
      if $ic = 2e-4
        set vc200u = "$&vres_op"
      end
      if $ic = 1e-6
        set vc1u = "$&vres_op"
      end
    end
    ac dec 20 1 1e10
    let tv = -v(x1.g)/v(x1.gs)
    let ilp = i(v.x2.vlg)
    let ti = (1 - ilp)/ilp
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tm = abs(tl)
    let tp = cph(tl)*180/pi
    let np = length(tm)
    let pmc = 1000
    let k = 1
    while k < np
      if tm[k-1] >= 1
        if tm[k] < 1
          let fr = (ln(tm[k-1]))/(ln(tm[k-1]) - ln(tm[k]))
          let phc = tp[k-1] + fr*(tp[k] - tp[k-1])
          let pmk = 180 + phc
          if pmk < pmc
            let pmc = pmk
          end
        end
      end
      let k = k + 1
    end
* A case whose |T| never reaches 1 is stable and reads PM = 180.
    if pmc = 1000
      let pmc = 180
    end
    let tdc = tm[0]
    echo "case rn=$rn ic=$ic vres=$vop vref=$vrfs iref=$irfs t0=$&tdc pm=$&pmc"
    let pw = $pmw
    if pmc < pw
      set pmw = "$&pmc"
    end
  end
end
echo "pm_deg = $pmw"
echo "vclamp_200ua_v = $vc200u"
echo "vclamp_1ua_v = $vc1u"
.endc

.end
