* pd bench
.param tp=6.6667n dt=0.5 vc=0.6 bv0=0 bv1=0 bv2=0 sw=1 ofs=0 sk=0
.param t0=0.2n tr=1n levels=1

* supplies, control voltage and band
vsup vdd 0 {vdd}
vpd  vdp 0 {vdd}
vc   vctrl 0 {vc}
vb0  b0 0 {bv0*vdd}
vb1  b1 0 {bv1*vdd}
vb2  b2 0 {bv2*vdd}
Xbias vctrl vcn vcp vdd 0 dlbias

* bias levels, in the first operating point only
* Nothing else is tied to them, so the transients leave the block out to save its device
* evaluations at every time step.
.if (levels == 1)
Xlevels ibias v_fast v_mid v_slow vdd 0 ibias
.endif

* offset of the dly source in each cycle
* The sweep (sw = 1) moves the offset in small ratios from one cycle to the next, with settling
* cycles after the large steps, so the driving stage's memory of the previous cycle moves the
* offset at the pins by little. With sw = 0 every cycle takes ofs. sk cancels the skew that the
* two taps' unequal loads add at the pins.
.param o0 = {sw*2000e-12+(1-sw)*ofs+sk}
.param o1 = {sw*2000e-12+(1-sw)*ofs+sk}
.param o2 = {sw*1000e-12+(1-sw)*ofs+sk}
.param o3 = {sw*500e-12+(1-sw)*ofs+sk}
.param o4 = {sw*200e-12+(1-sw)*ofs+sk}
.param o5 = {sw*100e-12+(1-sw)*ofs+sk}
.param o6 = {sw*50e-12+(1-sw)*ofs+sk}
.param o7 = {sw*20e-12+(1-sw)*ofs+sk}
.param o8 = {sw*10e-12+(1-sw)*ofs+sk}
.param o9 = {sw*5e-12+(1-sw)*ofs+sk}
.param o10 = {sw*2e-12+(1-sw)*ofs+sk}
.param o11 = {sw*-2e-12+(1-sw)*ofs+sk}
.param o12 = {sw*-5e-12+(1-sw)*ofs+sk}
.param o13 = {sw*-10e-12+(1-sw)*ofs+sk}
.param o14 = {sw*-20e-12+(1-sw)*ofs+sk}
.param o15 = {sw*-50e-12+(1-sw)*ofs+sk}
.param o16 = {sw*-100e-12+(1-sw)*ofs+sk}
.param o17 = {sw*-200e-12+(1-sw)*ofs+sk}
.param o18 = {sw*-500e-12+(1-sw)*ofs+sk}
.param o19 = {sw*-1000e-12+(1-sw)*ofs+sk}
.param o20 = {sw*-2000e-12+(1-sw)*ofs+sk}
.param o21 = {sw*-2000e-12+(1-sw)*ofs+sk}
.param o22 = {sw*-1e-12+(1-sw)*ofs+sk}
.param o23 = {sw*-1e-12+(1-sw)*ofs+sk}
.param o24 = {sw*-1e-12+(1-sw)*ofs+sk}
.param o25 = {sw*-0.5e-12+(1-sw)*ofs+sk}
.param o26 = {sw*-0.2e-12+(1-sw)*ofs+sk}
.param o27 = {sw*-0.1e-12+(1-sw)*ofs+sk}
.param o28 = {sw*0.1e-12+(1-sw)*ofs+sk}
.param o29 = {sw*0.2e-12+(1-sw)*ofs+sk}
.param o30 = {sw*0.5e-12+(1-sw)*ofs+sk}
.param o31 = {sw*1e-12+(1-sw)*ofs+sk}

