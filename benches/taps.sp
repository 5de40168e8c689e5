* taps: tap spacing of the locked line over mismatch
.include analog/dline.sp

vdd vdd 0 {vdd}

* reference through 1 kOhm with 1 ns edges: one edge for the band search, then clocked
vin inp 0 pulse(0 {vdd} 0.2n 1n 1n 40n 80n)
Rs inp inr 1k
Xrx inr in vdd 0 rx

* band bits from the logic's output cells
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
Xd0 b0 s0 vdd 0 sg13g2_buf_2
Xd1 b1 s1 vdd 0 sg13g2_buf_2
Xd2 b2 s2 vdd 0 sg13g2_buf_2
Xwb0 b0 0 cparasitic c=21f
Xwb1 b1 0 cparasitic c=21f
Xwb2 b2 0 cparasitic c=21f

* the line
vc vctrl 0 0.6
Xl in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd 0 dline

* three standard tap inputs a tap, as in the core
Xt0a tap0 vdd 0 tload
Xt0b tap0 vdd 0 tload
Xt0c tap0 vdd 0 tload
Xt1a tap1 vdd 0 tload
Xt1b tap1 vdd 0 tload
Xt1c tap1 vdd 0 tload
Xt2a tap2 vdd 0 tload
Xt2b tap2 vdd 0 tload
Xt2c tap2 vdd 0 tload
Xt3a tap3 vdd 0 tload
Xt3b tap3 vdd 0 tload
Xt3c tap3 vdd 0 tload
Xt4a tap4 vdd 0 tload
Xt4b tap4 vdd 0 tload
Xt4c tap4 vdd 0 tload
Xt5a tap5 vdd 0 tload
Xt5b tap5 vdd 0 tload
Xt5c tap5 vdd 0 tload
Xt6a tap6 vdd 0 tload
Xt6b tap6 vdd 0 tload
Xt6c tap6 vdd 0 tload
Xt7a tap7 vdd 0 tload
Xt7b tap7 vdd 0 tload
Xt7c tap7 vdd 0 tload
Xt8a tap8 vdd 0 tload
Xt8b tap8 vdd 0 tload
Xt8c tap8 vdd 0 tload

.option method=trap klu
.control
set num_threads=1

* declare what outlives one analysis
let vv = @vdd[dc]
let vh = vv/2
let tp = 6.6667e-9
let t8 = tp/8
let vmid = 0.63
let band = 0
let trial = 0
let bit = 4
let x0 = 0
let x1 = 0
let x2 = 0
let dmid = 0*vector(8)
let pass = 0
let va = 0
let vb = 0
let da = 0
let db = 0
let dc = 0
let voff = 0
let slope = 0
let ds = 0
let wait = 8
let vn = 0
let t0m = 0
let t8m = 0
let d = 0
let dm = 0
let n = 0
let nc = 0
let ncyc = 0
let tstop = 0
let tmax = 0
let dcyc = 0*vector(80)
let vlist = 0*vector(16)
let elist = 0*vector(16)
let nit = 0
let dinf = 0
let g1 = 0
let g2 = 0
let err = 0
let drift = 0
let done = 0
let nextra = 0
let sp = vector(8)
let ek = 0
let k = 0
let j = 0
let sw = 0
let kw = 0
let nbad = 0

* band search at v_mid (0.63 V, the bias levels at tt): the slowest band whose delay is below T,
* in three steps as the logic takes them
alter vc dc = $&vmid
while bit > 0.5
  let trial = band + bit
  let x2 = floor(trial/4)
  let x1 = floor((trial - 4*x2)/2)
  let x0 = (trial - 4*x2 - 2*x1)*vv
  let x1 = x1*vv
  let x2 = x2*vv
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  stop when v(tap8) > $&vh
  tran 50p 40n 0 20p
  let t0m = -1
  let t8m = -1
  meas tran t0m when v(tap0)=$&vh rise=1
  meas tran t8m when v(tap8)=$&vh rise=1
  if (t0m <= 0) | (t8m <= t0m)
    echo "error: band $&trial: no tap0 or tap8 edge at v_mid"
    quit 1
  end
  let d = (t8m - t0m)*1e9
  let dmid[trial] = d
  echo "taps: band $&trial D(v_mid) $&d ns"
  if (t8m - t0m) < tp
    let band = trial
  end
  delete all
  destroy all
  let bit = bit/2
end

