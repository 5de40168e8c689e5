cp bench: charge pump, bias and loop capacitor

* supply and bias
vd vdd 0 {vdd}
xi ibias v_fast v_mid v_slow vdd 0 ibias
* The reference also has a zero-current state; this hint only saves solver time.
.nodeset v(ibias)=0.4 v(xi.na)={vdd-0.54} v(xi.nb)=0.09 v(xi.pg)={vdd-0.32} v(xi.ng)=0.47

* clamp inputs: bench levels outside the sweep (DC part) or ibias's levels (transient)
vsl vsl 0 0.25
vfh vfh 0 0.90
rsb vsl cs 1e-3
rfb vfh cf 1e-3
rsi v_slow cs 1e12
rfi v_fast cf 1e12

* vctrl hold
vh vh 0 0.63
vm vh vhm 0
rh vhm vc 1e-3

* time line (ns): 0 preset 01 from vctrl = 0 | 300 preset 10 | 400 up, gear 11 (clamp low)
* | 1300 preset 01 from v_slow | 1400 preset 10 | 1500 dn, gear 11 (clamp high) | 2100
* preset 10, gear 00 | 2200 preset 01 | 2300 preset 10 | 2400 released at v_mid | 2600 20
* pairs of an up and a dn pulse | 2880 20 up pulses | 3020 20 dn pulses; every pulse T/2,
* T = 6.667 ns (150 MHz), band 7, icp 01
.param tr=0.05n
vp0 p0 0 dc 0 pwl(0 {vdd} 300n {vdd} {300n+tr} 0 1300n 0 {1300n+tr} {vdd} 1400n {vdd} {1400n+tr} 0
+ 2200n 0 {2200n+tr} {vdd} 2300n {vdd} {2300n+tr} 0)
vp1 p1 0 dc 0 pwl(0 0 300n 0 {300n+tr} {vdd} 400n {vdd} {400n+tr} 0 1400n 0 {1400n+tr} {vdd}
+ 1500n {vdd} {1500n+tr} 0 2100n 0 {2100n+tr} {vdd} 2200n {vdd} {2200n+tr} 0 2300n 0 {2300n+tr} {vdd}
+ 2400n {vdd} {2400n+tr} 0)
vg1 g1 0 dc 0 pwl(0 {vdd} 2100n {vdd} {2100n+tr} 0)
vg0 g0 0 dc 0 pwl(0 {vdd} 2100n {vdd} {2100n+tr} 0)
vup1 up1 0 dc 0 pwl(0 0 400n 0 {400n+tr} {vdd} 1300n {vdd} {1300n+tr} 0)
vupa upa 0 dc 0 pulse(0 {vdd} 2600n {tr} {tr} {3.3333n-tr} 13.3333n)
vupt upt 0 dc 0 pulse(0 {vdd} 2880n {tr} {tr} {3.3333n-tr} 6.6667n)
vdn1 dn1 0 dc 0 pwl(0 0 1500n 0 {1500n+tr} {vdd} 2100n {vdd} {2100n+tr} 0)
vdna dna 0 dc 0 pulse(0 {vdd} 2606.6667n {tr} {tr} {3.3333n-tr} 13.3333n)
vdnt dnt 0 dc 0 pulse(0 {vdd} 3020n {tr} {tr} {3.3333n-tr} 6.6667n)
* Gate each train to its window; every window edge falls where its train is low.
bup up 0 v = max(v(up1), max(v(upa)*(time < 2866n), v(upt)*(time > 2870n)*(time < 3012n)))
bdn dn 0 v = max(v(dn1), max(v(dna)*(time < 2866n), v(dnt)*(time > 3015n)*(time < 3152n)))
vc0 c0 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vc1 c1 0 dc 0 pwl(0 0 1u 0)
vb0 b0 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vb1 b1 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
vb2 b2 0 dc 0 pwl(0 {vdd} 1u {vdd})
xp up dn g0 g1 c0 c1 b0 b1 b2 p0 p1 ibias cf v_mid cs vc vdd 0 cp
xlf vc 0 lf
.ic v(vc)=0

