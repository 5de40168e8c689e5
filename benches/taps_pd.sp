* taps_pd: detector decision offset over mismatch
vsup vdd 0 {vdd}
vpd vdp 0 {vdd}

* control voltage and band bits from the logic's output cells
vc vctrl 0 0.53
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
Xd0 b0 s0 vdd 0 sg13g2_buf_2
Xd1 b1 s1 vdd 0 sg13g2_buf_2
Xd2 b2 s2 vdd 0 sg13g2_buf_2
Xwb0 b0 0 cparasitic c=21f
Xwb1 b1 0 cparasitic c=21f
Xwb2 b2 0 cparasitic c=21f
Xbias vctrl vcn vcp vdd 0 dlbias

* sources with 1 ns edges behind 1 kOhm
Vsr srcr 0 pulse(0 {vdd} 0.2n 1n 1n 2.3333n 6.6667n)
Rsr srcr sr 1k
Vsd srcd 0 pulse(0 {vdd} 0.2n 1n 1n 2.3333n 6.6667n)
Rsd srcd sd 1k

* driving stages and their taps as placed in the line
Xdr sr ref vcn vcp b0 b1 b2 vdd 0 dstage
Xdd sd dly vcn vcp b0 b1 b2 vdd 0 dstage
Xlr1 ref vdd 0 tload
Xlr2 ref vdd 0 tload
Xwr ref 0 cparasitic c=12f
Xld1 dly vdd 0 tload
Xld2 dly vdd 0 tload
Xwd dly 0 cparasitic c=12f

* stage 1 after tap0, loaded as a tap
Xs1 ref t1 vcn vcp b0 b1 b2 vdd 0 dstage
Xs2 t1 t2 vcn vcp b0 b1 b2 vdd 0 dstage
Xl11 t1 vdd 0 tload
Xl12 t1 vdd 0 tload
Xl13 t1 vdd 0 tload
Xw1 t1 0 cparasitic c=12f
Xw2 t2 0 cparasitic c=12f

* dummy stage after tap8
Xdum dly t9 vcn vcp b0 b1 b2 vdd 0 dstage
Xw9 t9 0 cparasitic c=12f

* detector into the pump inputs
Xpd ref dly up dn vdp 0 pd
Cup up 0 5f
Cdn dn 0 5f

* Hold reltol at 1e-4 and the step at T/160, as the detector bench does: the race between a
* latch's arming and its set is tens of picoseconds.
.option method=trap reltol=1e-4
.control
set num_threads=1

* declare what outlives one analysis
let vv = @vsup[dc]
let vh = vv/2
let t0 = 0.2e-9
let trs = 1e-9
compose rtp values 6.6667e-9 13.3333e-9
compose rmhz values 150 75
compose rband values 2 7
compose rvc values 0.632 0.552
let rofs = vector(2)
let r = 0
let tpc = 0
let tmx = 0
let pw = 0
let band = 0
let x0 = 0
let x1 = 0
let x2 = 0
let vcc = 0
let sk = 0
let tsb = 0
let td = 0
let a1 = 0
let a2 = 0
let tl = 0
let ts = 0
let vu = 0
let vd = 0
let isdn = 0
let pe = 0
let x = 0
let lo = 0
let hi = 0
let hw = 0
let plo = 0
let phi = 0
let dlo = 0
let dhi = 0
let n = 0
let nrun = 0
let worst = 0
let f = 0
let fm = 0