* find the lock point in the band the search keeps
* The logic's search reads the running line, which is slower than a single edge at the same
* vctrl. Where the line locks above v_mid, the running line's D(v_mid) is above T, so the search
* would keep the next faster band: the lock is then found again there.
let pass = 0
while pass < 2
  let x2 = floor(band/4)
  let x1 = floor((band - 4*x2)/2)
  let x0 = (band - 4*x2 - 2*x1)*vv
  let x1 = x1*vv
  let x2 = x2*vv
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  echo "taps: band $&band"

  * one edge 50 mV slower than v_mid, and at v_mid where the search left the band untried, give
  * a first vctrl and the line's slope, and a third edge there refines both (on the clocked run's
  * 20 ps step, since the sharp edges move by picoseconds on a free step)
  alter @vin[pulse] = [ 0 $&vv 0.2n 1n 1n 40n 80n ]
  let va = vmid
  let vb = vmid - 0.05
  let k = 0
  if dmid[band] > 0
    let k = 1
    let da = dmid[band]*1e-9
  end
  while k < 3
    if k = 0
      alter vc dc = $&va
    end
    if k = 1
      alter vc dc = $&vb
    end
    if k = 2
      alter vc dc = $&vn
    end
    stop when v(tap8) > $&vh
    tran 50p 40n 0 20p
    let t0m = -1
    let t8m = -1
    meas tran t0m when v(tap0)=$&vh rise=1
    meas tran t8m when v(tap8)=$&vh rise=1
    if (t0m <= 0) | (t8m <= t0m)
      echo "error: band $&band: no tap0 or tap8 edge in the single-edge runs"
      quit 1
    end
    if k = 0
      let da = t8m - t0m
    end
    if k = 1
      let db = t8m - t0m
      let slope = (db - da)/(vb - va)
      let vn = va + (tp - da)/slope
      if (vn < 0.30) | (vn > 0.85)
        echo "error: band $&band: single-edge lock $&vn V outside the window"
        quit 1
      end
    end
    if k = 2
      * secant from the nearer of the two first points
      let dc = t8m - t0m
      * keep the first slope where the secant from a close point is off by more than a factor 2
      let ds = slope
      if abs(vn - vb) < abs(vn - va)
        let slope = (dc - db)/(vn - vb)
      else
        let slope = (dc - da)/(vn - va)
      end
      if (slope/ds < 0.5) | (slope/ds > 2)
        let slope = ds
      end
      let vn = vn + (tp - dc)/slope
    end
    delete all
    destroy all
    let k = k + 1
  end
  let d = slope*1e9
  echo "taps: single edges, slope $&d ns/V, D = T at $&vn V"

  * start the clocked run where the running line is expected to lock
  * The running line locks about 1.7 mV above the single edge's lock point in band 2 (near
  * 0.61 V) and 7 to 14 mV below it in band 1 (near 0.50 V), and its slope is 1.0 to 1.3 times
  * the single edge's, because the bias lines settle to the switching load of the running line
  * (this bench at tt, samples 1 to 8)
  let voff = 0.0017
  if vn < 0.56
    let voff = -0.010
  end
  let vn = vn + voff
  let slope = 1.15*slope
  if (vn < 0.30) | (vn > 0.85)
    echo "error: band $&band: first vctrl $&vn V outside the window"
    quit 1
  end

  * clocked run: stop after each cycle's tap8 edge, read D, and move vctrl by secant steps on the
  * settled D that three cycles two apart extrapolate to
  * The bias lines settle over about 15 cycles from the operating point and over 8 to 10 cycles
  * after a step of vctrl, so D is never read straight after a change. The last two readings
  * must both be within 0.2 ps, and D must have settled within 0.05 ps a cycle over two cycles,
  * because the clk_ctl divider on tap2 alternates the line's D by a few hundredths of a ps.
  let d = tp/2 - 1e-9
  alter @vin[pulse] = [ 0 $&vv 1n 1n 1n $&d $&tp ]
  alter vc dc = $&vn
  let tmax = 84*tp
  let ncyc = 10
  let nc = 0
  let nit = 0
  let nextra = 0
  let done = 0
  let vlist[0] = vn
  let tstop = ncyc*tp + 4e-9
  stop when time > $&tstop
