* cells: output path, samplers and clock-loss cell
.include analog/dline.sp
.param T=6.6667n trr=1.5n trf=0.9n tw={T/2-trr/2-trf/2} trs=0.25n
+ w35={0.35*T-trr/2-trf/2} w65={0.65*T-trr/2-trf/2} ws35={0.35*T-trs} ws65={0.65*T-trs}
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* ---------------------------------------------------------------- the line at 150 MHz
* reference through 1 kOhm with 1 ns edges: one edge for the band search, then clocked
vin inp 0 pulse(0 {vdd} 0.2n 1n 1n 40n 80n)
Rs inp inr 1k
Xrx inr in vdd 0 rx

* band bits from the logic's output cells
vbs0 bs0 0 0
vbs1 bs1 0 0
vbs2 bs2 0 0
Xdb0 b0 bs0 vdd 0 sg13g2_buf_2
Xdb1 b1 bs1 vdd 0 sg13g2_buf_2
Xdb2 b2 bs2 vdd 0 sg13g2_buf_2
Xw_b0 b0 0 cparasitic c=21f
Xw_b1 b1 0 cparasitic c=21f
Xw_b2 b2 0 cparasitic c=21f

vc vctrl 0 0.63
Xl in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd 0 dline

* tap inputs as in the core: the combiner and two tload on taps 0 to 7, three tload on tap8
Xt0a tap0 vdd 0 tload
Xt0b tap0 vdd 0 tload
Xt1a tap1 vdd 0 tload
Xt1b tap1 vdd 0 tload
Xt2a tap2 vdd 0 tload
Xt2b tap2 vdd 0 tload
Xt3a tap3 vdd 0 tload
Xt3b tap3 vdd 0 tload
Xt4a tap4 vdd 0 tload
Xt4b tap4 vdd 0 tload
Xt5a tap5 vdd 0 tload
Xt5b tap5 vdd 0 tload
Xt6a tap6 vdd 0 tload
Xt6b tap6 vdd 0 tload
Xt7a tap7 vdd 0 tload
Xt7b tap7 vdd 0 tload
Xt8a tap8 vdd 0 tload
Xt8b tap8 vdd 0 tload
Xt8c tap8 vdd 0 tload

* ---------------------------------------------------------------- chain on the line's taps
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 d1 vddp 0 comb
xdiv2 d1 d2 vddp 0 tspc
xdiv4 d2 d4 vddp 0 tspc
xmux d1 d2 d4 s0 s1 mo vdd 0 omux
xobuf mo clk_out vddp 0 obuf
cload clk_out 0 100f
Xw_d1 d1 0 cparasitic c=6f
Xw_d2 d2 0 cparasitic c=6f
Xw_d4 d4 0 cparasitic c=5f
Xw_mo mo 0 cparasitic c=4f

* select lines from the logic's own output cell, after the lock: /2 at 68.7 ns, /4 at 80.7 ns,
* /1 at 91.9 ns, at the same phases of the reference as in the bench with ideal taps
vs0 s0i 0 pwl(0 0 68.66n 0 68.76n {vdd} 80.70n {vdd} 80.80n 0)
vs1 s1i 0 pwl(0 0 80.70n 0 80.80n {vdd} 91.87n {vdd} 91.97n 0)
xbs0 s0 s0i vdd 0 sg13g2_buf_2
xbs1 s1 s1i vdd 0 sg13g2_buf_2
Xw_s0 s0 0 cparasitic c=21f
Xw_s1 s1 0 cparasitic c=21f

