* pd: the phase detector bench (specification, "How each row is measured", pd; design review DR5)
*
* The detector as placed in the loop. Each input is driven by a source through one delay
* stage of the line (dstage, band 3 = b2 b1 b0 = 011, biased by dlbias at vctrl = 0.60 V), so
* it has the line's own edge shape; each pd input node carries what it carries in the loop:
* the next stage's input (for ref = tap0 the line's stage 1, for dly = tap8 the dummy stage),
* two tload and a cparasitic of 12 fF. The pd outputs are loaded as the pump's inputs, 5 fF.
* pd has its own supply (vpd) so that its power can be read.
*
* Four conditions, one transient each (alterparam + reset): 150 MHz and 75 MHz at 50 % duty,
* 150 MHz at 40 % and 60 %. In each: two warm-up cycles, then one offset a cycle,
* +2000 +1000 +500 +200 +100 +50 +20 +10 +5 +2 -2 -5 ... -2000 ps (positive: ref first,
* dly later), with one settling cycle at -2000 ps before the last case. The offsets walk down and up in small ratios so that the driving stage's
* memory of the previous cycle moves the offset at the pins by little; the offset actually
* seen at the pd pins is measured (VDD/2 crossings) and printed as offset_err_max_pct.
*
* Figures (times at VDD/2; T the period):
*  wrong_decisions   cases (of 80) where at the sampling time ts (later input's rise + T/4)
*                    the right output is not high or the wrong one is, or where the wrong
*                    output crossed VDD/2 at any time between the later rise and ts.
*                    ref first -> dn, dly first -> up.
*  width_min_pct, width_max_pct   the winner's pulse, rise to fall at VDD/2 on the 5 fF
*                    pump-input load, over the two 50 % duty sweeps, in % of T.
*  reset_release_margin_ps   min over all 80 cases of t(D falls) - t(x falls). nr =
*                    xpd.nr is the latches' active-low reset (released = high); its release
*                    reaches the winning latch when that latch's node x (xpd.xa for the ref
*                    side / dn, xpd.xb for the dly side / up) has discharged, which arms the
*                    latch; D = xpd.da or xpd.ddl, the latch's data input, whose fall is the
*                    set. x must be down before D falls, or the pulse is lost (DR5). Taking
*                    x rather than nr itself also counts the latch's own arming delay.
*  lost_resets       cases whose winning latch was not re-armed (x down) before its set:
*                    the reset was lost between the cycles or released too late.
*  reset_assert_margin_ps    min over all 80 cases of [t(nr falls) - later input's fall]
*                    - [t(D falls) - earlier input's rise]: how far the reset's assertion
*                    delay exceeds the set delay (it sets the pulse's excess over d*T).
*  loser_peak_mv     the highest the losing output got between the later rise and ts.
*  offset_err_max_pct largest |measured pin offset - nominal| in % of nominal (source fidelity).
*  power_uw          mean power of pd from its own supply, 150 MHz, 50 % duty.
*  in_rise_ps, in_fall_ps   10-90 % edge times at the ref pin, 150 MHz (the edge shape);
*  in_duty_pct       the ref pin's duty at VDD/2, 150 MHz, 50 % at the source.
* A measure that fails leaves its sentinel; such a case is counted in nfail, an error is
* echoed and the figures that would depend on it are not printed.

.param tp=6.6667n dt=0.5 tr=300p
vsup vdd 0 {vdd}
vpd  vdp 0 {vdd}
vc   vctrl 0 0.6
vb0  b0 0 {vdd}
vb1  b1 0 {vdd}
vb2  b2 0 0
Xbias vctrl vcn vcp vdd 0 dlbias

* sources: ref regular, dly with one offset a cycle (nominal edges, ramp tr, VDD/2 width dt*tp)
Vsr sr 0 PULSE(0 {vdd} {2*tp} {tr} {tr} {dt*tp-tr} {tp})
Vsd sd 0 PWL(0 0
+ {2*tp+2000e-12} 0 {2*tp+2000e-12+tr} {vdd} {(2+dt)*tp+2000e-12} {vdd} {(2+dt)*tp+2000e-12+tr} 0   $ cycle 2, warm-up
+ {3*tp+2000e-12} 0 {3*tp+2000e-12+tr} {vdd} {(3+dt)*tp+2000e-12} {vdd} {(3+dt)*tp+2000e-12+tr} 0   $ cycle 3, warm-up
+ {4*tp+2000e-12} 0 {4*tp+2000e-12+tr} {vdd} {(4+dt)*tp+2000e-12} {vdd} {(4+dt)*tp+2000e-12+tr} 0   $ cycle 4, case 0
+ {5*tp+1000e-12} 0 {5*tp+1000e-12+tr} {vdd} {(5+dt)*tp+1000e-12} {vdd} {(5+dt)*tp+1000e-12+tr} 0   $ cycle 5, case 1
+ {6*tp+500e-12} 0 {6*tp+500e-12+tr} {vdd} {(6+dt)*tp+500e-12} {vdd} {(6+dt)*tp+500e-12+tr} 0   $ cycle 6, case 2
+ {7*tp+200e-12} 0 {7*tp+200e-12+tr} {vdd} {(7+dt)*tp+200e-12} {vdd} {(7+dt)*tp+200e-12+tr} 0   $ cycle 7, case 3
+ {8*tp+100e-12} 0 {8*tp+100e-12+tr} {vdd} {(8+dt)*tp+100e-12} {vdd} {(8+dt)*tp+100e-12+tr} 0   $ cycle 8, case 4
+ {9*tp+50e-12} 0 {9*tp+50e-12+tr} {vdd} {(9+dt)*tp+50e-12} {vdd} {(9+dt)*tp+50e-12+tr} 0   $ cycle 9, case 5
+ {10*tp+20e-12} 0 {10*tp+20e-12+tr} {vdd} {(10+dt)*tp+20e-12} {vdd} {(10+dt)*tp+20e-12+tr} 0   $ cycle 10, case 6
+ {11*tp+10e-12} 0 {11*tp+10e-12+tr} {vdd} {(11+dt)*tp+10e-12} {vdd} {(11+dt)*tp+10e-12+tr} 0   $ cycle 11, case 7
+ {12*tp+5e-12} 0 {12*tp+5e-12+tr} {vdd} {(12+dt)*tp+5e-12} {vdd} {(12+dt)*tp+5e-12+tr} 0   $ cycle 12, case 8
+ {13*tp+2e-12} 0 {13*tp+2e-12+tr} {vdd} {(13+dt)*tp+2e-12} {vdd} {(13+dt)*tp+2e-12+tr} 0   $ cycle 13, case 9
+ {14*tp-2e-12} 0 {14*tp-2e-12+tr} {vdd} {(14+dt)*tp-2e-12} {vdd} {(14+dt)*tp-2e-12+tr} 0   $ cycle 14, case 10
+ {15*tp-5e-12} 0 {15*tp-5e-12+tr} {vdd} {(15+dt)*tp-5e-12} {vdd} {(15+dt)*tp-5e-12+tr} 0   $ cycle 15, case 11
+ {16*tp-10e-12} 0 {16*tp-10e-12+tr} {vdd} {(16+dt)*tp-10e-12} {vdd} {(16+dt)*tp-10e-12+tr} 0   $ cycle 16, case 12
+ {17*tp-20e-12} 0 {17*tp-20e-12+tr} {vdd} {(17+dt)*tp-20e-12} {vdd} {(17+dt)*tp-20e-12+tr} 0   $ cycle 17, case 13
+ {18*tp-50e-12} 0 {18*tp-50e-12+tr} {vdd} {(18+dt)*tp-50e-12} {vdd} {(18+dt)*tp-50e-12+tr} 0   $ cycle 18, case 14
+ {19*tp-100e-12} 0 {19*tp-100e-12+tr} {vdd} {(19+dt)*tp-100e-12} {vdd} {(19+dt)*tp-100e-12+tr} 0   $ cycle 19, case 15
+ {20*tp-200e-12} 0 {20*tp-200e-12+tr} {vdd} {(20+dt)*tp-200e-12} {vdd} {(20+dt)*tp-200e-12+tr} 0   $ cycle 20, case 16
+ {21*tp-500e-12} 0 {21*tp-500e-12+tr} {vdd} {(21+dt)*tp-500e-12} {vdd} {(21+dt)*tp-500e-12+tr} 0   $ cycle 21, case 17
+ {22*tp-1000e-12} 0 {22*tp-1000e-12+tr} {vdd} {(22+dt)*tp-1000e-12} {vdd} {(22+dt)*tp-1000e-12+tr} 0   $ cycle 22, case 18
+ {23*tp-2000e-12} 0 {23*tp-2000e-12+tr} {vdd} {(23+dt)*tp-2000e-12} {vdd} {(23+dt)*tp-2000e-12+tr} 0   $ cycle 23, settle, as case 19
+ {24*tp-2000e-12} 0 {24*tp-2000e-12+tr} {vdd} {(24+dt)*tp-2000e-12} {vdd} {(24+dt)*tp-2000e-12+tr} 0   $ cycle 24, case 19
+ )

* the line's stages: driver of each pd input, and the stage after it
Xdr sr  ref vcn vcp b0 b1 b2 vdd 0 dstage   $ stage 0 -> tap0
Xdd sd  dly vcn vcp b0 b1 b2 vdd 0 dstage   $ stage 8 -> tap8
Xnr ref t1  vcn vcp b0 b1 b2 vdd 0 dstage   $ stage 1 on tap0
Xnd dly t9  vcn vcp b0 b1 b2 vdd 0 dstage   $ dummy stage on tap8
Xlr1 ref vdd 0 tload
Xlr2 ref vdd 0 tload
Xld1 dly vdd 0 tload
Xld2 dly vdd 0 tload
Xwr ref 0 cparasitic c=12f
Xwd dly 0 cparasitic c=12f

Xpd ref dly up dn vdp 0 pd
Cup up 0 5f
Cdn dn 0 5f

.option method=trap reltol=1e-4
.control
set num_threads=1
let vv = @vsup[dc]
let vh = vv/2
let tmx = 20e-12
* offset magnitudes, case k < 10: +mags[k] (ref first); k >= 10: -mags[19-k] (dly first)
compose mags values 2000e-12 1000e-12 500e-12 200e-12 100e-12 50e-12 20e-12 10e-12 5e-12 2e-12
compose ctp values 6.6667e-9 13.3333e-9 6.6667e-9 6.6667e-9
compose cdt values 0.5 0.5 0.4 0.6
let nwrong = 0
let nfail = 0
let wmin = 1e3
let wmax = -1e3
let relm = 1
let astm = 1
let lpeak = 0
let oerr = 0
let nlost = 0
let dutyi = -1
let pwr = 0
let risei = 0
let falli = 0
let c = 0
while c < 4
  let tpc = ctp[c]
  let dtc = cdt[c]
  alterparam tp = $&tpc
  alterparam dt = $&dtc
  reset
  let tstop = 25.3*tpc
  tran 2e-12 $&tstop 0 $&tmx
  if c = 0
    let t0 = 2*tpc
    let pwr = -1
    meas tran ipd avg i(vpd) from=$&t0 to=$&tstop
    let pwr = -ipd*vv
    let tq = 4*tpc
    let vlo = 0.1*vv
    let vhi = 0.9*vv
    let risei = -1
    meas tran r10 when v(ref)=$&vlo rise=1 from=$&tq
    meas tran r90 when v(ref)=$&vhi rise=1 from=$&tq
    let risei = r90 - r10
    let falli = -1
    meas tran f90 when v(ref)=$&vhi fall=1 from=$&tq
    meas tran f10 when v(ref)=$&vlo fall=1 from=$&tq
    let falli = f10 - f90
    meas tran tdr when v(ref)=$&vh rise=1 from=$&tq
    meas tran tdf when v(ref)=$&vh fall=1 from=$&tdr
    let dutyi = (tdf - tdr)/tpc*100
  end
  let k = 0
  while k < 20
    let ok = 1
    if k < 10
      let ofs = mags[k]
    else
      let kk = 19 - k
      let ofs = -mags[kk]
    end
    let tc = (k + 2 + 2)*tpc
    if k = 19
      let tc = tc + tpc
    end
    let w0 = tc - 0.45*tpc
    let wp = w0 - tpc
    * pin edges of this cycle and the previous one
    let tr_r = -1
    let tr_d = -1
    meas tran tr_r when v(ref)=$&vh rise=1 from=$&w0
    meas tran tr_d when v(dly)=$&vh rise=1 from=$&w0
    let tf_r = -1
    let tf_d = -1
    meas tran tf_r when v(ref)=$&vh fall=1 from=$&tr_r
    meas tran tf_d when v(dly)=$&vh fall=1 from=$&tr_d
    let pr_r = -1
    let pr_d = -1
    meas tran pr_r when v(ref)=$&vh rise=1 from=$&wp
    meas tran pr_d when v(dly)=$&vh rise=1 from=$&wp
    let pf_r = -1
    let pf_d = -1
    meas tran pf_r when v(ref)=$&vh fall=1 from=$&pr_r
    meas tran pf_d when v(dly)=$&vh fall=1 from=$&pr_d
    if (tr_r < 0) | (tr_d < 0) | (tf_r < 0) | (tf_d < 0) | (pr_r < 0) | (pr_d < 0) | (pf_r < 0) | (pf_d < 0)
      let ok = 0
    end
    let tearly = tr_r
    let tlate = tr_d
    if tr_d < tr_r
      let tearly = tr_d
      let tlate = tr_r
    end
    let flate = tf_r
    if tf_d > tf_r
      let flate = tf_d
    end
    let pflate = pf_r
    if pf_d > pf_r
      let pflate = pf_d
    end
    let e = abs(tr_d - tr_r - ofs)/abs(ofs)*100
    if e > oerr
      let oerr = e
    end
    * decision: sample both outputs at ts, loser's peak from the later rise to ts
    let ts = tlate + 0.25*tpc
    let vu = -1
    let vd = -1
    meas tran vu find v(up) at=$&ts
    meas tran vd find v(dn) at=$&ts
    let pu = -1
    let pdn = -1
    meas tran pu max v(up) from=$&tlate to=$&ts
    meas tran pdn max v(dn) from=$&tlate to=$&ts
    if (vu < -0.5) | (vd < -0.5) | (pu < -0.5) | (pdn < -0.5)
      let ok = 0
    end
    if ofs > 0
      let right = vd
      let wrong = vu
      let wpeak = pu
    else
      let right = vu
      let wrong = vd
      let wpeak = pdn
    end
    if (right < vh) | (wrong > vh) | (wpeak > vh)
      let nwrong = nwrong + 1
      echo "pd: wrong decision, condition $&c case $&k offset $&ofs up $&vu dn $&vd"
    end
    if wpeak > lpeak
      let lpeak = wpeak
    end
    * reset margins against the winning latch's set (D falling)
    let tnrf = -1
    meas tran tnrf when v(xpd.nr)=$&vh fall=1 from=$&pflate
    let trel = -1
    let tset = -1
    if ofs > 0
      meas tran trel when v(xpd.xa)=$&vh fall=1 from=$&tnrf
      meas tran tset when v(xpd.da)=$&vh fall=1 from=$&pflate
    else
      meas tran trel when v(xpd.xb)=$&vh fall=1 from=$&tnrf
      meas tran tset when v(xpd.ddl)=$&vh fall=1 from=$&pflate
    end
    let tast = -1
    meas tran tast when v(xpd.nr)=$&vh fall=1 from=$&flate
    if (tnrf < 0) | (trel < 0) | (tset < 0) | (tast < 0)
      let ok = 0
    else
      let m1 = tset - trel
      if m1 < 0
        let nlost = nlost + 1
        echo "pd: latch not armed before its set, condition $&c case $&k"
      end
      let m2 = (tast - flate) - (tset - tearly)
      let pe = (tr_d - tr_r)*1e12
      let p1 = m1*1e12
      let p2 = m2*1e12
      let p3 = (tset - tearly)*1e12
      let p4 = (tnrf - pflate)*1e12
      let p5 = (trel - tnrf)*1e12
      echo "pd: condition $&c case $&k pin offset $&pe ps set $&p3 release margin $&p1 assert margin $&p2 reset low from $&p4 for $&p5 ps"
      if m1 < relm
        let relm = m1
      end
      if m2 < astm
        let astm = m2
      end
    end
    * pulse width on the pump-input load (50 % duty sweeps)
    if dtc = 0.5
      let wr = -1
      let wf = -1
      if ofs > 0
        meas tran wr when v(dn)=$&vh rise=1 from=$&tearly
        meas tran wf when v(dn)=$&vh fall=1 from=$&wr
      else
        meas tran wr when v(up)=$&vh rise=1 from=$&tearly
        meas tran wf when v(up)=$&vh fall=1 from=$&wr
      end
      if (wr < 0) | (wf < 0)
        let ok = 0
      else
        let w = (wf - wr)/tpc*100
        echo "pd: condition $&c case $&k width $&w % of T"
        if w < wmin
          let wmin = w
        end
        if w > wmax
          let wmax = w
        end
      end
    end
    if ok = 0
      let nfail = nfail + 1
      echo "pd: ERROR a measure failed, condition $&c case $&k"
    end
    let k = k + 1
  end
  let c = c + 1
end
if nfail = 0
  echo "wrong_decisions = $&nwrong"
  let wminp = wmin
  let wmaxp = wmax
  echo "width_min_pct = $&wminp"
  echo "width_max_pct = $&wmaxp"
  let a1 = relm*1e12
  let a2 = astm*1e12
  echo "reset_release_margin_ps = $&a1"
  echo "lost_resets = $&nlost"
  echo "reset_assert_margin_ps = $&a2"
  let a3 = lpeak*1e3
  echo "loser_peak_mv = $&a3"
  echo "offset_err_max_pct = $&oerr"
  let a5 = pwr*1e6
  echo "power_uw = $&a5"
  let a6 = risei*1e12
  let a7 = falli*1e12
  echo "in_rise_ps = $&a6"
  echo "in_fall_ps = $&a7"
  echo "in_duty_pct = $&dutyi"
else
  echo "pd: ERROR $&nfail cases with failed measures: no figures printed"
end
.endc
.end
