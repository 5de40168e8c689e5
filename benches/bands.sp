* bands: the delay line's band bench (specification, "How each row is measured", bands)
* The line alone: rx -> dline, every tap with three standard tap inputs (tload).
* One rising input edge per run; D = tap0 rising -> tap8 rising (the same edge),
* at VDD/2. Each band 0..7 at vctrl = 0.80 V (D_min), 0.35 V (D_max) and
* 0.63 V (D_mid, for the lead). The run stops as soon as tap8 has crossed.
* Then one run at 150 MHz (50 % duty) in the band the search would choose (the
* slowest with D_mid < T, band 0 if none) at vctrl = 0.63 V: the mean supply
* power of the whole dline (replica, eight stages, dummy, dlbias) and of rx,
* over 4 periods after 33 ns.
* A figure whose measure failed is not printed (the run then fails).
.include analog/dline.sp

vsup vdd 0 {vdd}
vsl vddl 0 {vdd}
vsr vddr 0 {vdd}
vin inp 0 pulse(0 {vdd} 2n 0.5n 0.5n 40n 80n)
vc vctrl 0 0.8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
Xrx inp in vddr 0 rx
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

.option method=trap
.control
set num_threads=1
let vv = @vsup[dc]
let vh = vv/2
let nbad = 0
let dmin = vector(8)
let dmax = vector(8)
let dmid = vector(8)
let vset = vector(3)
let vset[0] = 0.80
let vset[1] = 0.35
let vset[2] = 0.63
let b = 0
while b < 8
  let x0 = vv*(b - 2*floor(b/2))
  let x1 = vv*(floor(b/2) - 2*floor(b/4))
  let x2 = vv*floor(b/4)
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  let k = 0
  while k < 3
    let vk = vset[k]
    alter vc dc = $&vk
    stop when v(tap8) > $&vh
    tran 50p 80n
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
  let b = b + 1
end
if nbad = 0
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
  let tp = 1000/150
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
  alter vb0 dc = $&x0
  alter vb1 dc = $&x1
  alter vb2 dc = $&x2
  alter vc dc = 0.63
  alter @vin[pulse] = [ 0 $&vv 1n 0.2n 0.2n 3.1333n 6.6667n ]
  tran 50p 60n
  let il = 1
  let ir = 1
  meas tran il avg i(vsl) from=33.333n to=60n
  meas tran ir avg i(vsr) from=33.333n to=60n
  if (il < 0) & (ir < 0)
    let pl = -il*vv*1e6
    let pr = -ir*vv*1e6
    echo "power_band = $&bs"
    echo "line_power_uw = $&pl"
    echo "rx_power_uw = $&pr"
  else
    echo "error: power measure failed"
  end
else
  echo "error: $&nbad measures failed, no figures printed"
end
.endc
.end
