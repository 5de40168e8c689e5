* dlbias: delay line bias
.subckt dlbias vctrl vcn vcp vdd vss

* voltage to current, with an always-on branch
XM1 pa vctrl s1 vss sg13_lv_nmos w=4u l=0.52u
XR1 s1 vss vss rppd w=0.5u l=47u                   ; about 24 kOhm
XM0 pa vdd s0 vss sg13_lv_nmos w=1u l=0.52u        ; keeps the line running for any vctrl (DR6)
XR0 s0 vss vss rppd w=0.5u l=600u                  ; About 305 kOhm, so that vctrl sets most of the current between v_slow and v_mid when hot (band overlap).
XMPA pa pa vdd vdd sg13_lv_pmos w=8u l=0.52u       ; low overdrive keeps XM1 saturated up to 0.8 V at 1.14 V

* vcn and vcp diodes at five times the branch current
XMPB vcn pa vdd vdd sg13_lv_pmos w=8u l=0.52u m=5
XMND vcn vcn vss vss sg13_lv_nmos w=0.3u l=0.52u m=5
XMNC vcp vcn vss vss sg13_lv_nmos w=0.3u l=0.52u m=5
XMPD vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=0.52u m=5

* decoupling, each line to its own rail
XCN vss vcn vss vss sg13_lv_nmos w=10u l=10u m=2    ; about 2.5 pF, sized with the diodes for the bias lag the loop was tuned on
XCP vdd vcp vdd vdd sg13_lv_pmos w=10u l=10u m=2
.ends dlbias
