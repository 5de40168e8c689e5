* ibias: constant-current reference on rppd, with start-up, and the three vctrl levels.
*
* Two cores, both on rppd:
* - threshold-referenced (Mr1, Rr, Mr2): Mr1's source-gate voltage sits across Rr, so
*   I_R = Vsg(Mr1)/Rr. Alone it moved -18 .. +16 % over the corners (the rppd corner, +-11 %,
*   is not followed by Vsg).
* - PTAT (Mb1, Mb2, Rp): a PMOS pair 1:8 in weak inversion, I_P = n kT/q ln 8 / Rp ~ 0.8 uA,
*   which rises when hot and with the low-resistance corner falls least.
* The diode Mo (sg13_lv_nmos w=2u l=2u; its gate-drain node is `ibias`, the unit that
* consumers mirror) takes I_R plus 2 I_P, ~65/35 %: 5 uA at tt; the mix halves the spread.
*
* Levels: an rppd string from vdd, with I_P injected at its top node v_fast through Rt:
*     v_k = R_k/R_tot x (vdd + I_P Rt)
* I_P Rt is a PTAT voltage (a ratio of rppd times n kT/q ln 8), ~0.18 V at 27 C. The
* supply drops 5 % at the hot corners exactly where the PTAT term rises, and rises 5 % at
* ff_cold where it falls: the levels hold within ~2 % (worst ff_cold) on ratios of rppd.
*   vdd -Rt- v_fast -Rfm- v_mid -Rms- v_slow -Rbot- vss   (w=0.5u; R ~ 514 Ohm per um of leff)
* 4 I_P (3.2 uA) in a 130 kOhm string, ~9 uA in all: the taps' source resistance (~32 kOhm
* at v_fast) lets the preset follower's input charge settle in a few ns.
* V_MID IS PROVISIONAL: to move it, move length between Rfm and Rms keeping their sum
* (leff(Rfm) + leff(Rms) = 82.93 um); leff = (b+1) l + 0.727u b. v_mid = 0.63 V here is
* leff(Rms) + leff(Rbot) = 0.4578 x leff(all four); each 1 um of leff moved is ~6 mV.
.subckt ibias ibias v_fast v_mid v_slow vdd vss
* --- threshold-referenced core
Xrr  vdd na vss rppd w=0.5u l=62.5u b=4      ; Rr ~ 160 kOhm: Vsg/Rr ~ 3.3 uA of the 5 uA
Xmr1 nb na vdd vdd sg13_lv_pmos w=4u l=2u    ; reference Vsg; long for low gds
Xmr2 ibias nb na vdd sg13_lv_pmos w=4u l=1u  ; closes the loop: holds Vsg(Mr1) on Rr
Xmo  ibias ibias vss vss sg13_lv_nmos w=2u l=2u ; the unit diode that consumers mirror
Xmn2 nb ibias vss vss sg13_lv_nmos w=2u l=2u ; unit copy: feeds Mr1
* start-up: with no current ibias = 0, Msd is off, Mspu lifts nx, Mst pulls nb down, Mr2
* conducts and the core turns on; once ibias rises Msd holds nx low and Mst is off
Xmspu nx vss vdd vdd sg13_lv_pmos w=0.3u l=20u ; weak pull-up, ~0.2 uA
Xmsd  nx ibias vss vss sg13_lv_nmos w=1u l=1u  ; sinks >> 0.2 uA once ibias is up
Xmst  nb nx vss vss sg13_lv_nmos w=0.5u l=0.13u ; start-up kick, off (Vgs = 0) in operation
* --- PTAT core (weak inversion: W/L 20 and 160 at 0.8 uA; widths in 10u fingers)
Xmb1 pg pg vdd vdd sg13_lv_pmos w=10u l=1u m=2  ; diode, W/L 20
Xrp  vdd sp vss rppd w=0.5u l=30u b=4           ; Rp ~ 79 kOhm: n kT/q ln8 / Rp ~ 0.8 uA
Xmb2 ng pg sp vdd sg13_lv_pmos w=10u l=1u m=16  ; 8x wider, on Rp
Xmn1 ng ng vss vss sg13_lv_nmos w=0.5u l=8u     ; NMOS mirror, narrow and long: Vgs well
Xmn3 pg ng vss vss sg13_lv_nmos w=0.5u l=8u     ; above the hot-corner leakage floor
Xmb3 v_fast pg vdd vdd sg13_lv_pmos w=10u l=1u m=8 ; 4 I_P into the string's top node
Xmb4 ibias pg vdd vdd sg13_lv_pmos w=10u l=1u m=4  ; 2 I_P into the output diode
* start-up: at zero current pg = vdd, Mpsd is off, the stack (from ibias, 0.6 uA) holds px
* low and Mpst feeds ng; running, Mpsd (4 I_P >> 0.6 uA) lifts px to vdd and Mpst is off
Xmpsd px pg vdd vdd sg13_lv_pmos w=10u l=1u m=8
Xmpk1 px ibias pk1 vss sg13_lv_nmos w=2u l=2u   ; 8 units in series: 0.6 uA
Xmpk2 pk1 ibias pk2 vss sg13_lv_nmos w=2u l=2u
Xmpk3 pk2 ibias pk3 vss sg13_lv_nmos w=2u l=2u
Xmpk4 pk3 ibias pk4 vss sg13_lv_nmos w=2u l=2u
Xmpk5 pk4 ibias pk5 vss sg13_lv_nmos w=2u l=2u
Xmpk6 pk5 ibias pk6 vss sg13_lv_nmos w=2u l=2u
Xmpk7 pk6 ibias pk7 vss sg13_lv_nmos w=2u l=2u
Xmpk8 pk7 ibias vss vss sg13_lv_nmos w=2u l=2u
Xmpst ng px vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; kick, off (Vsg = 0) in operation
* --- level string, rppd w=0.5u
Xrt   vdd v_fast vss rppd w=0.5u l=52.76u b=1  ; Rt   leff 106.25u ~ 2.78 Rp / 4
Xrfm  v_fast v_mid vss rppd w=0.5u l=31.33u b=0 ; Rfm  leff 31.33u  <- v_mid: move length
Xrms  v_mid v_slow vss rppd w=0.5u l=25.44u b=1 ; Rms  leff 51.60u  <- between these two
Xrbot v_slow vss vss rppd w=0.5u l=31.86u b=1   ; Rbot leff 64.45u
.ends ibias