* sources with 1 ns edges behind 1 kOhm
Vsr srcr 0 PULSE(0 {vdd} {t0} {tr} {tr} {dt*tp-tr} {tp})
Rsr srcr sr 1k
Vsd srcd 0 PWL(0 0
+ {t0+0*tp+o0} 0 {t0+0*tp+o0+tr} {vdd} {t0+(0+dt)*tp+o0} {vdd} {t0+(0+dt)*tp+o0+tr} 0
+ {t0+1*tp+o1} 0 {t0+1*tp+o1+tr} {vdd} {t0+(1+dt)*tp+o1} {vdd} {t0+(1+dt)*tp+o1+tr} 0
+ {t0+2*tp+o2} 0 {t0+2*tp+o2+tr} {vdd} {t0+(2+dt)*tp+o2} {vdd} {t0+(2+dt)*tp+o2+tr} 0
+ {t0+3*tp+o3} 0 {t0+3*tp+o3+tr} {vdd} {t0+(3+dt)*tp+o3} {vdd} {t0+(3+dt)*tp+o3+tr} 0
+ {t0+4*tp+o4} 0 {t0+4*tp+o4+tr} {vdd} {t0+(4+dt)*tp+o4} {vdd} {t0+(4+dt)*tp+o4+tr} 0
+ {t0+5*tp+o5} 0 {t0+5*tp+o5+tr} {vdd} {t0+(5+dt)*tp+o5} {vdd} {t0+(5+dt)*tp+o5+tr} 0
+ {t0+6*tp+o6} 0 {t0+6*tp+o6+tr} {vdd} {t0+(6+dt)*tp+o6} {vdd} {t0+(6+dt)*tp+o6+tr} 0
+ {t0+7*tp+o7} 0 {t0+7*tp+o7+tr} {vdd} {t0+(7+dt)*tp+o7} {vdd} {t0+(7+dt)*tp+o7+tr} 0
+ {t0+8*tp+o8} 0 {t0+8*tp+o8+tr} {vdd} {t0+(8+dt)*tp+o8} {vdd} {t0+(8+dt)*tp+o8+tr} 0
+ {t0+9*tp+o9} 0 {t0+9*tp+o9+tr} {vdd} {t0+(9+dt)*tp+o9} {vdd} {t0+(9+dt)*tp+o9+tr} 0
+ {t0+10*tp+o10} 0 {t0+10*tp+o10+tr} {vdd} {t0+(10+dt)*tp+o10} {vdd} {t0+(10+dt)*tp+o10+tr} 0
+ {t0+11*tp+o11} 0 {t0+11*tp+o11+tr} {vdd} {t0+(11+dt)*tp+o11} {vdd} {t0+(11+dt)*tp+o11+tr} 0
+ {t0+12*tp+o12} 0 {t0+12*tp+o12+tr} {vdd} {t0+(12+dt)*tp+o12} {vdd} {t0+(12+dt)*tp+o12+tr} 0
+ {t0+13*tp+o13} 0 {t0+13*tp+o13+tr} {vdd} {t0+(13+dt)*tp+o13} {vdd} {t0+(13+dt)*tp+o13+tr} 0
+ {t0+14*tp+o14} 0 {t0+14*tp+o14+tr} {vdd} {t0+(14+dt)*tp+o14} {vdd} {t0+(14+dt)*tp+o14+tr} 0
+ {t0+15*tp+o15} 0 {t0+15*tp+o15+tr} {vdd} {t0+(15+dt)*tp+o15} {vdd} {t0+(15+dt)*tp+o15+tr} 0
+ {t0+16*tp+o16} 0 {t0+16*tp+o16+tr} {vdd} {t0+(16+dt)*tp+o16} {vdd} {t0+(16+dt)*tp+o16+tr} 0
+ {t0+17*tp+o17} 0 {t0+17*tp+o17+tr} {vdd} {t0+(17+dt)*tp+o17} {vdd} {t0+(17+dt)*tp+o17+tr} 0
+ {t0+18*tp+o18} 0 {t0+18*tp+o18+tr} {vdd} {t0+(18+dt)*tp+o18} {vdd} {t0+(18+dt)*tp+o18+tr} 0
+ {t0+19*tp+o19} 0 {t0+19*tp+o19+tr} {vdd} {t0+(19+dt)*tp+o19} {vdd} {t0+(19+dt)*tp+o19+tr} 0
+ {t0+20*tp+o20} 0 {t0+20*tp+o20+tr} {vdd} {t0+(20+dt)*tp+o20} {vdd} {t0+(20+dt)*tp+o20+tr} 0
+ {t0+21*tp+o21} 0 {t0+21*tp+o21+tr} {vdd} {t0+(21+dt)*tp+o21} {vdd} {t0+(21+dt)*tp+o21+tr} 0
+ {t0+22*tp+o22} 0 {t0+22*tp+o22+tr} {vdd} {t0+(22+dt)*tp+o22} {vdd} {t0+(22+dt)*tp+o22+tr} 0
+ {t0+23*tp+o23} 0 {t0+23*tp+o23+tr} {vdd} {t0+(23+dt)*tp+o23} {vdd} {t0+(23+dt)*tp+o23+tr} 0
+ {t0+24*tp+o24} 0 {t0+24*tp+o24+tr} {vdd} {t0+(24+dt)*tp+o24} {vdd} {t0+(24+dt)*tp+o24+tr} 0
+ {t0+25*tp+o25} 0 {t0+25*tp+o25+tr} {vdd} {t0+(25+dt)*tp+o25} {vdd} {t0+(25+dt)*tp+o25+tr} 0
+ {t0+26*tp+o26} 0 {t0+26*tp+o26+tr} {vdd} {t0+(26+dt)*tp+o26} {vdd} {t0+(26+dt)*tp+o26+tr} 0
+ {t0+27*tp+o27} 0 {t0+27*tp+o27+tr} {vdd} {t0+(27+dt)*tp+o27} {vdd} {t0+(27+dt)*tp+o27+tr} 0
+ {t0+28*tp+o28} 0 {t0+28*tp+o28+tr} {vdd} {t0+(28+dt)*tp+o28} {vdd} {t0+(28+dt)*tp+o28+tr} 0
+ {t0+29*tp+o29} 0 {t0+29*tp+o29+tr} {vdd} {t0+(29+dt)*tp+o29} {vdd} {t0+(29+dt)*tp+o29+tr} 0
+ {t0+30*tp+o30} 0 {t0+30*tp+o30+tr} {vdd} {t0+(30+dt)*tp+o30} {vdd} {t0+(30+dt)*tp+o30+tr} 0
+ {t0+31*tp+o31} 0 {t0+31*tp+o31+tr} {vdd} {t0+(31+dt)*tp+o31} {vdd} {t0+(31+dt)*tp+o31+tr} 0)
Rsd srcd sd 1k