* each rate with its band's edges at the line's lock point at tt (bands bench: 150 MHz in band 2,
* 75 MHz in band 7)
while r < 2
  let tpc = rtp[r]
  let fm = rmhz[r]
  let tmx = tpc/160
  let pw = tpc/2 - trs
  let band = rband[r]
  let x2 = floor(band/4)
  let x1 = floor((band - 4*x2)/2)
  let x0 = (band - 4*x2 - 2*x1)*vv
  let x1 = x1*vv
  let x2 = x2*vv
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  let vcc = rvc[r]
  alter vc dc = $&vcc

  * skew at the pins in the second of two cycles with equal sources
  alter @vsr[pulse] = [ 0 $&vv $&t0 $&trs $&trs $&pw $&tpc ]
  alter @vsd[pulse] = [ 0 $&vv $&t0 $&trs $&trs $&pw $&tpc ]
  let tsb = t0 + trs + 1.45*tpc
  tran 2e-12 $&tsb 0 $&tmx
  let a1 = -1
  let a2 = -1
  meas tran a1 when v(ref)=$&vh rise=2
  meas tran a2 when v(dly)=$&vh rise=2
  if (a1 < 0) | (a2 < 0)
    echo "error: $&fm MHz: pin edges missing in the skew run"
    quit 1
  end
  let sk = a1 - a2
  destroy all
  let f = sk*1e12
  echo "taps_pd: $&fm MHz, band $&band, vctrl $&vcc V, pin skew $&f ps"

  * bisection on the dly source's delay: dn must win at hi and up at lo
  * Start with +-4 ps about the skew-corrected centre and widen fourfold until the ends decide
  * differently, then halve until the bracket is narrower than 0.1 ps.
  let hw = 4e-12
  let lo = -hw
  let hi = hw
  let n = 0
  while n < 30
    if n < 2
      let x = lo
      if n = 1
        let x = hi
      end
    else
      let x = (lo + hi)/2
    end
    let td = t0 + x + sk
    alter @vsd[pulse] = [ 0 $&vv $&td $&trs $&trs $&pw $&tpc ]
    let tsb = t0 + trs + abs(x) + abs(sk) + 1.425*tpc
    tran 2e-12 $&tsb 0 $&tmx
    let nrun = nrun + 1
    let a1 = -1
    let a2 = -1
    meas tran a1 when v(ref)=$&vh rise=2
    meas tran a2 when v(dly)=$&vh rise=2
    if (a1 < 0) | (a2 < 0)
      echo "error: $&fm MHz: pin edges missing in the bisection"
      quit 1
    end

    * read the decision at the later pin's second rise plus T/4: exactly one output set
    let tl = a1
    if a2 > a1
      let tl = a2
    end
    let ts = tl + 0.25*tpc
    let vu = 0
    let vd = 0
    meas tran vu find v(up) at=$&ts
    meas tran vd find v(dn) at=$&ts
    destroy all
    if ((vu > vh) & (vd > vh)) | ((vu < vh) & (vd < vh))
      echo "error: $&fm MHz: no single decision, up $&vu V, dn $&vd V"
      quit 1
    end
    let isdn = vd gt vu
    let pe = a2 - a1
    if n = 0
      let dlo = isdn
      let plo = pe
    end
    if n = 1
      let dhi = isdn
      let phi = pe
      if (dlo = 1) | (dhi = 0)
        if hw > 200e-12
          let f = hw*1e12
          echo "error: $&fm MHz: no decision flip within $&f ps"
          quit 1
        end
        let hw = 4*hw
        let lo = -hw
        let hi = hw
        let n = -1
      end
    end
    if n > 1
      if isdn
        let hi = x
        let phi = pe
      else
        let lo = x
        let plo = pe
      end
      if hi - lo < 0.1e-12
        break
      end
    end
    let n = n + 1
  end
  let rofs[r] = (plo + phi)/2
  let f = rofs[r]*1e12
  echo "taps_pd: $&fm MHz, decision offset $&f ps at the pins"
  if abs(f) > worst
    let worst = abs(f)
  end
  let r = r + 1
end

let f = rofs[0]*1e12
echo "decision_offset_150_ps = $&f"
let f = rofs[1]*1e12
echo "decision_offset_75_ps = $&f"
echo "decision_offset_abs_ps = $&worst"
echo "bisection_runs = $&nrun"
rusage time
.endc
.end
