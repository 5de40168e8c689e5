* bands: delay line range, bands, lock points and tap spacing
.include analog/dline.sp

* supplies: line, receiver, tap inputs, logic
vsup vdd 0 {vdd}
vsl vddl 0 {vdd}
vsr vddr 0 {vdd}
vlog vddg 0 {vdd}

* reference through 1 kOhm with 1 ns edges
vin inp 0 pulse(0 {vdd} 0.2n 1n 1n 40n 80n)
Rs inp inr 1k
Xrx inr in vddr 0 rx

* band bits from the logic's output cells
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
Xd0 b0 s0 vddg 0 sg13g2_buf_2
Xd1 b1 s1 vddg 0 sg13g2_buf_2
Xd2 b2 s2 vddg 0 sg13g2_buf_2
Xwb0 b0 0 cparasitic c=21f
Xwb1 b1 0 cparasitic c=21f
Xwb2 b2 0 cparasitic c=21f

* the line and three standard tap inputs a tap
vc vctrl 0 0.8
Xl in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vddl 0 dline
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

* Skip the plain Newton start of each operating point: at ss, -40 C it can step into a NaN
* from all-zero node voltages, and every homotopy after it then fails.
.option method=trap noopiter klu
.control
set num_threads=1
let vv = @vsup[dc]
let vh = vv/2
let vlo = 0.1*vv
let vhi = 0.9*vv
let vsa = vh - 0.06
let vsb = vh + 0.06
let nbad = 0
let dmin = vector(8)
let dmax = vector(8)
let dmid = vector(8)
let vset = vector(3)
let vset[0] = 0.80
let vset[1] = 0.35
let vset[2] = 0.63

* delay of one edge, every band at the window's ends and v_mid
* Cap the step at 200 ps, not 50 ps. At tt, -40 C that moved D by -50 to +120 ps (at most
* 1.3 %), far inside the range and overlap rows, and halved the cost of these 24 runs.
let b = 0
while b < 8
  let x0 = vv*(b - 2*floor(b/2))
  let x1 = vv*(floor(b/2) - 2*floor(b/4))
  let x2 = vv*floor(b/4)
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2
  let k = 0
  while k < 3
    let vk = vset[k]
    alter vc dc = $&vk
    stop when v(tap8) > $&vh
    tran 50p 80n 0 200p
    let t0 = -1
    let t8 = -1
    meas tran t0 when v(tap0)=$&vh rise=1
    meas tran t8 when v(tap8)=$&vh rise=1
    if (t0 > 0) & (t8 > t0)
      let d = (t8 - t0)*1e9
    else
      let d = -1
      let nbad = nbad + 1
      echo "error: band $&b vctrl $&vk: no tap0 or tap8 edge"
    end
    if k = 0
      let dmin[b] = d
    end
    if k = 1
      let dmax[b] = d
    end
    if k = 2
      let dmid[b] = d
    end
    delete all
    destroy all
    let k = k + 1
  end
  echo "progress: band $&b done"
  let b = b + 1
end
if nbad > 0
  echo "error: $&nbad delay measures failed, no figures printed"
  quit 1
end

* print the band table
let a = dmin[0]
echo "d_min_b0_ns = $&a"
let a = dmax[0]
echo "d_max_b0_ns = $&a"
let a = dmid[0]
echo "d_mid_b0_ns = $&a"
let a = dmin[1]
echo "d_min_b1_ns = $&a"
let a = dmax[1]
echo "d_max_b1_ns = $&a"
let a = dmid[1]
echo "d_mid_b1_ns = $&a"
let a = dmin[2]
echo "d_min_b2_ns = $&a"
let a = dmax[2]
echo "d_max_b2_ns = $&a"
let a = dmid[2]
echo "d_mid_b2_ns = $&a"
let a = dmin[3]
echo "d_min_b3_ns = $&a"
let a = dmax[3]
echo "d_max_b3_ns = $&a"
let a = dmid[3]
echo "d_mid_b3_ns = $&a"
let a = dmin[4]
echo "d_min_b4_ns = $&a"
let a = dmax[4]
echo "d_max_b4_ns = $&a"
let a = dmid[4]
echo "d_mid_b4_ns = $&a"
let a = dmin[5]
echo "d_min_b5_ns = $&a"
let a = dmax[5]
echo "d_max_b5_ns = $&a"
let a = dmid[5]
echo "d_mid_b5_ns = $&a"
let a = dmin[6]
echo "d_min_b6_ns = $&a"
let a = dmax[6]
echo "d_max_b6_ns = $&a"
let a = dmid[6]
echo "d_mid_b6_ns = $&a"
let a = dmin[7]
echo "d_min_b7_ns = $&a"
let a = dmax[7]
echo "d_max_b7_ns = $&a"
let a = dmid[7]
echo "d_mid_b7_ns = $&a"