* driving stages and their taps as placed in the line
Xdr sr  ref vcn vcp b0 b1 b2 vdd 0 dstage
Xdd sd  dly vcn vcp b0 b1 b2 vdd 0 dstage
Xlr1 ref vdd 0 tload
Xlr2 ref vdd 0 tload
Xwr  ref 0 cparasitic c=12f
Xld1 dly vdd 0 tload
Xld2 dly vdd 0 tload
Xwd  dly 0 cparasitic c=12f

* stage 1 after tap0, loaded as a tap, times the lock search
Xs1  ref t1 vcn vcp b0 b1 b2 vdd 0 dstage
Xs2  t1  t2 vcn vcp b0 b1 b2 vdd 0 dstage
Xl11 t1 vdd 0 tload
Xl12 t1 vdd 0 tload
Xl13 t1 vdd 0 tload
Xw1  t1 0 cparasitic c=12f
Xw2  t2 0 cparasitic c=12f

* dummy stage after tap8
Xdum dly t9 vcn vcp b0 b1 b2 vdd 0 dstage
Xw9  t9 0 cparasitic c=12f

* detector into the pump inputs
Xpd ref dly up dn vdp 0 pd
Cup up 0 5f
Cdn dn 0 5f

.option method=trap reltol=1e-4
.control
set num_threads=1

* declare what outlives one analysis (vectors made after one are lost at the next)
let vv = @vsup[dc]
let vh = vv/2
let tmx = 0
let t0 = 0.2e-9
let trs = 1e-9
compose rtp values 6.6667e-9 13.3333e-9
compose rmhz values 150 75
let rband = vector(2)
let rvc = vector(2)
let rerr = vector(2)
let dofs = vector(6)
let nbis = 6
compose brate values 0 0 0 1 1 1
compose bdt values 0.5 0.4 0.6 0.5 0.4 0.6
let xc = 0
let xmid = 0
let hw = 0
let nfail = 0
let vmid = 0
let r = 0
let c = 0
let k = 0
let n = 0
let tpc = 0
let dtc = 0
let vcc = 0
let tsd = 0
let tsb = 0
let tstop = 0
let tgt = 0
let band = 0
let nstep = 0
let bit = 0
let trial = 0
let x0 = 0
let x1 = 0
let x2 = 0
let va = 0
let vb = 0
let fa = 0
let fb = 0
let vtry = 0
let x = 0
let lo = 0
let hi = 0
let plo = 0
let phi = 0
let dlo = 0
let dhi = 0
let hasm = 0
let fm = 0
let bset = 0
compose omag values 2000e-12 2000e-12 1000e-12 500e-12 200e-12 100e-12 50e-12 20e-12 10e-12 5e-12 2e-12 2e-12 5e-12 10e-12 20e-12 50e-12 100e-12 200e-12 500e-12 1000e-12 2000e-12 2000e-12 1e-12 1e-12 1e-12 0.5e-12 0.2e-12 0.1e-12 0.1e-12 0.2e-12 0.5e-12 1e-12
compose oneg values 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0
compose ojudge values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 0 1 1 1 1 1 1 1 1
let ncyc = 32
compose crate values 0 1 0 0
compose cdt values 0.5 0.5 0.4 0.6
compose cnc values 32 32 22 22
let nc = 0
let rr = vector(ncyc)
let rd = vector(ncyc)
let fr = vector(ncyc)
let fd = vector(ncyc)
let nwrong = 0
let swrong = 0
let nlost = 0
let slost = 0
let scarry = 0
let wmin = 1e3
let wmax = -1e3
let relm = 1
let astm = 1
let srelm = 1
let sastm = 1
let lpeak = 0
let oerr = 0
let soerr = 0
let pwr = -1
let rise150 = -1
let fall150 = -1
let duty150 = -1
let rise75 = -1
let fall75 = -1
let rlow = 1
let rsk = vector(2)
let skc = 0