* unit-mirror probe of ibias on its own supply
vdb vddb 0 {vdd}
vpb vddb pbd 0
xpb pbd ibias 0 0 sg13_lv_nmos w=2u l=2u

* second ibias on a 1 us supply ramp
vdr vddr 0 pwl(0 0 1u {vdd})
xir ibr vfr vmr vsr vddr 0 ibias
vpr vddr prd 0
xpr prd ibr 0 0 sg13_lv_nmos w=2u l=2u

* pump, bias and loop capacitor on a 100 ns supply ramp with no initial condition; the pins
* follow the ramp as the logic's buffers do in reset (preset 01, gear 11, icp 01, band 4)
vdc vddc 0 pwl(0 0 100n {vdd})
xic ibc vfc vmc vsc vddc 0 ibias
bpc pc0 0 v = v(vddc)
bgc gc 0 v = v(vddc)
xpc 0 0 gc gc gc 0 0 0 gc pc0 0 ibc vfc vmc vsc vcc vddc 0 cp
xlc vcc 0 lf

.option method=trap gminsteps=0
.control
set num_threads=1
* Keep scalars that later analyses use as variables, since each analysis opens a new plot.

* operating point and levels
op
let ib = i(vpb)*1e6
if ib < 2
  echo "ERROR: ibias did not start in the operating point (ibias current $&ib uA)"
  quit 1
end
echo "ibias_ua = $&ib"
let vs = v(v_slow)
let vmid = v(v_mid)
let vf = v(v_fast)
let vddv = v(vdd)
echo "v_slow_v = $&vs"
echo "v_mid_v = $&vmid"
echo "v_fast_v = $&vf"
set vdd = "$&vddv"
set vmid = "$&vmid"
set vs = "$&vs"
set vf = "$&vf"
let vc_cold = vf - 0.05
let vc_half = vf/2
set vcold = "$&vc_cold"
set vhalf = "$&vc_half"
let vbot = vs - 0.02
let vtop = vf + 0.02
let vstep = (vtop - vbot)/18
set vbot = "$&vbot"
set vtop = "$&vtop"
set vstep = "$&vstep"

* power, tracking gear, idle at v_mid
alter vh dc = $vmid
op
let pw = -i(vd)*$vdd*1e6
echo "power_uw = $&pw"
let lk = abs(i(vm))*1e9
echo "leak_mid_na = $&lk"

* idle leakage over the window, tracking and gear 11
dc vh $vbot $vtop $vstep
let lk0 = vecmax(abs(i(vm)))*1e9
set lk0 = "$&lk0"
alter vg0 dc = $vdd
alter vg1 dc = $vdd
dc vh $vbot $vtop $vstep
let lk3 = vecmax(abs(i(vm)))*1e9
let lkm = $lk0
if lk3 > lkm
  let lkm = lk3
end
echo "leak_na = $&lkm"
alter vh dc = $vmid
op
let pw11 = -i(vd)*$vdd*1e6
echo "power_g11_uw = $&pw11"