* range and overlap
let flo = 1000/dmax[7]
let fhi = 1000/dmin[0]
echo "f_low_mhz = $&flo"
echo "f_high_mhz = $&fhi"
let ov = 1e9
let b = 0
while b < 7
  let w1 = dmax[b] - dmin[b]
  let w2 = dmax[b+1] - dmin[b+1]
  let wn = w1
  if w2 < w1
    let wn = w2
  end
  let o = (dmax[b] - dmin[b+1])/wn*100
  if o < ov
    let ov = o
  end
  let b = b + 1
end
echo "overlap_min_pct = $&ov"

* lock at 150 MHz, then 75 MHz, each in the band the search keeps
let fl = vector(2)
let fl[0] = 150
let fl[1] = 75
let j = 0
while j < 2
  let fr = fl[j]
  let tp = 1000/fr
  let bs = 0
  let b = 0
  while b < 8
    if dmid[b] < tp
      let bs = b
    end
    let b = b + 1
  end
  let x0 = vv*(bs - 2*floor(bs/2))
  let x1 = vv*(floor(bs/2) - 2*floor(bs/4))
  let x2 = vv*floor(bs/4)
  alter vs0 dc = $&x0
  alter vs1 dc = $&x1
  alter vs2 dc = $&x2

* first guess from the quadratic through the three points of the band
  let y1 = dmax[bs]
  let y2 = dmid[bs]
  let y3 = dmin[bs]
  let lo = 0.35
  let hi = 0.80
  let it = 0
  while it < 40
    let v = (lo + hi)/2
    let q = y1*(v - 0.63)*(v - 0.80)/((0.35 - 0.63)*(0.35 - 0.80)) + y2*(v - 0.35)*(v - 0.80)/((0.63 - 0.35)*(0.63 - 0.80)) + y3*(v - 0.35)*(v - 0.63)/((0.80 - 0.35)*(0.80 - 0.63))
    if q > tp
      let lo = v
    else
      let hi = v
    end
    let it = it + 1
  end
  let vn = (lo + hi)/2
  let sl = 2*y1*vn/((0.35 - 0.63)*(0.35 - 0.80)) - y1*(0.63 + 0.80)/((0.35 - 0.63)*(0.35 - 0.80)) + 2*y2*vn/((0.63 - 0.35)*(0.63 - 0.80)) - y2*(0.35 + 0.80)/((0.63 - 0.35)*(0.63 - 0.80)) + 2*y3*vn/((0.80 - 0.35)*(0.80 - 0.63)) - y3*(0.35 + 0.63)/((0.80 - 0.35)*(0.80 - 0.63))

  let sq = sl

* refine it with two single edges, which cost little
* Keep 50 ps steps here. The slope comes from two edges a few mV apart, and the coarser
* step's error in D swamped it at ss_hot, -40 C.
  alter @vin[pulse] = [ 0 $&vv 0.2n 1n 1n 40n 80n ]
  let vp = 0
  let ep = 0
  let err = 0
  let toff = 0
  let it = 0
  while it < 2
    alter vc dc = $&vn
    stop when v(tap8) > $&vh
    tran 50p 80n
    let t0 = -1
    let t8 = -1
    meas tran t0 when v(tap0)=$&vh rise=1
    meas tran t8 when v(tap8)=$&vh rise=1
    if (t0 < 0) | (t8 < t0)
      echo "error: $&fr MHz: no tap0 or tap8 edge at vctrl $&vn"
      quit 1
    end
    let err = (t8 - t0)*1e9 - tp
    let toff = t0*1e9 - 0.2
    delete all
    destroy all
    if it = 1
      let sl = (err - ep)/(vn - vp)
      if (sl/sq < 0.3) | (sl/sq > 3)
        let sl = sq
      end
    end
    let vp = vn
    let ep = err
    let vn = vn - err/sl
    let it = it + 1
  end