* read v_mid from the bias levels
op
let vmid = v(v_mid)
destroy all
alterparam levels = 0
echo "pd: v_mid $&vmid V"

* find each rate's band and lock vctrl (stage delay T/8)
let r = 0
while r < 2
  let tpc = rtp[r]
  let tmx = tpc/160
  alterparam tp = $&tpc
  alterparam sw = 0
  alterparam ofs = 0
  let tsd = t0 + trs + 3.2*tpc/8
  let tgt = tpc/8
  let band = 7
  let nstep = 0
  let hasm = 0
  if r = 0
    let band = 0
    let nstep = 2
  end

  * apply the search's rule at 150 MHz, the slowest band with D(v_mid) below T
  * Bands 4 to 7 are not tried, since their D(v_mid) lies above 6.67 ns at every corner.
  let bit = 1
  let k = 0
  while k < nstep
    let trial = band + 2^bit
    let x2 = floor(trial/4)
    let x1 = floor((trial - 4*x2)/2)
    let x0 = trial - 4*x2 - 2*x1
    alterparam bv0 = $&x0
    alterparam bv1 = $&x1
    alterparam bv2 = $&x2
    alterparam vc = $&vmid
    * log the CPU time so far, which reset clears
    rusage time
    reset
    destroy all
    tran 2e-12 $&tsd 0 $&tmx
    let ta = -1
    let tb = -1
    meas tran ta when v(ref)=$&vh rise=1
    meas tran tb when v(t1)=$&vh rise=1
    if (ta < 0) | (tb < 0)
      let nfail = nfail + 1
      echo "pd: ERROR no stage delay in band $&trial"
    end
    let dm = 8*(tb - ta)
    let dmp = dm*1e12
    echo "pd: band $&trial D(v_mid) $&dmp ps"
    if dm < tpc
      let band = trial
      let hasm = 1
      let fm = tb - ta - tgt
    end
    let bit = bit - 1
    let k = k + 1
  end
  let x2 = floor(band/4)
  let x1 = floor((band - 4*x2)/2)
  let x0 = band - 4*x2 - 2*x1
  alterparam bv0 = $&x0
  alterparam bv1 = $&x1
  alterparam bv2 = $&x2

  * secant search on vctrl, kept inside the benched window
  let va = 0.6
  let vb = 0.7
  if r = 0
    let va = vmid
    let vb = vmid + 0.05
  end
  let vtry = va
  let fb = 1
  let n = 0
  if hasm = 1
    let fa = fm
    let vb = vmid - 0.05
    let vtry = vb
    let n = 1
  end
  while n < 8
    alterparam vc = $&vtry
    * log the CPU time so far, which reset clears
    rusage time
    reset
    destroy all
    tran 2e-12 $&tsd 0 $&tmx
    let ta = -1
    let tb = -1
    meas tran ta when v(ref)=$&vh rise=1
    meas tran tb when v(t1)=$&vh rise=1
    if (ta < 0) | (tb < 0)
      let nfail = nfail + 1
      echo "pd: ERROR no stage delay at vctrl $&vtry"
      break
    end
    let f = tb - ta - tgt
    let fp = f*1e12
    echo "pd: rate $&r band $&band vctrl $&vtry stage error $&fp ps"
    if n = 0
      let fa = f
      let vtry = vb
    else
      let fb = f
      let vb = vtry
      if abs(fb) < 0.5e-12
        break
      end
      if fb = fa
        break
      end
      let vn = vb - fb*(vb - va)/(fb - fa)
      if vn < 0.35
        let vn = 0.35
      end
      if vn > 0.8
        let vn = 0.8
      end
      let va = vb
      let fa = fb
      let vtry = vn
    end
    let n = n + 1
  end
  let rband[r] = band
  let rvc[r] = vb
  let rerr[r] = fb

  * measure the skew at the pins in the second of two cycles with equal sources
  alterparam vc = $&vb
  * log the CPU time so far, which reset clears
  rusage time
  reset
  destroy all
  let tsb = t0 + trs + 1.45*tpc
  tran 2e-12 $&tsb 0 $&tmx
  let a1 = -1
  let a2 = -1
  meas tran a1 when v(ref)=$&vh rise=2
  meas tran a2 when v(dly)=$&vh rise=2
  if (a1 < 0) | (a2 < 0)
    let nfail = nfail + 1
    echo "pd: ERROR pin edges missing in the skew run"
  end
  let rsk[r] = a1 - a2
  let skp = rsk[r]*1e12
  echo "pd: rate $&r source skew $&skp ps"
  let r = r + 1