* gear currents at v_mid and up/dn balance from 20 mV below v_slow to 20 mV above v_fast
* (the clamps' own overshoot)
set balmax = 0
foreach g 11 10 01 00
  if $g = 11
    alter vg1 dc = $vdd
    alter vg0 dc = $vdd
  end
  if $g = 10
    alter vg1 dc = $vdd
    alter vg0 dc = 0
  end
  if $g = 01
    alter vg1 dc = 0
    alter vg0 dc = $vdd
  end
  if $g = 00
    alter vg1 dc = 0
    alter vg0 dc = 0
  end
  alter vup1 dc = $vdd
  alter vdn1 dc = 0
  op
  let iu = i(vm)*1e6
  echo "i_up_g{$g}_ua = $&iu"
  set iu = "$&iu"
  dc vh $vbot $vtop $vstep
  let iuv = i(vm)
  set plu = $curplot
  alter vup1 dc = 0
  alter vdn1 dc = $vdd
  op
  let idn = -i(vm)*1e6
  echo "i_dn_g{$g}_ua = $&idn"
  dc vh $vbot $vtop $vstep
  let idv = -i(vm)
  alter vdn1 dc = 0
  let bal = vecmax(abs({$plu}.iuv - idv)/(0.5*({$plu}.iuv + idv)))*100
  echo "bal_g{$g}_pct = $&bal"
  if bal > $balmax
    set balmax = "$&bal"
  end
  if $g = 11
    set iu11 = $iu
  end
end
echo "balance_max_pct = $balmax"

* tracking current by band, icp 01, up held on at v_mid
alter vup1 dc = $vdd
foreach k 0 1 2 3 4 5 6 7
  if $k = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if $k = 1
    alter vb0 dc = $vdd
  end
  if $k = 2
    alter vb1 dc = $vdd
    alter vb0 dc = 0
  end
  if $k = 3
    alter vb0 dc = $vdd
  end
  if $k = 4
    alter vb2 dc = $vdd
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if $k = 5
    alter vb0 dc = $vdd
  end
  if $k = 6
    alter vb1 dc = $vdd
    alter vb0 dc = 0
  end
  if $k = 7
    alter vb0 dc = $vdd
  end
  op
  let it = i(vm)*1e9
  echo "i_track_b{$k}_na = $&it"
  if $k = 7
    set it7 = "$&it"
  end
end

* icp scaling at band 3
alter vb2 dc = 0
alter vb1 dc = $vdd
alter vb0 dc = $vdd
alter vc1 dc = 0
alter vc0 dc = 0
op
let ic = i(vm)*1e9
echo "i_track_b3_icp00_na = $&ic"
alter vc1 dc = $vdd
op
let ic = i(vm)*1e9
echo "i_track_b3_icp10_na = $&ic"
alter vc0 dc = $vdd
op
let ic = i(vm)*1e9
echo "i_track_b3_icp11_na = $&ic"
alter vup1 dc = 0

* transient on lf alone, clamps on ibias's levels
alter rh = 1e12
alter rsb = 1e12
alter rfb = 1e12
alter rsi = 1e-3
alter rfi = 1e-3
tran 0.1n 3160n 0 0.25n

* start-up of the second ibias
meas tran su_ib find i(vpr) at=2.8u
meas tran su_vf find v(vfr) at=2.8u
meas tran su_vm find v(vmr) at=2.8u
meas tran su_vs find v(vsr) at=2.8u
let su_ib_ua = su_ib*1e6
echo "startup_ibias_ua = $&su_ib_ua"
echo "startup_v_fast_v = $&su_vf"
echo "startup_v_mid_v = $&su_vm"
echo "startup_v_slow_v = $&su_vs"

* preset from a cold supply ramp: time after the ramp until vctrl first comes within 50 mV of
* v_fast, and until it is half way; the cold level 300 ns after the ramp
meas tran tcold when v(vcc)=$vcold rise=1
let cold_ns = (tcold - 100n)*1e9
echo "preset_cold_ns = $&cold_ns"
meas tran cold_half when v(vcc)=$vhalf rise=1
let half_ns = (cold_half - 100n)*1e9
echo "preset_cold_half_ns = $&half_ns"
meas tran cold_vf find v(vfc) at=400n
echo "preset_cold_v_fast_v = $&cold_vf"

* clamps
meas tran clo min v(vc) from=400n to=1300n
meas tran chi max v(vc) from=1500n to=2100n
echo "clamp_low_v = $&clo"
echo "clamp_high_v = $&chi"
let clo_mv = (clo - $vs)*1e3
let chi_mv = (chi - $vf)*1e3
echo "clamp_low_over_mv = $&clo_mv"
echo "clamp_high_over_mv = $&chi_mv"

* loop capacitance from the gear-11 ramp
meas tran va find v(vc) at=500n
meas tran vb find v(vc) at=600n
let ramp = va - vb
if ramp < 1m
  echo "ERROR: the gear-11 up current moved vctrl by $&ramp V in 100 ns; the pump does not drive the loop capacitor"
  quit 1
end
let c_pf = $iu11*1e-6*100e-9/(va - vb)*1e12
echo "c_lf_pf = $&c_pf"

* presets: time after each step until vctrl stays within 3 mV of its level
let ef = abs(v(vc) - v(v_fast))
let em = abs(v(vc) - v(v_mid))
let m0 = (time gt 0) and (time lt 299n) and (ef gt 3m)
let t0 = vecmax(time*m0)
let ts0 = t0*1e9
echo "preset_from0_ns = $&ts0"
let m1 = (time gt 300n) and (time lt 399n) and (em gt 3m)
let t1 = (vecmax(time*m1) - 300n)*1e9
let m2 = (time gt 1300n) and (time lt 1399n) and (ef gt 3m)
let t2 = (vecmax(time*m2) - 1300n)*1e9
let m3 = (time gt 1400n) and (time lt 1499n) and (em gt 3m)
let t3 = (vecmax(time*m3) - 1400n)*1e9
let m4 = (time gt 2100n) and (time lt 2199n) and (em gt 3m)
let t4 = (vecmax(time*m4) - 2100n)*1e9
let m5 = (time gt 2200n) and (time lt 2299n) and (ef gt 3m)
let t5 = (vecmax(time*m5) - 2200n)*1e9
let m6 = (time gt 2300n) and (time lt 2399n) and (em gt 3m)
let t6 = (vecmax(time*m6) - 2300n)*1e9
echo "preset_t_ns: mid<-fast $&t1, fast<-slow $&t2, mid<-fast $&t3, mid<-clamp $&t4, fast<-mid $&t5, mid<-fast $&t6"
let tsm = t1
if t2 > tsm
  let tsm = t2
end
if t3 > tsm
  let tsm = t3
end
if t4 > tsm
  let tsm = t4
end
if t5 > tsm
  let tsm = t5
end
if t6 > tsm
  let tsm = t6
end
echo "preset_settle_ns = $&tsm"
meas tran pf find v(vc) at=1399n
meas tran pfl find v(v_fast) at=1399n
meas tran pm find v(vc) at=1499n
meas tran pml find v(v_mid) at=1499n
echo "preset_fast_v = $&pf"
echo "preset_mid_v = $&pm"
let pfe = (pf - pfl)*1e3
let pme = (pm - pml)*1e3
echo "preset_fast_err_mv = $&pfe"
echo "preset_mid_err_mv = $&pme"

* charge added per tracking cycle, alternating train
meas tran q0 find v(vc) at=2599.9n
meas tran q1 find v(vc) at=2866.567n
let qcyc = (q1 - q0)*c_pf*1e-12/40
let qcyc_ac = qcyc*1e18
let relay = $it7*1e-9*3.3333e-9
let qpct = abs(qcyc)/relay*100
echo "qcyc_ac = $&qcyc_ac"
echo "qcyc_pct = $&qpct"

* signed charge per cycle of the up-only and dn-only trains, positive raising vctrl
meas tran qu0 find v(vc) at=2879.9n
meas tran qu1 find v(vc) at=3012n
meas tran qd0 find v(vc) at=3019.9n
meas tran qd1 find v(vc) at=3152n
let q_relay_fc = relay*1e15
let q_up_fc = (qu1 - qu0)*c_pf*1e-12/20*1e15
let q_dn_fc = (qd1 - qd0)*c_pf*1e-12/20*1e15
let qcyc_up_fc = q_up_fc + q_relay_fc
let qcyc_dn_fc = q_dn_fc - q_relay_fc
echo "q_relay_fc = $&q_relay_fc"
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "qcyc_up_fc = $&qcyc_up_fc"
echo "qcyc_dn_fc = $&qcyc_dn_fc"

* log the run's CPU time for the CI budget (scripts/cpu_table.py)
rusage time
.endc
.end