* find vctrl with D = T by secant steps, a clocked run each
  if fr > 100
    let nskip = 3
    let nmeas = 3
  else
    let nskip = 2
    let nmeas = 2
  end

* Stop each clocked run 1.5 ns after tap8's last measured edge. tap4's 10 % point on its
* fall comes at most 0.7 ns after that edge.
  let tstop = (2.5 + (nskip + nmeas)*tp + toff)*1e-9
  let pws = (tp/2 - 1)*1e-9
  let tps = tp*1e-9
  alter @vin[pulse] = [ 0 $&vv 1n 1n 1n $&pws $&tps ]
  let sp = vector(8)
  let spp = vector(8)
  let e = vector(9)
  let trs = 0
  let tfs = 0
  let trp = 0
  let tfp = 0
  let srs = 0
  let sfs = 0
  let srp = 0
  let sfp = 0
  let ilp = 0
  let irp = 0
  let w = 0
  let il = 1
  let ir = 1
  let err = 1
  let done = 0
  let it = 0
  while it < 5
    alter vc dc = $&vn
    tran 50p $&tstop
    let dsum = 0
    let sp = 0*sp
    let trs = 0
    let tfs = 0
    let srs = 0
    let sfs = 0
    let n = nskip + 1
    while n <= nskip + nmeas
      let e0 = -1
      let e1 = -1
      let e2 = -1
      let e3 = -1
      let e4 = -1
      let e5 = -1
      let e6 = -1
      let e7 = -1
      let e8 = -1
      meas tran e0 when v(tap0)=$&vh rise=$&n
      meas tran e1 when v(tap1)=$&vh rise=$&n
      meas tran e2 when v(tap2)=$&vh rise=$&n
      meas tran e3 when v(tap3)=$&vh rise=$&n
      meas tran e4 when v(tap4)=$&vh rise=$&n
      meas tran e5 when v(tap5)=$&vh rise=$&n
      meas tran e6 when v(tap6)=$&vh rise=$&n
      meas tran e7 when v(tap7)=$&vh rise=$&n
      meas tran e8 when v(tap8)=$&vh rise=$&n
      let e[0] = e0
      let e[1] = e1
      let e[2] = e2
      let e[3] = e3
      let e[4] = e4
      let e[5] = e5
      let e[6] = e6
      let e[7] = e7
      let e[8] = e8
      let k = 0
      while k < 8
        if (e[k] < 0) | (e[k+1] < e[k])
          echo "error: $&fr MHz: tap $&k edges out of order in cycle $&n"
          quit 1
        end
        let sp[k] = sp[k] + (e[k+1] - e[k])*1e9/nmeas
        let k = k + 1
      end
      let dsum = dsum + e8 - e0
      let r1 = -1
      let r9 = -1
      let f9 = -1
      let f1 = -1
      meas tran r1 when v(tap4)=$&vlo rise=$&n
      meas tran r9 when v(tap4)=$&vhi rise=$&n
      meas tran f9 when v(tap4)=$&vhi fall=$&n
      meas tran f1 when v(tap4)=$&vlo fall=$&n
      if (r1 < 0) | (r9 < r1) | (f9 < 0) | (f1 < f9)
        echo "error: $&fr MHz: tap4 edge not found in cycle $&n"
        quit 1
      end
      let trs = trs + (r9 - r1)*1e12/nmeas
      let tfs = tfs + (f1 - f9)*1e12/nmeas

* slope of tap4 at VDD/2, from its crossings 60 mV either side (DR22)
      let ra = -1
      let rb = -1
      let fb = -1
      let fa = -1
      meas tran ra when v(tap4)=$&vsa rise=$&n
      meas tran rb when v(tap4)=$&vsb rise=$&n
      meas tran fb when v(tap4)=$&vsb fall=$&n
      meas tran fa when v(tap4)=$&vsa fall=$&n
      if (ra < 0) | (rb < ra) | (fb < 0) | (fa < fb)
        echo "error: $&fr MHz: tap4 slope not found in cycle $&n"
        quit 1
      end
      let srs = srs + 120/((rb - ra)*1e12)/nmeas
      let sfs = sfs + 120/((fa - fb)*1e12)/nmeas
      let n = n + 1
    end
    let il = 1
    let ir = 1
    let tm0 = (2 + nskip*tp)*1e-9
    let tm1 = (2 + (nskip + nmeas)*tp)*1e-9
    meas tran il avg i(vsl) from=$&tm0 to=$&tm1
    meas tran ir avg i(vsr) from=$&tm0 to=$&tm1
    if (il > 0) | (ir > 0)
      echo "error: $&fr MHz: power measure failed"
      quit 1
    end
    let err = (dsum/nmeas*1e9 - tp)*1000
    echo "progress: $&fr MHz band $&bs vctrl $&vn D - T = $&err ps"
    destroy all
    if abs(err) < 1
      let done = 1
      break
    end