end

* sweep: 150 MHz and 75 MHz at 50 % duty, 150 MHz at 40 % and 60 %
let c = 0
while c < 4
  let r = crate[c]
  let tpc = rtp[r]
  let dtc = cdt[c]

  * step limit T/160, as in the searches
  * At T/80 the set delay of a 2 ps tie at 75 MHz moved by 14 ps (ss_hot), for about 5 % fewer
  * time points.
  let tmx = tpc/160
  let band = rband[r]
  let vcc = rvc[r]
  let x2 = floor(band/4)
  let x1 = floor((band - 4*x2)/2)
  let x0 = band - 4*x2 - 2*x1
  alterparam bv0 = $&x0
  alterparam bv1 = $&x1
  alterparam bv2 = $&x2
  let skc = rsk[r]
  alterparam vc = $&vcc
  alterparam tp = $&tpc
  alterparam dt = $&dtc
  alterparam sk = $&skc
  alterparam sw = 1
  * log the CPU time so far, which reset clears
  rusage time
  reset
  destroy all
  let nc = cnc[c]
  let tstop = t0 + (nc + 0.5)*tpc
  tran 2e-12 $&tstop 0 $&tmx

  * pin edges of every cycle
  let j = 0
  while j < nc
    let w0 = t0 + (j - 0.45)*tpc
    if w0 < 0
      let w0 = 0
    end
    let a1 = -1
    let a2 = -1
    let a3 = -1
    let a4 = -1
    meas tran a1 when v(ref)=$&vh rise=1 from=$&w0
    meas tran a2 when v(dly)=$&vh rise=1 from=$&w0
    meas tran a3 when v(ref)=$&vh fall=1 from=$&a1
    meas tran a4 when v(dly)=$&vh fall=1 from=$&a2
    if (a1 < 0) | (a2 < 0) | (a3 < 0) | (a4 < 0)
      let nfail = nfail + 1
      echo "pd: ERROR pin edges missing, condition $&c cycle $&j"
    end
    let rr[j] = a1
    let rd[j] = a2
    let fr[j] = a3
    let fd[j] = a4
    let j = j + 1
  end

  * input edge shape, power
  if dtc = 0.5
    let vlo = 0.1*vv
    let vhi = 0.9*vv
    let tq = rr[1] - 0.3*tpc
    let q1 = -1
    let q2 = -1
    let q3 = -1
    let q4 = -1
    meas tran q1 when v(ref)=$&vlo rise=1 from=$&tq
    meas tran q2 when v(ref)=$&vhi rise=1 from=$&tq
    meas tran q3 when v(ref)=$&vhi fall=1 from=$&q2
    meas tran q4 when v(ref)=$&vlo fall=1 from=$&q3
    if r = 0
      let rise150 = (q2 - q1)*1e12
      let fall150 = (q4 - q3)*1e12
      let duty150 = (fr[1] - rr[1])/tpc*100
      let tp1 = t0 + tpc
      let ipd = 0
      meas tran ipd avg i(vpd) from=$&tp1 to=$&tstop
      let pwr = -ipd*vv*1e6
    else
      let rise75 = (q2 - q1)*1e12
      let fall75 = (q4 - q3)*1e12
    end
  end

  * cases: every cycle but the warm-up and the settling cycles
  let j = 1
  while j < nc
    if ojudge[j] = 0
      let j = j + 1
    end
    if ojudge[j] = 0
      let j = j + 1
    end
    let ofs = omag[j]
    if oneg[j] = 1
      let ofs = -omag[j]
    end
    let small = 0
    if abs(ofs) < 1.5e-12
      let small = 1
    end
    let pe = rd[j] - rr[j]
    let tearly = rr[j]
    let tlate = rd[j]
    if pe < 0
      let tearly = rd[j]
      let tlate = rr[j]
    end
    let flate = fr[j]
    if fd[j] > fr[j]
      let flate = fd[j]
    end
    let pflate = fr[j-1]
    if fd[j-1] > fr[j-1]
      let pflate = fd[j-1]
    end
    if small = 1
      let e = abs(pe - ofs)*1e12
      if e > soerr
        let soerr = e
      end
    else
      let e = abs(pe - ofs)/abs(ofs)*100
      if e > oerr
        let oerr = e
      end
    end

    * decision: both outputs at the later rise plus T/4, the loser's peak before that
    * Below 2 ps the set may come later than T/4, so the window runs to the later fall there,
    * and the sign is left to the decision offset: one pulse on either output is a decision.
    let ts = tlate + 0.25*tpc
    let tw = ts
    if small = 1
      let tw = flate
    end
    let vu = 0
    let vd = 0
    let pu = 0
    let pdn = 0
    meas tran vu find v(up) at=$&tw
    meas tran vd find v(dn) at=$&tw
    meas tran pu max v(up) from=$&tlate to=$&tw
    meas tran pdn max v(dn) from=$&tlate to=$&tw
    let side = 0
    let bad = 0
    if small = 1
      if (pdn > vh) & (pu < vh)
        let side = 1
      end
      if (pu > vh) & (pdn < vh)
        let side = 2
      end
      if (pu > vh) & (pdn > vh)
        let bad = 1
      end
    else
      let right = vd
      let wpeak = pu
      if pe < 0
        let right = vu
        let wpeak = pdn
      end
      if (right < vh) | (wpeak > vh)
        let bad = 1
      end
      if (vd > vh) & (vu < vh)
        let side = 1
      end
      if (vu > vh) & (vd < vh)
        let side = 2
      end
      if side = 0
        let bad = 1
      end
    end
    let pep = pe*1e12
    if bad = 1
      echo "pd: wrong decision, condition $&c cycle $&j pin offset $&pep ps up $&vu dn $&vd"
      if small = 1
        let swrong = swrong + 1
      else
        let nwrong = nwrong + 1
      end
    end
    if side = 1
      if pu > lpeak
        let lpeak = pu
      end
    end
    if side = 2
      if pdn > lpeak
        let lpeak = pdn
      end
    end

    * lost: no single output; carried: the pulse still on a period later, or no reset
    let lost = 0
    let carry = 0
    if side = 0
      let lost = 1
    end
    let we = tw + tpc
    if we > tstop
      let we = tstop
    end
    let nmin = 0
    meas tran nmin min v(xpd.nr) from=$&flate to=$&we
    if side > 0
      let omin = 0
      if side = 1
        meas tran omin min v(dn) from=$&tw to=$&we
      else
        meas tran omin min v(up) from=$&tw to=$&we
      end
      if (omin > vh) | (nmin > vh)
        let carry = 1
        echo "pd: pulse carried into the next cycle, condition $&c cycle $&j"
      end
    end

    * reset margins against the winning latch's set
    * The reset between two cycles may fall after the next pin edge, so look for it up to the set.
    if side > 0
      let xmin = 0
      let dmin = 0
      if side = 1
        meas tran xmin min v(xpd.xa) from=$&tearly to=$&tw
        meas tran dmin min v(xpd.da) from=$&tearly to=$&tw
      else
        meas tran xmin min v(xpd.xb) from=$&tearly to=$&tw
        meas tran dmin min v(xpd.ddl) from=$&tearly to=$&tw
      end
      let tset = tw
      if dmin < vh
        if side = 1
          meas tran tset when v(xpd.da)=$&vh fall=1 from=$&pflate
        else
          meas tran tset when v(xpd.ddl)=$&vh fall=1 from=$&pflate
        end
      end
      let pmin = 0
      meas tran pmin min v(xpd.nr) from=$&pflate to=$&tset
      if (pmin < vh) & (xmin < vh) & (dmin < vh) & (nmin < vh)
        let tnrf = 0
        let trel = 0
        let tast = 0
        meas tran tnrf when v(xpd.nr)=$&vh fall=1 from=$&pflate
        if side = 1
          meas tran trel when v(xpd.xa)=$&vh fall=1 from=$&tnrf
        else
          meas tran trel when v(xpd.xb)=$&vh fall=1 from=$&tnrf
        end
        meas tran tast when v(xpd.nr)=$&vh fall=1 from=$&flate
        let tnrr = tnrf
        let nmax = 0
        meas tran nmax max v(xpd.nr) from=$&tnrf to=$&trel
        if nmax > vh
          meas tran tnrr when v(xpd.nr)=$&vh rise=1 from=$&tnrf
        end
        let m3 = tnrr - tnrf
        if m3 < rlow
          let rlow = m3
        end
        let m1 = tset - trel
        let m2 = (tast - flate) - (tset - tearly)
        if m1 < 0
          let lost = 1
          echo "pd: latch not armed before its set, condition $&c cycle $&j"
        end
        let p1 = m1*1e12
        let p2 = m2*1e12
        let p3 = (tset - tearly)*1e12
        let p4 = m3*1e12
        echo "pd: condition $&c cycle $&j pin offset $&pep ps set $&p3 release margin $&p1 assert margin $&p2 reset low $&p4 ps"
        if small = 1
          if m1 < srelm
            let srelm = m1
          end
          if m2 < sastm
            let sastm = m2
          end
        else
          if m1 < relm
            let relm = m1
          end
          if m2 < astm
            let astm = m2
          end
        end
      else
        let lost = 1
        echo "pd: no reset cycle around the set, condition $&c cycle $&j"
      end
    end
    if small = 1
      let slost = slost + lost
      let scarry = scarry + carry
    else
      if (lost = 1) | (carry = 1)
        let nlost = nlost + 1
      end
    end

    * width of the pulse that came, at the pump input (50 % duty, offsets from 2 ps)
    * The previous pulse may still be ending at the earlier pin's rise, so take the first rise
    * after it; a pulse that never falls in between was counted as carried above.
    if (dtc = 0.5) & (small = 0) & (side > 0)
      let wlo0 = 1
      let wmx = 0
      let wlo = 1
      if side = 1
        meas tran wlo0 min v(dn) from=$&tearly to=$&ts
        meas tran wmx max v(dn) from=$&tearly to=$&ts
        meas tran wlo min v(dn) from=$&ts to=$&tstop
      else
        meas tran wlo0 min v(up) from=$&tearly to=$&ts
        meas tran wmx max v(up) from=$&tearly to=$&ts
        meas tran wlo min v(up) from=$&ts to=$&tstop
      end
      if (wlo0 < vh) & (wmx > vh) & (wlo < vh)
        let wr = 0
        let wf = 0
        if side = 1
          meas tran wr when v(dn)=$&vh rise=1 from=$&tearly
          meas tran wf when v(dn)=$&vh fall=1 from=$&wr
        else
          meas tran wr when v(up)=$&vh rise=1 from=$&tearly
          meas tran wf when v(up)=$&vh fall=1 from=$&wr
        end
        let w = (wf - wr)/tpc*100
        echo "pd: condition $&c cycle $&j width $&w % of T"
        if w < wmin
          let wmin = w
        end
        if w > wmax
          let wmax = w
        end
      else
        echo "pd: no whole pulse to measure, condition $&c cycle $&j"
        if carry = 0
          let nlost = nlost + 1
        end
      end
    end
    let j = j + 1
  end
  let c = c + 1
