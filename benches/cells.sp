* cells: bench of the digital-style cells of the analog core (comb, tspc, tsamp, cklos, omux, obuf)
*
* 1. Chain: eight ideal taps T/8 apart at 150 MHz (T = 6.667 ns), 50 % duty, tap-like linear
*    edges: rise 1.25 ns, fall 0.8 ns (0-100 %), the line's own edges at lock (1.0 / 0.64 ns
*    10-90 % on the transistor line at tt, band 1, D = T; ss_hot band 0 alike: 0.98 / 0.58 ns)
*    -> comb -> tspc -> tspc -> omux -> obuf into 100 fF.  (Until this issue the ramps were
*    0.625 ns both ways, which hid the comb's dependence on the tap slew:
*    doc/failures/comb-duty-tap-slew.md.)  The select
*    changes live, at times unrelated to the clocks: /1 -> /2 (35.3 ns) -> /4 (60.7 ns) -> /1
*    (85.2 ns).  comb, both tspc and obuf run from their own supply vddp for power_uw.
* 2. tspc alone at 75 MHz with 0.7 ns (10-90 %) tap-like edges.
* 3. tsamp x3 with synthetic line delays D = T, 0.5T, 1.5T (tap6 at 6D/8 after tap0, clk
*    = clk_ctl rising 150 ps after tap2 = 2D/8, every second reference cycle), up/dn patterns.
* 4. cklos x2 with clk at 37.5 MHz, then stopped low (A) or stuck high (B) until 3 us, then
*    running again.  Run 1 (0-122 ns) judges 1-3, run 2 (0-3.4 us) judges 4.
* Figures (name = number): comb_skew_ps comb_rise_ps comb_fall_ps comb_duty_min_pct
* comb_duty_max_pct out_duty_min_pct out_duty_max_pct div2_ok div4_ok runt_count
* tspc_fmax_ok tspc_slow_ok tsamp_errors shl_D1 shs_D1 shl_D05 shs_D05 shl_D15 shs_D15
* tsamp_ok power_uw lost_false lost_after_ns lost_after_high_ns lost_recover_ns.
* A figure whose measure could not be taken is not printed (an error line is echoed).
.param T=6.6667n tr=0.625n trr=1.25n trf=0.8n
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
* ---------------------------------------------------------------- 1. chain

