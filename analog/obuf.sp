* obuf: CMOS output buffer into 100 fF at 600 MHz; two inverters (non-inverting),
* fan-out about 6 per stage.  Each edge passes one N and one P stage (the first stage's
* fall and the second's rise make the rising edge, the first's rise and the second's fall
* the falling one), so the duty holds over the corners; the second stage's P is a little
* strong so that the buffer gives back the ~0.5 % of duty the omux pass gates take.
.subckt obuf in out vdd vss
XA1n a in vss vss sg13_lv_nmos w=0.8u l=0.13u  $ small input: the mux output drives it
XA1p a in vdd vdd sg13_lv_pmos w=1.8u l=0.13u  $ P:N 2.25 with the second stage's ratio equalises the two edges
XA2n out a vss vss sg13_lv_nmos w=4u l=0.13u  $ drives the 100 fF load, FO ~6 from the first stage
XA2p out a vdd vdd sg13_lv_pmos w=11.5u l=0.13u  $ rise a little faster than the fall into 100 fF: makes up the ~0.5 % duty omux takes (tap-like chain, 5 corners)
Xw_a a vss cparasitic c=3f  $ 1 fan-out (wide) + 5 um
.ends obuf
