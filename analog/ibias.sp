* ibias: current reference and vctrl levels
.subckt ibias ibias v_fast v_mid v_slow vdd vss

* threshold-referenced core
Xrr  vdd na vss rppd w=0.5u l=62.5u b=4      ; Rr ~ 160 kOhm: Vsg/Rr ~ 3.3 uA of the 5 uA
Xmr1 nb na vdd vdd sg13_lv_pmos w=4u l=2u
Xmr2 ibias nb na vdd sg13_lv_pmos w=4u l=1u
Xmo  ibias ibias vss vss sg13_lv_nmos w=2u l=2u ; unit diode
Xmn2 nb ibias vss vss sg13_lv_nmos w=2u l=2u

* start-up of the threshold core
Xmspu nx vss vdd vdd sg13_lv_pmos w=0.3u l=20u ; ~0.2 uA
Xmsd  nx ibias vss vss sg13_lv_nmos w=1u l=1u
Xmst  nb nx vss vss sg13_lv_nmos w=0.5u l=0.13u

* PTAT core, weak inversion
Xmb1 pg pg vdd vdd sg13_lv_pmos w=10u l=1u m=2
Xrp  vdd sp vss rppd w=0.5u l=30u b=4           ; Rp ~ 79 kOhm: n kT/q ln8 / Rp ~ 0.8 uA
Xmb2 ng pg sp vdd sg13_lv_pmos w=10u l=1u m=16
Xmn1 ng ng vss vss sg13_lv_nmos w=0.5u l=8u     ; narrow and long: Vgs well above the
Xmn3 pg ng vss vss sg13_lv_nmos w=0.5u l=8u     ; hot-corner leakage floor
Xmb3 v_fast pg vdd vdd sg13_lv_pmos w=10u l=1u m=8 ; 4 I_P into the string
Xmb4 ibias pg vdd vdd sg13_lv_pmos w=10u l=1u m=4  ; 2 I_P into the unit diode

* start-up of the PTAT core
* Hold px low with a capacitor and a weak fixed pull-down. With an ibias-gated pull-down, the
* drain junction of Xmpsd coupled px up with the supply ramp while ibias was still off, and the
* core stayed off for about 250 ns after the ramp.
Xmpsd px pg vdd vdd sg13_lv_pmos w=10u l=1u m=4
Xcpx px vss cap_cmim w=10u l=10u
Xmppd px vdd vss vss sg13_lv_nmos w=0.15u l=40u
Xmpst ng px vdd vdd sg13_lv_pmos w=0.3u l=1u   ; l=2u came up too late at ss_hot, and l=1u already peaks v_fast at 1.13 V at ff_cold

* level string
Xrt   vdd v_fast vss rppd w=0.5u l=52.76u b=1
Xrfm  v_fast v_mid vss rppd w=0.5u l=31.33u b=0
Xrms  v_mid v_slow vss rppd w=0.5u l=25.44u b=1
Xrbot v_slow vss vss rppd w=0.5u l=31.86u b=1
.ends ibias