end

* decision offset by bisection at 50, 40 and 60 % duty, each rate at its own band and vctrl
* Read the decision in the second cycle, since nothing before the first fall depends on the duty.
* The decision is the pulse that the pump sees in that cycle, from the later rise to the later
* fall plus T/4: exactly one output must pulse, and it must be cleared by the window's end.
* The 40 and 60 % searches start from a quarter of the bracket, centred on the 50 % result.
* Skip them where the configuration sets pd_sweeps_only: the detector's own configuration
* measures the offset on the same netlist, so the system's run need not repeat it.
if $?pd_sweeps_only
  let nbis = 0
  echo "pd: decision offset not measured here (pd_sweeps_only is set)"
end
let c = 0
while c < nbis
  let r = brate[c]
  let dtc = bdt[c]
  let tpc = rtp[r]
  let tmx = tpc/160
  let band = rband[r]
  let vcc = rvc[r]
  let x2 = floor(band/4)
  let x1 = floor((band - 4*x2)/2)
  let x0 = band - 4*x2 - 2*x1
  alterparam bv0 = $&x0
  alterparam bv1 = $&x1
  alterparam bv2 = $&x2
  let skc = rsk[r]
  alterparam vc = $&vcc
  alterparam tp = $&tpc
  alterparam dt = $&dtc
  alterparam sk = $&skc
  alterparam sw = 0
  let xc = 0
  let hw = 0.5e-12
  if dtc <> 0.5
    let xc = xmid
    let hw = 0.125e-12
  end
  let lo = xc - hw
  let hi = xc + hw
  let plo = 0
  let phi = 0
  let dlo = 1
  let dhi = 0
  let n = 0
  while n < 24
    * bracket first (dn must win at hi, up at lo), widened fourfold until it holds, then halve
    if n < 2
      let x = lo
      if n = 1
        let x = hi
      end
    else
      let x = (lo + hi)/2
    end
    alterparam ofs = $&x
    * log the CPU time so far, which reset clears
    rusage time
    reset
    destroy all
    let tsb = t0 + trs + abs(x) + (1.425 + dtc)*tpc
    tran 2e-12 $&tsb 0 $&tmx
    let a1 = -1
    let a2 = -1
    let a3 = -1
    let a4 = -1
    meas tran a1 when v(ref)=$&vh rise=2
    meas tran a2 when v(dly)=$&vh rise=2
    meas tran a3 when v(ref)=$&vh fall=2
    meas tran a4 when v(dly)=$&vh fall=2
    if (a1 < 0) | (a2 < 0) | (a3 < 0) | (a4 < 0)
      let nfail = nfail + 1
      echo "pd: ERROR pin edges missing in the bisection"
      break
    end
    let tl = a1
    if a2 > a1
      let tl = a2
    end
    let te = a3
    if a4 > a3
      let te = a4
    end
    let te = te + 0.25*tpc
    if te > tsb
      let nfail = nfail + 1
      echo "pd: ERROR bisection window runs past the transient"
      break
    end

    * require exactly one output to pulse in the cycle, and both to be low again at its end
    let pu = 0
    let pdn = 0
    let vu = 0
    let vd = 0
    meas tran pu max v(up) from=$&tl to=$&te
    meas tran pdn max v(dn) from=$&tl to=$&te
    meas tran vu find v(up) at=$&te
    meas tran vd find v(dn) at=$&te
    if ((pu > vh) & (pdn > vh)) | ((pu < vh) & (pdn < vh))
      let nfail = nfail + 1
      echo "pd: ERROR no single pulse in the bisection, up peak $&pu dn peak $&pdn V"
      break
    end
    if (vu > vh) | (vd > vh)
      let nfail = nfail + 1
      echo "pd: ERROR pulse not cleared in the bisection, up $&vu dn $&vd V"
      break
    end

    * note how long after the later rise the pulse came
    let tup = tl
    if pdn > vh
      meas tran tup when v(dn)=$&vh rise=1 from=$&tl
    else
      meas tran tup when v(up)=$&vh rise=1 from=$&tl
    end
    let dset = tup - tl
    if dset > bset
      let bset = dset
    end
    let xp = x*1e12
    let dsp = dset*1e12
    echo "pd: bisection at source offset $&xp ps, pulse $&dsp ps after the later rise"
    let vu = pu
    let vd = pdn
    let isdn = 0
    if vd > vu
      let isdn = 1
    end
    let pe = a2 - a1
    if n = 0
      let dlo = isdn
      let plo = pe
    end
    if n = 1
      let dhi = isdn
      let phi = pe
      if (dlo = 1) | (dhi = 0)
        if hw > 100e-12
          let nfail = nfail + 1
          let hwp = hw*1e12
          echo "pd: ERROR no decision flip within $&hwp ps"
          break
        end
        let hw = 4*hw
        let lo = xc - hw
        let hi = xc + hw
        let n = -1
      end
    end
    if n > 1
      if isdn = 1
        let hi = x
        let phi = pe
      else
        let lo = x
        let plo = pe
      end
      if hi - lo < 0.05e-12
        break
      end
    end
    let n = n + 1
  end
  let dofs[c] = (plo + phi)/2
  if dtc = 0.5
    let xmid = (lo + hi)/2
  end
  let c = c + 1
