* dstage: one delay stage of the line, a current-starved inverter PAIR
* (non-inverting), with a 3-bit binary switched-capacitor band on both inner
* nodes (mid, the first inverter's output, and out, the tap).
*   band b2 b1 b0 = 000 is the fastest (no switched capacitance), 111 the slowest.
*   vcn / vcp from dlbias: higher vctrl -> more current -> less delay.
* Starving devices at L = 0.52 um: at fixed current sigma(I)/I = 2 A_VT sqrt(k'/2I)/L
* does not depend on W, so length and current, not width, buy the 0.65 %/stage
* mismatch budget (DR9). The inverter devices are several times stronger than
* their starving devices (light starving: less flicker noise; the band ratio comes
* from a wide current swing in dlbias instead), and their gates give part of the
* node capacitance the delay needs anyway. In the kit's mismatch models the
* inverter devices' Vt (it moves the switching point on the slow starved ramp)
* outweighs the starving devices; hence the NMOS inverter at L = 0.2 um.
.subckt dstage in out vcn vcp b0 b1 b2 vdd vss
* ---- inverter 1: in -> mid
XMPS1 sp1 vcp vdd vdd sg13_lv_pmos w=10u l=0.52u   ; PMOS starving, 16.7x the vcp diode; A_VT 2.2 mV.um: small share of the mismatch
XMPI1 mid in sp1 vdd sg13_lv_pmos w=14u l=0.13u    ; inverter PMOS, ~5x the starving device's W/L (light starving)
XMNI1 mid in sn1 vss sg13_lv_nmos w=9u l=0.2u      ; inverter NMOS: its Vt sets the next switching point on a slow ramp; 1.8 um2 area (not 0.13 um L) keeps it within the 0.65 % budget
XMNS1 sn1 vcn vss vss sg13_lv_nmos w=5u l=0.52u    ; NMOS starving, 16.7x the vcn diode; L = 0.52 um (DR9)
* ---- inverter 2: mid -> out (the tap)
XMPS2 sp2 vcp vdd vdd sg13_lv_pmos w=10u l=0.52u   ; as XMPS1
XMPI2 out mid sp2 vdd sg13_lv_pmos w=14u l=0.13u   ; as XMPI1
XMNI2 out mid sn2 vss sg13_lv_nmos w=9u l=0.2u     ; as XMNI1
XMNS2 sn2 vcn vss vss sg13_lv_nmos w=5u l=0.52u    ; as XMNS1
* ---- band select, local inverse of each bit (for the PMOS halves and pull-downs)
XIN0 b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u     ; small local inverter: b0 -> b0n
XIP0 b0n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN1 b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u     ; b1 -> b1n
XIP1 b1n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XIN2 b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u     ; b2 -> b2n
XIP2 b2n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* ---- band capacitors on mid: binary units behind transmission gates (linear
* over the whole swing, Ron.C ~ 20 ps << ~250 ps an inverter); a small NMOS
* holds a deselected capacitor at vss (defined DC state, no floating node)
XS0m mid b0 c0m vss sg13_lv_nmos w=1u l=0.13u       ; unit switch, NMOS half
XT0m mid b0n c0m vdd sg13_lv_pmos w=1u l=0.13u      ; unit switch, PMOS half
XK0m c0m b0n vss vss sg13_lv_nmos w=0.3u l=0.13u    ; hold at vss when off
XC0m c0m vss cap_cmim w=3.7u l=3.7u                 ; ~21 fF, unit band step
XS1m mid b1 c1m vss sg13_lv_nmos w=2u l=0.13u       ; 2 units
XT1m mid b1n c1m vdd sg13_lv_pmos w=2u l=0.13u
XK1m c1m b1n vss vss sg13_lv_nmos w=0.3u l=0.13u
XC1m c1m vss cap_cmim w=3.7u l=7.4u                 ; ~42 fF
XS2m mid b2 c2m vss sg13_lv_nmos w=4u l=0.13u       ; 4 units
XT2m mid b2n c2m vdd sg13_lv_pmos w=4u l=0.13u
XK2m c2m b2n vss vss sg13_lv_nmos w=0.3u l=0.13u
XC2m c2m vss cap_cmim w=7.4u l=7.4u                 ; ~83 fF
* ---- band capacitors on out: the same
XS0t out b0 c0t vss sg13_lv_nmos w=1u l=0.13u
XT0t out b0n c0t vdd sg13_lv_pmos w=1u l=0.13u
XK0t c0t b0n vss vss sg13_lv_nmos w=0.3u l=0.13u
XC0t c0t vss cap_cmim w=3.7u l=3.7u                 ; ~21 fF
XS1t out b1 c1t vss sg13_lv_nmos w=2u l=0.13u
XT1t out b1n c1t vdd sg13_lv_pmos w=2u l=0.13u
XK1t c1t b1n vss vss sg13_lv_nmos w=0.3u l=0.13u
XC1t c1t vss cap_cmim w=3.7u l=7.4u                 ; ~42 fF
XS2t out b2 c2t vss sg13_lv_nmos w=4u l=0.13u
XT2t out b2n c2t vdd sg13_lv_pmos w=4u l=0.13u
XK2t c2t b2n vss vss sg13_lv_nmos w=0.3u l=0.13u
XC2t c2t vss cap_cmim w=7.4u l=7.4u                 ; ~83 fF
.ends dstage