* ---------------------------------------------------------------- combiners on ideal taps
* two combiners on taps whose rising edges cross vdd/2 T/8 apart as the line's, the same in both,
* one at 35 % duty (ti) and one at 65 % (tj): 0.25 ns edges in cycles 5 to 8 and the line's slopes
* in cycles 9 to 12. Both run in the same cycles, so that they share every time step. One
* combiner taking both duties in turn gave up to 3.8 ps between them at ff_cold on 30 ps steps, all
* of it from the steps, because the falling ramps' corners (breakpoints, where the step is cut and
* trap drops to first order) fell inside the output edge at one duty only. Start them after the
* line's clocked trials, which end at 30.2 ns, so that the trials do not pay for their edges.
vi0a ti0 ni0a pulse(0 {vdd} {1n+5*T+0*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi0b ni0a ni0z pulse(0 {vdd} {1n+9*T+0*T/8} {trr} {trf} {w35} {T} 4)
vi1a ti1 ni1a pulse(0 {vdd} {1n+5*T+1*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi1b ni1a 0 pulse(0 {vdd} {1n+9*T+1*T/8} {trr} {trf} {w35} {T} 4)
vi2a ti2 ni2a pulse(0 {vdd} {1n+5*T+2*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi2b ni2a 0 pulse(0 {vdd} {1n+9*T+2*T/8} {trr} {trf} {w35} {T} 4)
vi3a ti3 ni3a pulse(0 {vdd} {1n+5*T+3*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi3b ni3a 0 pulse(0 {vdd} {1n+9*T+3*T/8} {trr} {trf} {w35} {T} 4)
vi4a ti4 ni4a pulse(0 {vdd} {1n+5*T+4*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi4b ni4a 0 pulse(0 {vdd} {1n+9*T+4*T/8} {trr} {trf} {w35} {T} 4)
vi5a ti5 ni5a pulse(0 {vdd} {1n+5*T+5*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi5b ni5a 0 pulse(0 {vdd} {1n+9*T+5*T/8} {trr} {trf} {w35} {T} 4)
vi6a ti6 ni6a pulse(0 {vdd} {1n+5*T+6*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi6b ni6a 0 pulse(0 {vdd} {1n+9*T+6*T/8} {trr} {trf} {w35} {T} 4)
vi7a ti7 ni7a pulse(0 {vdd} {1n+5*T+7*T/8+0.625n} {trs} {trs} {ws35} {T} 4)
vi7b ni7a 0 pulse(0 {vdd} {1n+9*T+7*T/8} {trr} {trf} {w35} {T} 4)
vj0a tj0 nj0a pulse(0 {vdd} {1n+5*T+0*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj0b nj0a nj0z pulse(0 {vdd} {1n+9*T+0*T/8} {trr} {trf} {w65} {T} 4)
vj1a tj1 nj1a pulse(0 {vdd} {1n+5*T+1*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj1b nj1a 0 pulse(0 {vdd} {1n+9*T+1*T/8} {trr} {trf} {w65} {T} 4)
vj2a tj2 nj2a pulse(0 {vdd} {1n+5*T+2*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj2b nj2a 0 pulse(0 {vdd} {1n+9*T+2*T/8} {trr} {trf} {w65} {T} 4)
vj3a tj3 nj3a pulse(0 {vdd} {1n+5*T+3*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj3b nj3a 0 pulse(0 {vdd} {1n+9*T+3*T/8} {trr} {trf} {w65} {T} 4)
vj4a tj4 nj4a pulse(0 {vdd} {1n+5*T+4*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj4b nj4a 0 pulse(0 {vdd} {1n+9*T+4*T/8} {trr} {trf} {w65} {T} 4)
vj5a tj5 nj5a pulse(0 {vdd} {1n+5*T+5*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj5b nj5a 0 pulse(0 {vdd} {1n+9*T+5*T/8} {trr} {trf} {w65} {T} 4)
vj6a tj6 nj6a pulse(0 {vdd} {1n+5*T+6*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj6b nj6a 0 pulse(0 {vdd} {1n+9*T+6*T/8} {trr} {trf} {w65} {T} 4)
vj7a tj7 nj7a pulse(0 {vdd} {1n+5*T+7*T/8+0.625n} {trs} {trs} {ws65} {T} 4)
vj7b nj7a 0 pulse(0 {vdd} {1n+9*T+7*T/8} {trr} {trf} {w65} {T} 4)
* hold tap0 high until 2 ns, so that a window is open and drives each output at the operating
* point: with every ideal tap low both outputs floated, and source stepping failed at ff_cold
vi0z ni0z 0 pulse({vdd} 0 2n 0.25n 0.25n 10u 20u)
vj0z nj0z 0 pulse({vdd} 0 2n 0.25n 0.25n 10u 20u)
xcombi ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 ci vdd 0 comb
xdivi ci ci2 vdd 0 tspc
xli ci vdd 0 tload
Xw_ci ci 0 cparasitic c=6f
Xw_ci2 ci2 0 cparasitic c=6f
xcombj tj0 tj1 tj2 tj3 tj4 tj5 tj6 tj7 cj vdd 0 comb
xdivj cj cj2 vdd 0 tspc
xlj cj vdd 0 tload
Xw_cj cj 0 cparasitic c=6f
Xw_cj2 cj2 0 cparasitic c=6f

* ---------------------------------------------------------------- clk_ctl divider at 75 MHz, band-7 edges
vck75 ck75 0 pulse(0 {vdd} 2n 2.7n 1.63n 4.5n 13.333n 12)
xslow ck75 q75 vdd 0 tspc
Xw_q75 q75 0 cparasitic c=13f

* ---------------------------------------------------------------- samplers
* line delay D = T (a), 0.5T (b), 1.5T (c); d as a, with tap6 rising at T/8, at 5T/8 and
* not at all in turn, so that shl and shs change both ways whatever clk_ctl's phase
vst0 st0 0 pulse(0 {vdd} 1n {trr} {trf} {tw} {T} 18)
vst2a st2a 0 pulse(0 {vdd} {1n+2*T/8} {trr} {trf} {tw} {T} 18)
vst2b st2b 0 pulse(0 {vdd} {1n+1*T/8} {trr} {trf} {tw} {T} 18)
vst2c st2c 0 pulse(0 {vdd} {1n+3*T/8} {trr} {trf} {tw} {T} 18)
vst6a st6a 0 pulse(0 {vdd} {1n+6*T/8} {trr} {trf} {tw} {T} 18)
vst6b st6b 0 pulse(0 {vdd} {1n+3*T/8} {trr} {trf} {tw} {T} 18)
vst6c st6c 0 pulse(0 {vdd} {1n+9*T/8} {trr} {trf} {tw} {T} 18)
vst6d st6d n6d pulse(0 {vdd} {1n+T/8} {trr} {trf} {tw} {3*T} 6)
vst6e n6d 0 pulse(0 {vdd} {1n+13*T/8} {trr} {trf} {tw} {3*T} 6)

* clk_ctl of each sampler from its own tap2 divider
xcka st2a cka vdd 0 tspc
xckb st2b ckb vdd 0 tspc
xckc st2c ckc vdd 0 tspc
xckd st2a ckd vdd 0 tspc
Xw_cka cka 0 cparasitic c=13f
Xw_ckb ckb 0 cparasitic c=13f
Xw_ckc ckc 0 cparasitic c=13f
Xw_ckd ckd 0 cparasitic c=13f

* detector pulses from 0.2 ns after tap0 to 0.7T, pattern per reference cycle n:
* up in 0 3 4 8 11 14 17, dn in 1 5 6 10 13 15
vup upi 0 pwl(0 0 {1.95n+0*T} 0 {2.05n+0*T} {vdd} {1.75n+0.7*T} {vdd} {1.85n+0.7*T} 0
+ {1.95n+3*T} 0 {2.05n+3*T} {vdd} {1.75n+3.7*T} {vdd} {1.85n+3.7*T} 0
+ {1.95n+4*T} 0 {2.05n+4*T} {vdd} {1.75n+4.7*T} {vdd} {1.85n+4.7*T} 0
+ {1.95n+8*T} 0 {2.05n+8*T} {vdd} {1.75n+8.7*T} {vdd} {1.85n+8.7*T} 0
+ {1.95n+11*T} 0 {2.05n+11*T} {vdd} {1.75n+11.7*T} {vdd} {1.85n+11.7*T} 0
+ {1.95n+14*T} 0 {2.05n+14*T} {vdd} {1.75n+14.7*T} {vdd} {1.85n+14.7*T} 0
+ {1.95n+17*T} 0 {2.05n+17*T} {vdd} {1.75n+17.7*T} {vdd} {1.85n+17.7*T} 0)
vdn dni 0 pwl(0 0 {1.95n+1*T} 0 {2.05n+1*T} {vdd} {1.75n+1.7*T} {vdd} {1.85n+1.7*T} 0
+ {1.95n+5*T} 0 {2.05n+5*T} {vdd} {1.75n+5.7*T} {vdd} {1.85n+5.7*T} 0
+ {1.95n+6*T} 0 {2.05n+6*T} {vdd} {1.75n+6.7*T} {vdd} {1.85n+6.7*T} 0
+ {1.95n+10*T} 0 {2.05n+10*T} {vdd} {1.75n+10.7*T} {vdd} {1.85n+10.7*T} 0
+ {1.95n+13*T} 0 {2.05n+13*T} {vdd} {1.75n+13.7*T} {vdd} {1.85n+13.7*T} 0
+ {1.95n+15*T} 0 {2.05n+15*T} {vdd} {1.75n+15.7*T} {vdd} {1.85n+15.7*T} 0)
xbup up upi vdd 0 sg13g2_buf_2
xbdn dn dni vdd 0 sg13g2_buf_2
Xw_up up 0 cparasitic c=7f
Xw_dn dn 0 cparasitic c=7f

xsampa cka up dn st0 st6a sua sda shla shsa vdd 0 tsamp
xsampb ckb up dn st0 st6b sub sdb shlb shsb vdd 0 tsamp
xsampc ckc up dn st0 st6c suc sdc shlc shsc vdd 0 tsamp
xsampd ckd up dn st0 st6d sud sdd shld shsd vdd 0 tsamp

* ---------------------------------------------------------------- clock-loss cells
* clk_ctl at 37.5 MHz for eight cycles, then stopped low (a) or stuck high (b) until 2.25 us, then
* running again. Keep eight cycles before the stop, because the cap starts at vdd and at ss_hot one
* pulse empties only part of it, so it reaches its clocked level only after six pulses.
vcka1 cla0 na pulse(0 {vdd} 5n 0.1n 0.1n 13.23n 26.667n 8)
vcka2 na 0 pulse(0 {vdd} 2250n 0.1n 0.1n 13.23n 26.667n 10)
vckb1 clb0 nb pulse(0 {vdd} 5n 0.1n 0.1n 13.23n 26.667n 8)
vckb2 nb nb2 pulse(0 {vdd} 2250n 0.1n 0.1n 13.23n 26.667n 10)
vckb3 nb2 0 pwl(0 0 223.332n 0 223.432n {vdd} 2249.9n {vdd} 2250n 0)
xbla cla cla0 vdd 0 sg13g2_buf_2
xblb clb clb0 vdd 0 sg13g2_buf_2
Xw_cla cla 0 cparasitic c=13f
Xw_clb clb 0 cparasitic c=13f
xlosa cla losta vdd 0 cklos
xlosb clb lostb vdd 0 cklos

* shunt every node by 1 TOhm: with the taps all low at t = 0 the combiner's output node and the
* dynamic nodes have no DC path, and the operating point failed at ss, -40 C
* go straight to source stepping, since gmin stepping failed at every try and cost 2500 iterations
.option method=trap rshunt=1e12 gminsteps=0
.control
set num_threads=1
let per = 6.6667e-9

* declare what outlives one analysis
let vv = @vdd[dc]
let vh = vv/2
let m_vdd = vv
let vmid = 0.63
let band = 0
let trial = 0
let bit = 4
let hasmid = 0
let x0 = 0
let x1 = 0
let x2 = 0
let dmid = 0*vector(8)
let va = 0
let vb = 0
let da = 0
let db = 0
let slope = 0
let vn = 0
let t0m = 0
let t8m = 0
let dm = 0
let k = 0
let n = 0
let dcyc = 0*vector(28)
let g1 = 0
let g2 = 0
let dinf = 0
let tstop = 0
let lock_ok = 1

* ======== run 0: the line's band and a first vctrl from single edges (clocks of cklos stopped)
* the band search at v_mid (0.63 V, the bias levels at tt): the slowest band whose delay is
* below T, in three steps as the logic takes them, on 100 ps steps (only the band is kept)
echo "cells: run 0, band search"
alter @vcka1[pulse] = [ 0 0 5n 0.1n 0.1n 13.23n 10u ]
alter @vckb1[pulse] = [ 0 0 5n 0.1n 0.1n 13.23n 10u ]
alter vc dc = $&vmid
while bit > 0.5
  let trial = band + bit
  let x2 = floor(trial/4)
  let x1 = floor((trial - 4*x2)/2)
  let x0 = (trial - 4*x2 - 2*x1)*vv
  let x1 = x1*vv
  let x2 = x2*vv
  alter vbs0 dc = $&x0
  alter vbs1 dc = $&x1
  alter vbs2 dc = $&x2
  stop when v(tap8) > $&vh
  tran 100p 40n
  let t0m = -1
  let t8m = -1
  meas tran t0m when v(tap0)=$&vh rise=1
  meas tran t8m when v(tap8)=$&vh rise=1
  if (t0m > 0) & (t8m > t0m)
    let dmid[trial] = t8m - t0m
    if (t8m - t0m) < per
      let band = trial
      let hasmid = 1
    end
  else
    echo "ERROR: band $&trial: no tap0 or tap8 edge at v_mid"
    let lock_ok = 0
  end
  delete all
  destroy all
  let bit = bit/2
end
let x2 = floor(band/4)
let x1 = floor((band - 4*x2)/2)
let x0 = (band - 4*x2 - 2*x1)*vv
let x1 = x1*vv
let x2 = x2*vv
alter vbs0 dc = $&x0
alter vbs1 dc = $&x1
alter vbs2 dc = $&x2

* one edge 50 mV slower than v_mid (and at v_mid where band 0 was not tried) gives the slope
let va = vmid
let vb = vmid - 0.05
let da = dmid[band]
let k = hasmid
while k < 2
  if k = 0
    alter vc dc = $&va
  else
    alter vc dc = $&vb
  end
  stop when v(tap8) > $&vh
  tran 50p 40n
  let t0m = -1
  let t8m = -1
  meas tran t0m when v(tap0)=$&vh rise=1
  meas tran t8m when v(tap8)=$&vh rise=1
  if (t0m < 0) | (t8m < t0m)
    echo "ERROR: band $&band: no tap0 or tap8 edge in the single-edge runs"
    let lock_ok = 0
    let t8m = t0m + per
  end
  if k = 0
    let da = t8m - t0m
  else
    let db = t8m - t0m
  end
  delete all
  destroy all
  let k = k + 1
end
let vn = vmid
if (db - da) > 1e-12
  let slope = (db - da)/(vb - va)
  let vn = va + (per - da)/slope
else
  echo "ERROR: band $&band: the line is not slower at lower vctrl"
  let lock_ok = 0
  let slope = -1e-8
end

* refine it by two secant steps on single edges, because the curve bends below v_mid and a
* straight line from v_mid missed the running line's lock point by 90 mV at fs_hot
let vp = vb
let ep = db - per
let k = 0
while k < 2
  if (vn < 0.30) | (vn > 0.85)
    break
  end
  alter vc dc = $&vn
  stop when v(tap8) > $&vh
  tran 50p 40n
  let t0m = -1
  let t8m = -1
  meas tran t0m when v(tap0)=$&vh rise=1
  meas tran t8m when v(tap8)=$&vh rise=1
  delete all
  destroy all
  if (t0m < 0) | (t8m < t0m)
    echo "ERROR: band $&band: no tap0 or tap8 edge in the refining single edges"
    let lock_ok = 0
    break
  end
  let e = t8m - t0m - per
  if abs(e - ep) > 1e-12
    let sl2 = (e - ep)/(vn - vp)
    if sl2 < 0
      let slope = sl2
    end
  end
  let vp = vn
  let ep = e
  let vn = vn - e/slope
  let k = k + 1
end

if (vn < 0.30) | (vn > 0.85)
  echo "ERROR: band $&band: single-edge lock point $&vn V outside the window"
  let lock_ok = 0
  let vn = vmid
end

* ======== clocked trials: the running line's lock point, by secant over short clocked runs
* A running line locks away from the single edge's lock point (about 6 mV above it at tt, band 2,
* and 17 to 21 mV below it at ss_hot, band 0). A vctrl step in the running line took more than ten
* cycles to settle at ss_hot, where the bias lines carry little current, while from the operating
* point D came within about 1 ps of its settled value by cycle 8 at tt, sf_hot, fs_hot and ss_hot.
* Each trial therefore starts from the operating point at its own vctrl and runs five reference
* cycles. The D of cycles 2 to 4 is
* extrapolated to the settled D (as a shrinking series where it is one, else with a ratio of 0.75
* a cycle, and as the mean of the last two where D alternates or moves by less than 2 ps a cycle),
* by at most 8 ps: from the operating point D moved by no more than 6 ps after cycle 4 at tt,
* sf_hot, fs_hot and ss_hot, while near the lock point at ss_hot the series overshot by up to 21 ps.
* Two trials are run, one where the first's settled D is within 5 ps of T, and the run below
* starts at the secant of the two.
let tstop = per/2 - 1e-9
alter @vin[pulse] = [ 0 $&vv 1n 1n 1n $&tstop $&per ]
let tstop = 1e-9 + 4*per + 2.5e-9
let m_vp = vn
let m_ep = 0
let trial = 0
while trial < 2
  alter vc dc = $&vn
  tran 5p $&tstop 0 30p
  let n = 2
  while n <= 4
    let dm = -1
    meas tran dm trig v(tap0) val=$&vh rise=$&n targ v(tap8) val=$&vh rise=$&n
    if dm < 0
      echo "ERROR: trial at $&vn V, cycle $&n: no tap0 or tap8 edge"
      let lock_ok = 0
      let dm = per
    end
    let dcyc[n] = dm - per
    let n = n + 1
  end
  destroy all
  let g1 = dcyc[3] - dcyc[2]
  let g2 = dcyc[4] - dcyc[3]
  let dinf = dcyc[4] + 3*g2
  if (g1*g2 > 0) & (abs(g2) < 0.9*abs(g1))
    let dinf = dcyc[4] + g2*g2/(g1 - g2)
  end
  if (g1*g2 <= 0) | (abs(g2) < 2e-12)
    let dinf = (dcyc[4] + dcyc[3])/2
  end
  if abs(dinf - dcyc[4]) > 8e-12
    let dinf = dcyc[4] + 8e-12*(dinf - dcyc[4])/abs(dinf - dcyc[4])
  end
  let m_a = dcyc[4]*1e12
  let m_b = dinf*1e12
  echo "cells: trial at vctrl $&vn V, cycle 4 D - T $&m_a ps, settling to $&m_b ps"
  * take the secant of the two trials as the slope where their settled D are more than 10 ps apart
  * and it has the line's sign: the single edge's slope was 1.45 ps/mV at tt against 7.8 ps/mV for
  * the running line
  if trial > 0
    if (abs(dinf - m_ep) > 10e-12) & (abs(vn - m_vp) > 1e-4)
      let m_x = (dinf - m_ep)/(vn - m_vp)
      if m_x < 0
        let slope = m_x
      end
    end
  end
  if abs(dinf) < 5e-12
    break
  end
  let m_vp = vn
  let m_ep = dinf
  let vn = vn - dinf/slope
  if (vn < 0.30) | (vn > 0.85)
    echo "ERROR: vctrl $&vn V outside the window"
    let lock_ok = 0
    let vn = vmid
    break
  end
  let trial = trial + 1
end

* ======== run 1: chain on the line, dividers, mux, samplers
* from the operating point at the trials' vctrl; after cycle 4 the settled D is taken from cycles
* 2 to 4 as in the trials, and where it is more than 5 ps from T vctrl takes one step by it. The
* output path is measured from 47.7 ns (cycle 8), where D had come within about 1 ps of its settled
* value in runs of the line alone from its operating point at tt, sf_hot and fs_hot, and where a
* step at cycle 4 has covered about half its move at ss_hot, so the step must stay small.
echo "cells: run 1, 122 ns, band $&band, vctrl $&vn V"
alter vc dc = $&vn
stop when time > $&tstop
tran 5p 122n 0 30p
let n = 2
while n <= 4
  let dm = -1
  meas tran dm trig v(tap0) val=$&vh rise=$&n targ v(tap8) val=$&vh rise=$&n
  if dm < 0
    echo "ERROR: cycle $&n: no tap0 or tap8 edge"
    let lock_ok = 0
    let dm = per
  end
  let dcyc[n] = dm - per
  let n = n + 1
end
let g1 = dcyc[3] - dcyc[2]
let g2 = dcyc[4] - dcyc[3]
let dinf = dcyc[4] + 3*g2
if (g1*g2 > 0) & (abs(g2) < 0.9*abs(g1))
  let dinf = dcyc[4] + g2*g2/(g1 - g2)
end
if (g1*g2 <= 0) | (abs(g2) < 2e-12)
  let dinf = (dcyc[4] + dcyc[3])/2
end
if abs(dinf - dcyc[4]) > 8e-12
  let dinf = dcyc[4] + 8e-12*(dinf - dcyc[4])/abs(dinf - dcyc[4])
end
* step by at most 3 mV (about 22 ps at ss_hot), so that the line settles by cycle 8; a larger
* error fails the lock bound below
if abs(dinf) > 5e-12
  let m_x = -dinf/slope
  if abs(m_x) > 3e-3
    let m_x = 3e-3*m_x/abs(m_x)
  end
  let vn = vn + m_x
  if (vn < 0.30) | (vn > 0.85)
    echo "ERROR: vctrl $&vn V outside the window"
    let lock_ok = 0
    let vn = vmid
  end
  alter vc dc = $&vn
end
let m_a = dcyc[4]*1e12
let m_b = dinf*1e12
echo "cells: cycle 4 D - T $&m_a ps, settling to $&m_b ps, vctrl $&vn V"
delete all
resume
meas tran m_vdd find v(vdd) at=1n
let vh = m_vdd/2

* -- the line's D against T in the measured cycles 8 to 14
let line_d_err_ps = 0
let line_d_err_max_ps = 0
let n = 8
while n <= 14
  let dm = -1
  meas tran dm trig v(tap0) val=$&vh rise=$&n targ v(tap8) val=$&vh rise=$&n
  if dm < 0
    echo "ERROR: cycle $&n: no tap0 or tap8 edge"
    let lock_ok = 0
    let dm = per
  end
  let dcyc[n] = (dm - per)*1e12
  let line_d_err_ps = line_d_err_ps + dcyc[n]/7
  if abs(dcyc[n]) > line_d_err_max_ps
    let line_d_err_max_ps = abs(dcyc[n])
  end
  let n = n + 1
end

* -- the output path is read only where the line holds D = T within 30 ps in every measured cycle
* (under 4 ps a stage; the largest error was 5.9 to 8.3 ps at the five sign-off corners)
if line_d_err_max_ps > 30
  echo "ERROR: the line is not locked in the measured cycles (largest |D - T| $&line_d_err_max_ps ps)"
  let lock_ok = 0
end

* -- comb delays over reference cycle 9: even taps to d1 rising, odd taps to d1 falling
let m_sr = 0
let m_sf = 0
let m_dmax = 0
let m_dmin = 1
let k = 0
meas tran m_t0 when v(tap0)=$&vh rise=9
foreach tap tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
  let m_tk = m_t0 - 0.1e-9
  meas tran m_ti when v($tap)=$&vh rise=1 td=$&m_tk
  if k - 2*floor(k/2) = 0
    meas tran m_to when v(d1)=$&vh rise=1 td=$&m_ti
    let m_sr = m_sr + (m_to - m_ti)/4
  else
    meas tran m_to when v(d1)=$&vh fall=1 td=$&m_ti
    let m_sf = m_sf + (m_to - m_ti)/4
  end
  if (m_to - m_ti) > m_dmax
    let m_dmax = m_to - m_ti
  end
  if (m_to - m_ti) < m_dmin
    let m_dmin = m_to - m_ti
  end
  let k = k + 1
end
let comb_rise_ps = m_sr*1e12
let comb_fall_ps = m_sf*1e12
let comb_skew_ps = abs(m_sr - m_sf)*1e12
let comb_spread_ps = (m_dmax - m_dmin)*1e12

* -- per-cycle period and duty: d1 47.7-67.7 ns, clk_out 47.7-67.7 and 95.7-113.7 ns (/1),
*    d2 and d4 47.7-113.7 ns, q75 15-90 ns
compose w_from values 47.67e-9 47.67e-9 95.67e-9 47.67e-9 47.67e-9 15e-9
compose w_to values 67.67e-9 67.67e-9 113.67e-9 113.67e-9 113.67e-9 90e-9
let c_dmin = vector(6)
let c_dmax = vector(6)
let c_pmin = vector(6)
let c_pmax = vector(6)
let c_n = vector(6)
let j = 0
foreach net d1 clk_out clk_out d2 d4 q75
  let m_dmin = 100
  let m_dmax = -100
  let m_pmin = 1
  let m_pmax = 0
  let m_n = 0
  let m_t0 = w_from[j]
  let m_t1 = w_to[j]
  meas tran m_tr1 when v($net)=$&vh rise=1 td=$&m_t0
  while m_tr1 < m_t1
    * search 100 ps on, because a search from 10 ps found the same rise again once the step
    * around it was longer than that
    let m_tx = m_tr1 + 1e-10
    let m_tr2 = 1
    let m_tfa = 1
    meas tran m_tr2 when v($net)=$&vh rise=1 td=$&m_tx
    meas tran m_tfa when v($net)=$&vh fall=1 td=$&m_tx
    if m_tr2 > m_t1
      break
    end
    let m_per = m_tr2 - m_tr1
    let m_du = 100*(m_tfa - m_tr1)/m_per
    if m_du < m_dmin
      let m_dmin = m_du
    end
    if m_du > m_dmax
      let m_dmax = m_du
    end
    if m_per < m_pmin
      let m_pmin = m_per
    end
    if m_per > m_pmax
      let m_pmax = m_per
    end
    let m_n = m_n + 1
    let m_tr1 = m_tr2
  end
  let c_dmin[j] = m_dmin
  let c_dmax[j] = m_dmax
  let c_pmin[j] = m_pmin
  let c_pmax[j] = m_pmax
  let c_n[j] = m_n
  let j = j + 1
end

* -- runts at clk_out, 61.7-113.7 ns: phases shorter than 0.6 of the /1 half period, and
*    excursions that cross 20 % of vdd but not 80 % (or back), counted between the midpoints of the
*    /1 phases before the first and after the last vdd/2 crossing, since a fixed end cut an edge
*    between its 20 % and 80 % crossings at ss_hot
let runt_count = 0
meas tran m_c1 when v(clk_out)=$&vh cross=1 td=61.67n
let m_cf = m_c1
let m_t1 = 113.67e-9
while m_c1 < m_t1
  let m_tx = m_c1 + 1e-12
  let m_c2 = 1
  meas tran m_c2 when v(clk_out)=$&vh cross=1 td=$&m_tx
  if m_c2 > m_t1
    break
  end
  if (m_c2 - m_c1) < 0.6*per/8
    let runt_count = runt_count + 1
  end
  let m_c1 = m_c2
end
let m_ns = runt_count
let m_lo = (v(clk_out) gt 0.2*m_vdd)
let m_hi = (v(clk_out) gt 0.8*m_vdd)
let m_n = length(m_lo)
let m_w = time ge 61.67e-9
let m_w2 = time le 113.67e-9
let m_rl = ((m_lo[1,m_n-1] - m_lo[0,m_n-2]) gt 0.5) * m_w[1,m_n-1] * m_w2[1,m_n-1]
let m_rh = ((m_hi[1,m_n-1] - m_hi[0,m_n-2]) gt 0.5) * m_w[1,m_n-1] * m_w2[1,m_n-1]
let m_nl0 = floor(mean(m_rl)*length(m_rl) + 0.5)
let m_nh0 = floor(mean(m_rh)*length(m_rh) + 0.5)
let m_w = time ge (m_cf - per/16)
let m_w2 = time le (m_c1 + per/16)
let m_rl = ((m_lo[1,m_n-1] - m_lo[0,m_n-2]) gt 0.5) * m_w[1,m_n-1] * m_w2[1,m_n-1]
let m_rh = ((m_hi[1,m_n-1] - m_hi[0,m_n-2]) gt 0.5) * m_w[1,m_n-1] * m_w2[1,m_n-1]
* round every count taken as mean times length, which is an integer only to within 1e-15
let m_nl = floor(mean(m_rl)*length(m_rl) + 0.5)
let m_nh = floor(mean(m_rh)*length(m_rh) + 0.5)
let runt_count = runt_count + abs(m_nl - m_nh)
echo "cells: clk_out, $&m_ns short phases, rises through 20 and 80 % of vdd $&m_nl and $&m_nh (fixed ends $&m_nl0 and $&m_nh0)"

* -- power of comb, both dividers and obuf at 600 MHz (/1), three reference periods
meas tran m_ip avg i(vddp) from=47.67n to=67.6701n
let power_uw = -m_ip*m_vdd*1e6

* -- samplers: expected bits per reference cycle
let up_p = vector(18)*0
let dn_p = vector(18)*0
foreach n 0 3 4 8 11 14 17
  let up_p[$n] = 1
end
foreach n 1 5 6 10 13 15
  let dn_p[$n] = 1
end

* -- samplers: every clk_ctl rise from 10 ns; su, sd 3 ns later against the pattern; shl, shs
*    against D (a 00, b 01, c 11, d by tap6's turn); every output edge timed from the clk_ctl
*    rise before it, from the stored points, so that a glitch is counted and voids no measure
let tsamp_errors = 0
let tsamp_glitches = 0
let q_min = 1
let q_max = 0
let q_n = 0
let m_w = time ge 10e-9
let m_ws = time ge 12e-9
compose h_l values 0 0 1
compose h_s values 0 1 1
let i = 0
foreach smp a b c d
  let m_a = v(ck$smp) gt vh
  let m_n = length(m_a)
  let m_r = ((m_a[1,m_n-1] - m_a[0,m_n-2]) gt 0.5) * m_w[1,m_n-1]
  let m_nck = floor(mean(m_r)*length(m_r) + 0.5)
  let m_ck = vector(12)
  if (m_nck lt 7) | (m_nck gt 10)
    echo "ERROR: clk_ctl $smp rose $&m_nck times"
    let tsamp_errors = tsamp_errors + 1
  end
  let k = 0
  while (k lt m_nck) & (k lt 12)
    let k = k + 1
    meas tran m_t when v(ck$smp)=$&vh rise=$&k td=10n
    let m_ck[k-1] = m_t
    let m_cyc = floor((m_t - 1e-9)/per)
    let m_ts = m_t + 3e-9
    meas tran m_u find v(su$smp) at=$&m_ts
    meas tran m_d find v(sd$smp) at=$&m_ts
    meas tran m_hl find v(shl$smp) at=$&m_ts
    meas tran m_hs find v(shs$smp) at=$&m_ts
    let tsamp_errors = tsamp_errors + abs((m_u gt vh) - up_p[m_cyc]) + abs((m_d gt vh) - dn_p[m_cyc])
    if i < 3
      let m_el = h_l[i]
      let m_es = h_s[i]
    else
      let m_el = (m_cyc - 3*floor(m_cyc/3)) eq 0
      let m_es = (m_cyc - 3*floor(m_cyc/3)) lt 2
    end
    let tsamp_errors = tsamp_errors + abs((m_hl gt vh) - m_el) + abs((m_hs gt vh) - m_es)
    let m_full = (abs(m_u - vh) gt 0.4*m_vdd) * (abs(m_d - vh) gt 0.4*m_vdd) * (abs(m_hl - vh) gt 0.4*m_vdd) * (abs(m_hs - vh) gt 0.4*m_vdd)
    let tsamp_errors = tsamp_errors + (m_full eq 0)
  end
  foreach out su sd shl shs
    let m_y = v($out$smp)
    let m_a = m_y gt vh
    let m_x = abs(m_a[1,m_n-1] - m_a[0,m_n-2]) * m_ws[1,m_n-1]
    let m_y0 = m_y[0,m_n-2]
    let m_t0 = time[0,m_n-2]
    let m_tc = m_t0 + (vh - m_y0)*(time[1,m_n-1] - m_t0)/(m_y[1,m_n-1] - m_y0 + (m_x eq 0))
    let m_nx = floor(mean(m_x)*length(m_x) + 0.5)
    let m_seen = 0
    let k = 0
    while k lt m_nck
      let m_lo = m_ck[k]
      let m_hi = m_lo + 3e-9
      let m_end = time[m_n-1] + 1e-9
      if k lt m_nck - 1
        let m_end = m_ck[k+1]
      end

      * edges within 3 ns of this rise: one where the bit changes, and a glitch for each pair more
      let m_in = m_x * (m_tc ge m_lo) * (m_tc lt m_hi)
      let m_nin = floor(mean(m_in)*length(m_in) + 0.5)
      let tsamp_glitches = tsamp_glitches + floor(m_nin/2)
      * report a glitch as a figure alone, since an ERROR line voids the whole run
      if m_nin ge 2
        echo "glitch: $out$smp crossed $&m_nin times after the clk_ctl rise at $&m_lo"
      end
      if m_nin ge 1
        let m_q = vecmin(m_tc*m_in + (1 - m_in)) - m_lo
        let q_min = (m_q lt q_min)*m_q + (m_q ge q_min)*q_min
        let m_q = vecmax(m_tc*m_in) - m_lo
        let q_max = (m_q gt q_max)*m_q + (m_q le q_max)*q_max
        let q_n = q_n + 1
      end

      * edges later than that, before the next rise
      let m_late = m_x * (m_tc ge m_hi) * (m_tc lt m_end)
      let m_nlate = floor(mean(m_late)*length(m_late) + 0.5)
      if m_nlate gt 0
        echo "ERROR: $out$smp changed with no clk_ctl rise in the 3 ns before it"
        let tsamp_errors = tsamp_errors + m_nlate
      end
      let m_seen = m_seen + m_nin + m_nlate
      let k = k + 1
    end
    if m_seen lt m_nx
      echo "ERROR: $out$smp changed before the first clk_ctl rise"
      let tsamp_errors = tsamp_errors + m_nx - m_seen
    end
  end
  let i = i + 1
end
let tsamp_clk_q_min_ps = q_min*1e12
let tsamp_clk_q_max_ps = q_max*1e12
let shl_d1 = (v(shla)[m_n-1] gt vh)
let shs_d1 = (v(shsa)[m_n-1] gt vh)
let shl_d05 = (v(shlb)[m_n-1] gt vh)
let shs_d05 = (v(shsb)[m_n-1] gt vh)
let shl_d15 = (v(shlc)[m_n-1] gt vh)
let shs_d15 = (v(shsc)[m_n-1] gt vh)
let tsamp_ok = (tsamp_errors eq 0)

* -- verdicts on the dividers: period within 1 % of 2x and 4x the /1 period, duty 46-54 %, over
*    the 66 ns after the lock (19 and 9 periods)
let m_p1 = per/4
let div2_ok = (c_n[3] ge 17) * (c_pmin[3] gt 1.98*m_p1) * (c_pmax[3] lt 2.02*m_p1) * (c_dmin[3] ge 46) * (c_dmax[3] le 54)
let div4_ok = (c_n[4] ge 8) * (c_pmin[4] gt 3.96*m_p1) * (c_pmax[4] lt 4.04*m_p1) * (c_dmin[4] ge 46) * (c_dmax[4] le 54)
let tspc_fmax_ok = (c_n[3] ge 17) * (c_pmin[3] gt 1.98*m_p1) * (c_pmax[3] lt 2.02*m_p1)
let tspc_slow_ok = (c_n[5] ge 2) * (c_pmin[5] gt 26.4e-9) * (c_pmax[5] lt 26.94e-9) * (c_dmin[5] ge 46) * (c_dmax[5] le 54)
let comb_duty_min_pct = c_dmin[0]
let comb_duty_max_pct = c_dmax[0]
let out_duty_min_pct = c_dmin[1]
let out_duty_max_pct = c_dmax[1]
if c_dmin[2] < c_dmin[1]
  let out_duty_min_pct = c_dmin[2]
end
if c_dmax[2] > c_dmax[1]
  let out_duty_max_pct = c_dmax[2]
end
let m_ok1 = (c_n[0] ge 10) * (c_n[1] ge 10) * (c_n[2] ge 8)

* -- combiners on ideal taps: the largest difference of an output edge between 35 % and 65 % duty,
*    each edge timed from its own tap's vdd/2 crossing, in cycles 7 and 8 (0.25 ns edges) and 11
*    and 12 (the line's slopes)
let comb_fall_sensitivity_ps = 0
let m_cw = 0
let m_kw = 0
let m_nf = 0
foreach c 7 8 11 12
  let k = 0
  while k < 8
    let m_ta = 1e-9 + $c*per + k*per/8 + 0.75e-9
    let m_ea = -1
    let m_eb = -1
    if k - 2*floor(k/2) = 0
      meas tran m_ea when v(ci)=$&vh rise=1 td=$&m_ta
      meas tran m_eb when v(cj)=$&vh rise=1 td=$&m_ta
    else
      meas tran m_ea when v(ci)=$&vh fall=1 td=$&m_ta
      meas tran m_eb when v(cj)=$&vh fall=1 td=$&m_ta
    end
    if (m_ea < m_ta) | (m_eb < m_ta) | (m_ea - m_ta > per/4) | (m_eb - m_ta > per/4)
      let m_nf = m_nf + 1
    end
    let m_x = abs(m_eb - m_ea)*1e12
    if m_x > comb_fall_sensitivity_ps
      let comb_fall_sensitivity_ps = m_x
      let m_cw = $c
      let m_kw = k
    end
    let k = k + 1
  end
end
echo "cells: ideal-tap combiners, largest difference $&comb_fall_sensitivity_ps ps, cycle $&m_cw, edge $&m_kw"
let comb_period_spread_ps = (c_pmax[0] - c_pmin[0])*1e12

* -- print run 1
if lock_ok = 1
  echo "line_band = $&band"
  echo "line_vctrl_v = $&vn"
  echo "line_d_err_ps = $&line_d_err_ps"
  echo "line_d_err_max_ps = $&line_d_err_max_ps"
end
if lock_ok = 1
  echo "comb_rise_ps = $&comb_rise_ps"
  echo "comb_fall_ps = $&comb_fall_ps"
  echo "comb_skew_ps = $&comb_skew_ps"
  echo "comb_spread_ps = $&comb_spread_ps"
  if m_nf = 0
    echo "comb_fall_sensitivity_ps = $&comb_fall_sensitivity_ps"
  else
    echo "ERROR: $&m_nf ideal-tap output edges not found within T/4 of their tap"
  end
  if m_ok1 = 1
    echo "comb_duty_min_pct = $&comb_duty_min_pct"
    echo "comb_duty_max_pct = $&comb_duty_max_pct"
    echo "comb_period_spread_ps = $&comb_period_spread_ps"
    echo "out_duty_min_pct = $&out_duty_min_pct"
    echo "out_duty_max_pct = $&out_duty_max_pct"
  else
    echo "ERROR: too few /1 cycles at d1 or clk_out: duty figures not printed"
  end
  echo "div2_ok = $&div2_ok"
  echo "div4_ok = $&div4_ok"
else
  echo "ERROR: output path figures not printed, the line was not locked"
end
let div2_duty_min_pct = c_dmin[3]
let div2_duty_max_pct = c_dmax[3]
let div4_duty_min_pct = c_dmin[4]
let div4_duty_max_pct = c_dmax[4]
if lock_ok = 1
  echo "div2_duty_min_pct = $&div2_duty_min_pct"
  echo "div2_duty_max_pct = $&div2_duty_max_pct"
  echo "div4_duty_min_pct = $&div4_duty_min_pct"
  echo "div4_duty_max_pct = $&div4_duty_max_pct"
  echo "runt_count = $&runt_count"
  echo "tspc_fmax_ok = $&tspc_fmax_ok"
end
echo "tspc_slow_ok = $&tspc_slow_ok"
echo "tsamp_errors = $&tsamp_errors"
echo "shl_D1 = $&shl_d1"
echo "shs_D1 = $&shs_d1"
echo "shl_D05 = $&shl_d05"
echo "shs_D05 = $&shs_d05"
echo "shl_D15 = $&shl_d15"
echo "shs_D15 = $&shs_d15"
echo "tsamp_ok = $&tsamp_ok"
if q_n ge 40
  echo "tsamp_glitches = $&tsamp_glitches"
  echo "tsamp_clk_q_min_ps = $&tsamp_clk_q_min_ps"
  echo "tsamp_clk_q_max_ps = $&tsamp_clk_q_max_ps"
else
  echo "ERROR: only $&q_n sampler output edges: clk-to-q figures not printed"
end
if lock_ok = 1
  echo "power_uw = $&power_uw"
end

* ======== run 2: clock-loss cells, 2.5 us, every other source stopped
* a stopped source keeps a period beyond the run, because each of its corners is a breakpoint
* that cuts the step, and at 10 ns they held the idle 2.7 us to 0.5 ns steps
echo "cells: run 2, 2.5 us"
alter @vin[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
foreach src vi0a vi0b vi1a vi1b vi2a vi2b vi3a vi3b vi4a vi4b vi5a vi5b vi6a vi6b vi7a vi7b
  alter @$src[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
end
foreach src vj0a vj0b vj1a vj1b vj2a vj2b vj3a vj3b vj4a vj4b vj5a vj5b vj6a vj6b vj7a vj7b
  alter @$src[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
end
alter @vck75[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst0[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst2a[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst2b[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst2c[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst6a[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst6b[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst6c[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst6d[pulse] = [ 0 0 1n 1n 1n 1n 10u ]
alter @vst6e[pulse] = [ 0 0 1n 1n 1n 1n 10u ]

* restart the clock-loss clocks
alter @vcka1[pulse] = [ 0 $&m_vdd 5n 0.1n 0.1n 13.23n 26.667n 8 ]
alter @vckb1[pulse] = [ 0 $&m_vdd 5n 0.1n 0.1n 13.23n 26.667n 8 ]

* end 250 ns after the restart, since lost_recover_ns is judged at 215 ns
tran 4n 2500n 0 4n
meas tran m_vdd2 find v(vdd) at=1n
let vh = m_vdd2/2
meas tran m_la max v(losta) from=100n to=191n
meas tran m_lb max v(lostb) from=100n to=191n
let lost_false = (m_la gt vh) + (m_lb gt vh)
let m_ra = 0
let m_rb = 0
let m_fa = 0
let m_fb = 0
meas tran m_ra when v(losta)=$&vh rise=1 td=193n
meas tran m_rb when v(lostb)=$&vh rise=1 td=225n
meas tran m_fa when v(losta)=$&vh fall=1 td=2250n
meas tran m_fb when v(lostb)=$&vh fall=1 td=2250n
echo "lost_false = $&lost_false"
if m_ra > 0
  let lost_after_ns = (m_ra - 191.719e-9)*1e9
  echo "lost_after_ns = $&lost_after_ns"
else
  echo "ERROR: lost (clk stopped low) never rose"
end
if m_rb > 0
  let lost_after_high_ns = (m_rb - 223.382e-9)*1e9
  echo "lost_after_high_ns = $&lost_after_high_ns"
else
  echo "ERROR: lost (clk stuck high) never rose"
end
if (m_fa > 0) & (m_fb > 0)
  let lost_recover_ns = (m_fa - 2250e-9)*1e9
  if (m_fb - 2250e-9)*1e9 > lost_recover_ns
    let lost_recover_ns = (m_fb - 2250e-9)*1e9
  end
  echo "lost_recover_ns = $&lost_recover_ns"
else
  echo "ERROR: lost did not fall after clk returned"
end

* log the run's CPU time for the CI budget (scripts/cpu_table.py)
rusage time
.endc
.end