end

* figures
if nfail = 0
  echo "wrong_decisions = $&nwrong"
  echo "width_min_pct = $&wmin"
  echo "width_max_pct = $&wmax"
  let f1 = relm*1e12
  let f2 = astm*1e12
  echo "reset_release_margin_ps = $&f1"
  echo "reset_assert_margin_ps = $&f2"
  echo "lost_resets = $&nlost"
  echo "small_wrong_decisions = $&swrong"
  echo "small_lost_pulses = $&slost"
  echo "small_carried_pulses = $&scarry"
  let f3 = srelm*1e12
  let f4 = sastm*1e12
  echo "small_reset_release_margin_ps = $&f3"
  echo "small_reset_assert_margin_ps = $&f4"
  let c = 0
  while c < nbis
    let f5 = dofs[c]*1e12
    let r = brate[c]
    let fmhz = rmhz[r]
    let dpct = bdt[c]*100
    echo "pd: decision offset at $&fmhz MHz, $&dpct % duty"
    echo "decision_offset_ps = $&f5"
    let c = c + 1
  end
  let f7 = lpeak*1e3
  echo "loser_peak_mv = $&f7"
  echo "offset_err_max_pct = $&oerr"
  echo "small_offset_err_max_ps = $&soerr"
  if nbis > 0
    let f9 = bset*1e12
    echo "bisect_pulse_late_ps = $&f9"
  end
  let f8 = rlow*1e12
  echo "reset_low_min_ps = $&f8"
  echo "power_uw = $&pwr"
  echo "in_rise_ps = $&rise150"
  echo "in_fall_ps = $&fall150"
  echo "in_duty_pct = $&duty150"
  echo "in_rise_75_ps = $&rise75"
  echo "in_fall_75_ps = $&fall75"
  let b150 = rband[0]
  let v150 = rvc[0]
  let v75 = rvc[1]
  let e150 = rerr[0]*1e12
  let e75 = rerr[1]*1e12
  echo "band_150 = $&b150"
  echo "vctrl_150_v = $&v150"
  echo "vctrl_75_v = $&v75"
  echo "stage_err_150_ps = $&e150"
  echo "stage_err_75_ps = $&e75"
else
  echo "pd: ERROR $&nfail failed measures: no figures printed"
end

* log the run's CPU time for the CI budget (scripts/cpu_table.py)
rusage time
.endc
.end