vt0 tap0 0 pulse(0 {vdd} {1n+0*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt1 tap1 0 pulse(0 {vdd} {1n+1*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt2 tap2 0 pulse(0 {vdd} {1n+2*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt3 tap3 0 pulse(0 {vdd} {1n+3*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt4 tap4 0 pulse(0 {vdd} {1n+4*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt5 tap5 0 pulse(0 {vdd} {1n+5*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt6 tap6 0 pulse(0 {vdd} {1n+6*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
vt7 tap7 0 pulse(0 {vdd} {1n+7*T/8} {trr} {trf} {T/2-trr/2-trf/2} {T} 18)
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 d1 vddp 0 comb
xdiv2 d1 d2 vddp 0 tspc
xdiv4 d2 d4 vddp 0 tspc
xmux d1 d2 d4 s0 s1 mo vdd 0 omux
xobuf mo clk_out vddp 0 obuf
cload clk_out 0 100f
Xw_d1 d1 0 cparasitic c=4f
Xw_d2 d2 0 cparasitic c=4f
Xw_d4 d4 0 cparasitic c=3f
Xw_mo mo 0 cparasitic c=3f
vs0 s0 0 pwl(0 0 35.3n 0 35.4n {vdd} 60.7n {vdd} 60.8n 0)
vs1 s1 0 pwl(0 0 60.7n 0 60.8n {vdd} 85.2n {vdd} 85.3n 0)
* ---------------------------------------------------------------- 2. tspc at 75 MHz
vck75 ck75 0 pulse(0 {vdd} 2n 0.875n 0.875n 5.79n 13.333n 12)
xslow ck75 q75 vdd 0 tspc
Xw_q75 q75 0 cparasitic c=4f
* ---------------------------------------------------------------- 3. tsamp
* one tap0 for the three; tap6 and clk_ctl per line delay D
vst0 st0 0 pulse(0 {vdd} 1n {tr} {tr} {T/2-tr} {T} 18)
vst6a st6a 0 pulse(0 {vdd} {1n+6*T/8} {tr} {tr} {T/2-tr} {T} 18)
vst6b st6b 0 pulse(0 {vdd} {1n+3*T/8} {tr} {tr} {T/2-tr} {T} 18)
vst6c st6c 0 pulse(0 {vdd} {1n+9*T/8} {tr} {tr} {T/2-tr} {T} 18)
vcka cka 0 pulse(0 {vdd} {1n+2*T/8+0.1n} 0.1n 0.1n {T-0.1n} {2*T} 8)
vckb ckb 0 pulse(0 {vdd} {1n+1*T/8+0.1n} 0.1n 0.1n {T-0.1n} {2*T} 8)
vckc ckc 0 pulse(0 {vdd} {1n+3*T/8+0.1n} 0.1n 0.1n {T-0.1n} {2*T} 8)

vup up 0 pwl(0 0 7.600n 0 7.700n {vdd} 20.933n {vdd} 21.033n 0 34.267n 0 34.367n {vdd} 47.600n {vdd} 47.700n {vdd} 60.934n {vdd} 61.034n 0 74.267n 0 74.367n 0 87.600n 0 87.700n {vdd} 100.934n {vdd} 101.034n 0 114.267n 0 114.367n {vdd} 127.601n {vdd} 127.701n 0)
vdn dn 0 pwl(0 0 7.600n 0 7.700n 0 20.933n 0 21.033n {vdd} 34.267n {vdd} 34.367n {vdd} 47.600n {vdd} 47.700n 0 60.934n 0 61.034n {vdd} 74.267n {vdd} 74.367n 0 87.600n 0 87.700n 0 100.934n 0 101.034n {vdd} 114.267n {vdd} 114.367n 0 127.601n 0 127.701n {vdd})
xsampa cka up dn st0 st6a sua sda shla shsa vdd 0 tsamp
xsampb ckb up dn st0 st6b sub sdb shlb shsb vdd 0 tsamp
xsampc ckc up dn st0 st6c suc sdc shlc shsc vdd 0 tsamp
* ---------------------------------------------------------------- 4. cklos
vcka1 cla na pulse(0 {vdd} 5n 0.1n 0.1n 13.23n 26.667n 12)
vcka2 na 0 pulse(0 {vdd} 3000n 0.1n 0.1n 13.23n 26.667n 10)
vckb1 clb nb pulse(0 {vdd} 5n 0.1n 0.1n 13.23n 26.667n 12)
vckb2 nb nb2 pulse(0 {vdd} 3000n 0.1n 0.1n 13.23n 26.667n 10)
vckb3 nb2 0 pwl(0 0 330n 0 330.1n {vdd} 2999.9n {vdd} 3000n 0)
xlosa cla losta vdd 0 cklos
xlosb clb lostb vdd 0 cklos
.option method=trap
.control
set num_threads=1
* ======== run 1: chain, dividers, mux, tsamp
tran 5p 122n 0 20p
meas tran m_vdd find v(vdd) at=1n
let vh = m_vdd/2
* -- comb delays, one reference period (4 rising, 4 falling edges of d1)
let m_sr = 0
let m_sf = 0
let m_dmax = 0
let m_dmin = 1
let k = 0
while k < 8
  let m_tk = 1e-9 + 3*6.6667e-9 + k*6.6667e-9/8 - 0.1e-9
  if k = 0
    meas tran m_ti when v(tap0)=$&vh rise=1 td=$&m_tk
  end
  if k = 1
    meas tran m_ti when v(tap1)=$&vh rise=1 td=$&m_tk
  end
  if k = 2
    meas tran m_ti when v(tap2)=$&vh rise=1 td=$&m_tk
  end
  if k = 3
    meas tran m_ti when v(tap3)=$&vh rise=1 td=$&m_tk
  end
  if k = 4
    meas tran m_ti when v(tap4)=$&vh rise=1 td=$&m_tk
  end
  if k = 5
    meas tran m_ti when v(tap5)=$&vh rise=1 td=$&m_tk
  end
  if k = 6
    meas tran m_ti when v(tap6)=$&vh rise=1 td=$&m_tk
  end
  if k = 7
    meas tran m_ti when v(tap7)=$&vh rise=1 td=$&m_tk
  end
  let m_kk = k - 2*floor(k/2)
  if m_kk = 0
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

* -- per-cycle period and duty of d1, 14-34 ns
let cb_dmin = 100
let cb_dmax = -100
let cb_pmin = 1
let cb_pmax = 0
let cb_n = 0
meas tran m_tr1 when v(d1)=$&vh rise=1 td=14n
let m_t1 = 34e-9
while m_tr1 < m_t1
  let m_tx = m_tr1 + 1e-11
  let m_tr2 = 1
  let m_tfa = 1
  meas tran m_tr2 when v(d1)=$&vh rise=1 td=$&m_tx
  meas tran m_tfa when v(d1)=$&vh fall=1 td=$&m_tx
  if m_tr2 > m_t1
    break
  end
  let m_per = m_tr2 - m_tr1
  let m_du = 100*(m_tfa - m_tr1)/m_per
  if m_du < cb_dmin
    let cb_dmin = m_du
  end
  if m_du > cb_dmax
    let cb_dmax = m_du
  end
  if m_per < cb_pmin
    let cb_pmin = m_per
  end
  if m_per > cb_pmax
    let cb_pmax = m_per
  end
  let cb_n = cb_n + 1
  let m_tr1 = m_tr2
end

* -- per-cycle period and duty of clk_out, 14-34 ns
let oa_dmin = 100
let oa_dmax = -100
let oa_pmin = 1
let oa_pmax = 0
let oa_n = 0
meas tran m_tr1 when v(clk_out)=$&vh rise=1 td=14n
let m_t1 = 34e-9
while m_tr1 < m_t1
  let m_tx = m_tr1 + 1e-11
  let m_tr2 = 1
  let m_tfa = 1
  meas tran m_tr2 when v(clk_out)=$&vh rise=1 td=$&m_tx
  meas tran m_tfa when v(clk_out)=$&vh fall=1 td=$&m_tx
  if m_tr2 > m_t1
    break
  end
  let m_per = m_tr2 - m_tr1
  let m_du = 100*(m_tfa - m_tr1)/m_per
  if m_du < oa_dmin
    let oa_dmin = m_du
  end
  if m_du > oa_dmax
    let oa_dmax = m_du
  end
  if m_per < oa_pmin
    let oa_pmin = m_per
  end
  if m_per > oa_pmax
    let oa_pmax = m_per
  end
  let oa_n = oa_n + 1
  let m_tr1 = m_tr2
end

* -- per-cycle period and duty of clk_out, 98-114 ns
let ob_dmin = 100
let ob_dmax = -100
let ob_pmin = 1
let ob_pmax = 0
let ob_n = 0
meas tran m_tr1 when v(clk_out)=$&vh rise=1 td=98n
let m_t1 = 114e-9
while m_tr1 < m_t1
  let m_tx = m_tr1 + 1e-11
  let m_tr2 = 1
  let m_tfa = 1
  meas tran m_tr2 when v(clk_out)=$&vh rise=1 td=$&m_tx
  meas tran m_tfa when v(clk_out)=$&vh fall=1 td=$&m_tx
  if m_tr2 > m_t1
    break
  end
  let m_per = m_tr2 - m_tr1
  let m_du = 100*(m_tfa - m_tr1)/m_per
  if m_du < ob_dmin
    let ob_dmin = m_du
  end
  if m_du > ob_dmax
    let ob_dmax = m_du
  end
  if m_per < ob_pmin
    let ob_pmin = m_per
  end
  if m_per > ob_pmax
    let ob_pmax = m_per
  end
  let ob_n = ob_n + 1
  let m_tr1 = m_tr2
end

* -- per-cycle period and duty of d2, 14-114 ns
let q2_dmin = 100
let q2_dmax = -100
let q2_pmin = 1
let q2_pmax = 0
let q2_n = 0
meas tran m_tr1 when v(d2)=$&vh rise=1 td=14n
let m_t1 = 114e-9
while m_tr1 < m_t1
  let m_tx = m_tr1 + 1e-11
  let m_tr2 = 1
  let m_tfa = 1
  meas tran m_tr2 when v(d2)=$&vh rise=1 td=$&m_tx
  meas tran m_tfa when v(d2)=$&vh fall=1 td=$&m_tx
  if m_tr2 > m_t1
    break
  end
  let m_per = m_tr2 - m_tr1
  let m_du = 100*(m_tfa - m_tr1)/m_per
  if m_du < q2_dmin
    let q2_dmin = m_du
  end
  if m_du > q2_dmax
    let q2_dmax = m_du
  end
  if m_per < q2_pmin
    let q2_pmin = m_per
  end
  if m_per > q2_pmax
    let q2_pmax = m_per
  end
  let q2_n = q2_n + 1
  let m_tr1 = m_tr2
end

* -- per-cycle period and duty of d4, 14-114 ns
let q4_dmin = 100
let q4_dmax = -100
let q4_pmin = 1
let q4_pmax = 0
let q4_n = 0
meas tran m_tr1 when v(d4)=$&vh rise=1 td=14n
let m_t1 = 114e-9
while m_tr1 < m_t1
  let m_tx = m_tr1 + 1e-11
  let m_tr2 = 1
  let m_tfa = 1
  meas tran m_tr2 when v(d4)=$&vh rise=1 td=$&m_tx
  meas tran m_tfa when v(d4)=$&vh fall=1 td=$&m_tx
  if m_tr2 > m_t1
    break
  end
  let m_per = m_tr2 - m_tr1
  let m_du = 100*(m_tfa - m_tr1)/m_per
  if m_du < q4_dmin
    let q4_dmin = m_du
  end
  if m_du > q4_dmax
    let q4_dmax = m_du
  end
  if m_per < q4_pmin
    let q4_pmin = m_per
  end
  if m_per > q4_pmax
    let q4_pmax = m_per
  end
  let q4_n = q4_n + 1
  let m_tr1 = m_tr2
end

* -- per-cycle period and duty of q75, 15-90 ns
let qs_dmin = 100
let qs_dmax = -100
let qs_pmin = 1
let qs_pmax = 0
let qs_n = 0
meas tran m_tr1 when v(q75)=$&vh rise=1 td=15n
let m_t1 = 90e-9
while m_tr1 < m_t1
  let m_tx = m_tr1 + 1e-11
  let m_tr2 = 1
  let m_tfa = 1
  meas tran m_tr2 when v(q75)=$&vh rise=1 td=$&m_tx
  meas tran m_tfa when v(q75)=$&vh fall=1 td=$&m_tx
  if m_tr2 > m_t1
    break
  end
  let m_per = m_tr2 - m_tr1
  let m_du = 100*(m_tfa - m_tr1)/m_per
  if m_du < qs_dmin
    let qs_dmin = m_du
  end
  if m_du > qs_dmax
    let qs_dmax = m_du
  end
  if m_per < qs_pmin
    let qs_pmin = m_per
  end
  if m_per > qs_pmax
    let qs_pmax = m_per
  end
  let qs_n = qs_n + 1
  let m_tr1 = m_tr2
end

* -- runts at clk_out, 30-116 ns: high or low phases shorter than 0.6 of the /1 half
* period, and excursions that cross 20 % of vdd but not 80 % (or back)
let runt_count = 0
meas tran m_c1 when v(clk_out)=$&vh cross=1 td=30n
let m_t1 = 116e-9
while m_c1 < m_t1
  let m_tx = m_c1 + 1e-12
  let m_c2 = 1
  meas tran m_c2 when v(clk_out)=$&vh cross=1 td=$&m_tx
  if m_c2 > m_t1
    break
  end
  if (m_c2 - m_c1) < 0.6*6.6667e-9/8
    let runt_count = runt_count + 1
  end
  let m_c1 = m_c2
end
let m_w = time ge 30e-9
let m_w2 = time le 116e-9
let m_lo = (v(clk_out) gt 0.2*m_vdd)
let m_hi = (v(clk_out) gt 0.8*m_vdd)
let m_n = length(m_lo)
let m_rl = ((m_lo[1,m_n-1] - m_lo[0,m_n-2]) gt 0.5) * m_w[1,m_n-1] * m_w2[1,m_n-1]
let m_rh = ((m_hi[1,m_n-1] - m_hi[0,m_n-2]) gt 0.5) * m_w[1,m_n-1] * m_w2[1,m_n-1]
let m_nl = mean(m_rl)*length(m_rl)
let m_nh = mean(m_rh)*length(m_rh)
let runt_count = runt_count + abs(m_nl - m_nh)
* -- power of comb + both dividers + obuf at 600 MHz (/1), three reference periods
meas tran m_ip avg i(vddp) from=14n to=34.0001n
let power_uw = -m_ip*m_vdd*1e6
* -- tsamp: su/sd against up/dn at clk edges 1..7, 3 ns after each edge
let up_p = vector(10)
let dn_p = vector(10)

let up_p[0] = 1
let dn_p[0] = 0
let up_p[1] = 0
let dn_p[1] = 1
let up_p[2] = 1
let dn_p[2] = 1
let up_p[3] = 1
let dn_p[3] = 0
let up_p[4] = 0
let dn_p[4] = 1
let up_p[5] = 0
let dn_p[5] = 0
let up_p[6] = 1
let dn_p[6] = 0
let up_p[7] = 0
let dn_p[7] = 1
let up_p[8] = 1
let dn_p[8] = 0
let up_p[9] = 0
let dn_p[9] = 1
let tsamp_errors = 0
let k = 1
while k < 8
  let m_ta = 1e-9 + k*2*6.6667e-9 + 2*6.6667e-9/8 + 0.15e-9 + 3e-9
  let m_tb = 1e-9 + k*2*6.6667e-9 + 1*6.6667e-9/8 + 0.15e-9 + 3e-9
  let m_tc = 1e-9 + k*2*6.6667e-9 + 3*6.6667e-9/8 + 0.15e-9 + 3e-9
  let m_u = up_p[k-1]
  let m_d = dn_p[k-1]
  meas tran m_v1 find v(sua) at=$&m_ta
  meas tran m_v2 find v(sda) at=$&m_ta
  meas tran m_v3 find v(sub) at=$&m_tb
  meas tran m_v4 find v(sdb) at=$&m_tb
  meas tran m_v5 find v(suc) at=$&m_tc
  meas tran m_v6 find v(sdc) at=$&m_tc
  let tsamp_errors = tsamp_errors + abs((m_v1 gt vh) - m_u) + abs((m_v2 gt vh) - m_d)
  let tsamp_errors = tsamp_errors + abs((m_v3 gt vh) - m_u) + abs((m_v4 gt vh) - m_d)
  let tsamp_errors = tsamp_errors + abs((m_v5 gt vh) - m_u) + abs((m_v6 gt vh) - m_d)
  let k = k + 1
end
* harmonic bits after clk edges 3..7 (each must read the same), error if not full swing
let shl_d1 = -1
let k = 3
while k < 8
  let m_ta = 1e-9 + k*2*6.6667e-9 + 2*6.6667e-9/8 + 0.15e-9 + 3e-9
  let m_tb = 1e-9 + k*2*6.6667e-9 + 1*6.6667e-9/8 + 0.15e-9 + 3e-9
  let m_tc = 1e-9 + k*2*6.6667e-9 + 3*6.6667e-9/8 + 0.15e-9 + 3e-9
  meas tran m_h1 find v(shla) at=$&m_ta
  meas tran m_h2 find v(shsa) at=$&m_ta
  meas tran m_h3 find v(shlb) at=$&m_tb
  meas tran m_h4 find v(shsb) at=$&m_tb
  meas tran m_h5 find v(shlc) at=$&m_tc
  meas tran m_h6 find v(shsc) at=$&m_tc
  let m_bits = (m_h1 gt vh) + 2*(m_h2 gt vh) + 4*(m_h3 gt vh) + 8*(m_h4 gt vh) + 16*(m_h5 gt vh) + 32*(m_h6 gt vh)
  let m_full = (abs(m_h1 - m_vdd/2) gt 0.4*m_vdd) * (abs(m_h2 - m_vdd/2) gt 0.4*m_vdd) * (abs(m_h3 - m_vdd/2) gt 0.4*m_vdd) * (abs(m_h4 - m_vdd/2) gt 0.4*m_vdd) * (abs(m_h5 - m_vdd/2) gt 0.4*m_vdd) * (abs(m_h6 - m_vdd/2) gt 0.4*m_vdd)
  if k = 3
    let m_bits0 = m_bits
  end
  if m_bits ne m_bits0
    let tsamp_errors = tsamp_errors + 1
  end
  if m_full = 0
    let tsamp_errors = tsamp_errors + 1
  end
  let k = k + 1
end
let shl_d1 = (m_h1 gt vh)
let shs_d1 = (m_h2 gt vh)
let shl_d05 = (m_h3 gt vh)
let shs_d05 = (m_h4 gt vh)
let shl_d15 = (m_h5 gt vh)
let shs_d15 = (m_h6 gt vh)
* expected: D = T: 0 0; D = 0.5T: shl 0, shs 1; D = 1.5T: shl 1
let tsamp_ok = (tsamp_errors = 0) * (shl_d1 = 0) * (shs_d1 = 0) * (shl_d05 = 0) * (shs_d05 = 1) * (shl_d15 = 1)
* -- verdicts on the dividers: period within 1 % of 2x / 4x the /1 period, duty 46-54 %
let m_p1 = 6.6667e-9/4
let div2_ok = (q2_n ge 25) * (q2_pmin gt 1.98*m_p1) * (q2_pmax lt 2.02*m_p1) * (q2_dmin ge 46) * (q2_dmax le 54)
let div4_ok = (q4_n ge 12) * (q4_pmin gt 3.96*m_p1) * (q4_pmax lt 4.04*m_p1) * (q4_dmin ge 46) * (q4_dmax le 54)
let tspc_fmax_ok = (q2_n ge 25) * (q2_pmin gt 1.98*m_p1) * (q2_pmax lt 2.02*m_p1)
let tspc_slow_ok = (qs_n ge 2) * (qs_pmin gt 26.4e-9) * (qs_pmax lt 26.94e-9) * (qs_dmin ge 46) * (qs_dmax le 54)
let comb_duty_min_pct = cb_dmin
let comb_duty_max_pct = cb_dmax
let out_duty_min_pct = oa_dmin
let out_duty_max_pct = oa_dmax
if ob_dmin < oa_dmin
  let out_duty_min_pct = ob_dmin
end
if ob_dmax > oa_dmax
  let out_duty_max_pct = ob_dmax
end
let m_ok1 = (cb_n ge 10) * (oa_n ge 10) * (ob_n ge 8)
echo "--- cells bench, run 1"
echo "comb_rise_ps = $&comb_rise_ps"
echo "comb_fall_ps = $&comb_fall_ps"
echo "comb_skew_ps = $&comb_skew_ps"
echo "comb_spread_ps = $&comb_spread_ps"
if m_ok1 = 1
  echo "comb_duty_min_pct = $&comb_duty_min_pct"
  echo "comb_duty_max_pct = $&comb_duty_max_pct"
  echo "out_duty_min_pct = $&out_duty_min_pct"
  echo "out_duty_max_pct = $&out_duty_max_pct"
else
  echo "ERROR: too few /1 cycles at d1 or clk_out ($&cb_n $&oa_n $&ob_n): duty figures not printed"
end
echo "div2_ok = $&div2_ok"
echo "div4_ok = $&div4_ok"
echo "q2_cycles = $&q2_n"
echo "q4_cycles = $&q4_n"
echo "div2_duty_min_pct = $&q2_dmin"
echo "div2_duty_max_pct = $&q2_dmax"
echo "div4_duty_min_pct = $&q4_dmin"
echo "div4_duty_max_pct = $&q4_dmax"
echo "runt_count = $&runt_count"
echo "tspc_fmax_ok = $&tspc_fmax_ok"
echo "tspc_slow_ok = $&tspc_slow_ok"
echo "tsamp_errors = $&tsamp_errors"
echo "shl_D1 = $&shl_d1"
echo "shs_D1 = $&shs_d1"
echo "shl_D05 = $&shl_d05"
echo "shs_D05 = $&shs_d05"
echo "shl_D15 = $&shl_d15"
echo "shs_D15 = $&shs_d15"
echo "tsamp_ok = $&tsamp_ok"
echo "power_uw = $&power_uw"
* ======== run 2: cklos, 3.4 us; every other source stopped, so the long run is cheap
alter @vt0[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt1[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt2[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt3[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt4[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt5[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt6[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vt7[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vck75[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vst0[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vst6a[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vst6b[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vst6c[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vcka[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vckb[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
alter @vckc[pulse] = [ 0 0 1n 1n 1n 1n 10n ]
tran 1n 3400n 0 1n
meas tran m_vdd2 find v(vdd) at=1n
let vh = m_vdd2/2
meas tran m_la max v(losta) from=100n to=298n
meas tran m_lb max v(lostb) from=100n to=298n
let lost_false = (m_la gt vh) + (m_lb gt vh)
let m_ra = 0
let m_rb = 0
let m_fa = 0
let m_fb = 0
meas tran m_ra when v(losta)=$&vh rise=1 td=300n
meas tran m_rb when v(lostb)=$&vh rise=1 td=332n
meas tran m_fa when v(losta)=$&vh fall=1 td=3000n
meas tran m_fb when v(lostb)=$&vh fall=1 td=3000n
echo "--- cells bench, run 2"
echo "lost_false = $&lost_false"
if m_ra > 0
  let lost_after_ns = (m_ra - 298.38e-9)*1e9
  echo "lost_after_ns = $&lost_after_ns"
else
  echo "ERROR: lost (clk stopped low) never rose"
end
if m_rb > 0
  let lost_after_high_ns = (m_rb - 330.05e-9)*1e9
  echo "lost_after_high_ns = $&lost_after_high_ns"
else
  echo "ERROR: lost (clk stuck high) never rose"
end
if (m_fa > 0) & (m_fb > 0)
  let lost_recover_ns = (m_fa - 3000e-9)*1e9
  if (m_fb - 3000e-9)*1e9 > lost_recover_ns
    let lost_recover_ns = (m_fb - 3000e-9)*1e9
  end
  echo "lost_recover_ns = $&lost_recover_ns"
else
  echo "ERROR: lost did not fall after clk returned"
end
.endc
.end