* cap the step at 20 ps: near D = T the sharp tap edges jump by picoseconds on coarser steps
  tran 50p $&tmax 0 20p
  while nit < 8
    let n = nc + 1
    while n <= ncyc
      let dm = -1
      meas tran dm trig v(tap0) val=$&vh rise=$&n targ v(tap8) val=$&vh rise=$&n
      if dm <= 0
        echo "error: cycle $&n: no tap0 or tap8 edge"
        quit 1
      end
      let dcyc[n] = (dm - tp)*1e12
      let n = n + 1
    end
    let err = dcyc[ncyc]
    let drift = (dcyc[ncyc] - dcyc[ncyc-2])/2
    let g1 = dcyc[ncyc-2] - dcyc[ncyc-4]
    let g2 = dcyc[ncyc] - dcyc[ncyc-2]
    let dinf = err
    if (g1*g2 > 0) & (abs(g2) < 0.9*abs(g1))
      let dinf = err + g2*g2/(g1 - g2)
    end
    echo "taps: cycle $&ncyc vctrl $&vn V D - T $&err ps, settling to $&dinf ps"
    if (abs(err) < 0.2) & (abs(dcyc[ncyc-1]) < 0.2) & (abs(drift) < 0.05)
      let done = 1
      break
    end

    * wait two more cycles where the settled D is already close enough
    if (abs(dinf) < 0.15) & (nextra < 3)
      let nextra = nextra + 1
      let nc = ncyc
      let ncyc = ncyc + 2
    else
      let elist[nit] = dinf
      if nit > 0
        * take the secant only from two readings that differ by more than 1 ps, with the sign
        * of a line that is faster at higher vctrl, and keep the last slope otherwise
        let ds = elist[nit] - elist[nit-1]
        if (abs(ds) > 1) & (ds*(vlist[nit] - vlist[nit-1]) < 0)
          let slope = ds*1e-12/(vlist[nit] - vlist[nit-1])
        end
      end
      let vn = vn - dinf*1e-12/slope
      if (vn < 0.30) | (vn > 0.85)
        echo "error: vctrl $&vn V outside the window"
        quit 1
      end
      let nit = nit + 1
      let vlist[nit] = vn
      let nextra = 0
      alter vc dc = $&vn
      let wait = 8
      if abs(dinf) > 3
        let wait = 10
      end
      let nc = ncyc
      let ncyc = ncyc + wait
    end
    if ncyc > 80
      break
    end
    let tstop = ncyc*tp + 4e-9
    delete all
    stop when time > $&tstop
    resume
  end
  if done = 0
    echo "error: D = T within 0.2 ps not reached, last D - T $&err ps"
    quit 1
  end
  if (vn < vmid) | (band = 0)
    break
  end
  echo "taps: band $&band locks above v_mid, so the search keeps the next faster band"
  let band = band - 1
  delete all
  destroy all
  let pass = pass + 1
end

* stage spacing over the last two cycles
let sp = 0*sp
let n = ncyc - 1
while n <= ncyc
  let ek = -1
  meas tran ek trig v(tap0) val=$&vh rise=$&n targ v(tap1) val=$&vh rise=$&n
  let sp[0] = sp[0] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap1) val=$&vh rise=$&n targ v(tap2) val=$&vh rise=$&n
  let sp[1] = sp[1] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap2) val=$&vh rise=$&n targ v(tap3) val=$&vh rise=$&n
  let sp[2] = sp[2] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap3) val=$&vh rise=$&n targ v(tap4) val=$&vh rise=$&n
  let sp[3] = sp[3] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap4) val=$&vh rise=$&n targ v(tap5) val=$&vh rise=$&n
  let sp[4] = sp[4] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap5) val=$&vh rise=$&n targ v(tap6) val=$&vh rise=$&n
  let sp[5] = sp[5] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap6) val=$&vh rise=$&n targ v(tap7) val=$&vh rise=$&n
  let sp[6] = sp[6] + ek/2
  let nbad = nbad + (ek le 0)
  let ek = -1
  meas tran ek trig v(tap7) val=$&vh rise=$&n targ v(tap8) val=$&vh rise=$&n
  let sp[7] = sp[7] + ek/2
  let nbad = nbad + (ek le 0)
  let n = n + 1
end
if nbad > 0
  echo "error: $&nbad stage spacings not measured"
  quit 1
end
let sw = 0
let k = 0
while k < 8
  let d = (sp[k] - t8)/t8*100
  let j = k + 1
  echo "taps: tap$&k to tap$&j spacing error $&d %"
  if abs(d) > sw
    let sw = abs(d)
    let kw = k
  end
  let k = k + 1
end

echo "lock_band = $&band"
echo "lock_vctrl_v = $&vn"
let err = abs(err)
echo "lock_err_ps = $&err"
echo "lock_cycles = $&ncyc"
echo "spacing_worst_stage = $&kw"
echo "spacing_err_pct = $&sw"
rusage time
.endc
.end