* From the second run on, with the last two runs within 100 ps of D = T, take every figure at
* D = T on the line through them. It saves a third run. At tt, 27 C the line through runs at
* +72 and -29 ps gave a vctrl at which a third run measured +0.77 ps (0.1 ps a stage).
    let w = 9
    if (it > 0) & (abs(err) < 100) & (abs(ep) < 100) & (abs(err - ep) > 0.5)
      let w = ep/(ep - err)
    end

* Interpolate only between the two runs or just beyond them. Two runs a few tenths of a mV
* apart differ by a few ps of noise, and their line can point far away.
    if (w > -0.5) & (w < 1.5)
      let sp = spp + w*(sp - spp)
      let trs = trp + w*(trs - trp)
      let tfs = tfp + w*(tfs - tfp)
      let srs = srp + w*(srs - srp)
      let sfs = sfp + w*(sfs - sfp)
      let il = ilp + w*(il - ilp)
      let ir = irp + w*(ir - irp)
      let vn = vp + w*(vn - vp)
      echo "progress: $&fr MHz figures taken at D = T between the last two runs, weight $&w"
      let done = 1
      break
    end
    let spp = sp
    let trp = trs
    let tfp = tfs
    let srp = srs
    let sfp = sfs
    let ilp = il
    let irp = ir
    if it = 0
      let vp = vn
      let ep = err
      let vn = vn - err/1000/sl
    else

* Step along the secant, or along the band's own slope where the secant is noise
      let vq = vn - err/1000/sq
      if abs(err - ep) > 0.5
        let sec = (err - ep)/1000/(vn - vp)
        if (sec/sq > 0.3) & (sec/sq < 3)
          let vq = vn - err*(vn - vp)/(err - ep)
        end
      end
      let vp = vn
      let ep = err
      let vn = vq
    end
    if (vn < 0.30) | (vn > 0.85)
      echo "error: $&fr MHz: vctrl $&vn outside the window"
      quit 1
    end
    let it = it + 1
  end
  if done = 0
    echo "error: $&fr MHz: D = T not reached, last error $&err ps"
    quit 1
  end

* largest stage spacing error against T/8
  let k = 0
  while k < 8
    let a = sp[k]
    let ka = k + 1
    echo "progress: $&fr MHz spacing tap$&k to tap$&ka $&a ns"
    let k = k + 1
  end
  let sw = 0
  let k = 0
  while k < 8
    let e = abs(sp[k] - tp/8)/(tp/8)*100
    if e > sw
      let sw = e
    end
    let k = k + 1
  end
  if j = 0
    let pl = -il*vv*1e6
    let pr = -ir*vv*1e6
    echo "line_power_uw = $&pl"
    echo "rx_power_uw = $&pr"
    echo "lock_band_150 = $&bs"
    echo "lock_vctrl_150_v = $&vn"
    echo "lock_err_150_ps = $&err"
    echo "tap_sys_150_pct = $&sw"
    echo "tap_rise_150_ps = $&trs"
    echo "tap_fall_150_ps = $&tfs"
    let sm = srs
    if sfs < sm
      let sm = sfs
    end
    echo "tap_slope_150_mv_ps = $&sm"
  else
    echo "lock_band_75 = $&bs"
    echo "lock_vctrl_75_v = $&vn"
    echo "lock_err_75_ps = $&err"
    echo "tap_sys_75_pct = $&sw"
    echo "tap_rise_75_ps = $&trs"
    echo "tap_fall_75_ps = $&tfs"
    let sm = srs
    if sfs < sm
      let sm = sfs
    end
    echo "tap_slope_75_mv_ps = $&sm"
  end
  let j = j + 1
end

* log the run's CPU time for the CI budget (scripts/cpu_table.py)
rusage time
.endc
.end
