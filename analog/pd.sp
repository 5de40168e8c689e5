* pd: hybrid Hogge-Alexander phase detector
.subckt pd ref dly up dn vdd vss
* Wire loads come from the drawn cell's extraction. The estimates this schematic carried before
* layout, in fF: rb and db 5, nr 3.4, a, b, da, ddl, up and dn 2, rb0, db0, rb1, db1, s, qa and
* qb 1.4, xa and xb 1.

* standard tap inputs
XMir  rb0 ref vss vss sg13_lv_nmos w=1u   l=0.8u ng=1 m=1
XMipr rb0 ref vdd vdd sg13_lv_pmos w=4u   l=0.5u ng=1 m=1
XMid  db0 dly vss vss sg13_lv_nmos w=1u   l=0.8u ng=1 m=1
XMipd db0 dly vdd vdd sg13_lv_pmos w=4u   l=0.5u ng=1 m=1

* edge sharpeners, ref side
* Two inverters turn the input inverter's slow ramp into a ~100 ps edge, so a small offset
* reaches the core as a larger imbalance and regenerates sooner.
XMsr1n rb1 rb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsr1p rb1 rb0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMsr2n rb  rb1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1  $ drives core, nrf and nr
XMsr2p rb  rb1 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1

* edge sharpeners, dly side
XMsd1n db1 db0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMsd1p db1 db0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMsd2n db  db1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMsd2p db  db1 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1

* C2MOS core, node a (ref side)
* With both inputs high, a and b form a cross-coupled pair, so a near tie regenerates to one
* winner. While both inputs are low, a and b are precharged low.
XMpa1 pa1 b   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1  $ a carries 12 fF of drawn wire
XMpa2 a   rb  pa1 vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1  $ late input next to the output
XMna1 a   rb  na1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ precharge has half a period
XMna2 na1 db  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMna3 a   b   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1  $ cross-coupling, strong for regeneration

* C2MOS core, node b (dly side)
XMpb1 pb1 a   vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
XMpb2 b   db  pb1 vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
XMnb1 b   db  nb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMnb2 nb1 rb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMnb3 b   a   vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1

* set delay buffers, ref side
XMba1n a1 a  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1  $ high threshold: the loser's bump at a tie stops here
XMba1p a1 a  vdd vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1 m=1
XMba2n a2 a1 vss vss sg13_lv_nmos w=0.9u  l=0.13u ng=1 m=1
XMba2p a2 a1 vdd vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1 m=1
XMba3n da a2 vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1  $ da carries 7 fF of drawn wire
XMba3p da a2 vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1 m=1

* set delay buffers, dly side
XMbb1n b1  b  vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMbb1p b1  b  vdd vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1 m=1
XMbb2n b2  b1 vss vss sg13_lv_nmos w=0.9u  l=0.13u ng=1 m=1
XMbb2p b2  b1 vdd vdd sg13_lv_pmos w=1.8u  l=0.13u ng=1 m=1
XMbb3n ddl b2 vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1 m=1
XMbb3p ddl b2 vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1 m=1

* reset start, nrf = NAND(rb, db)
* Each input drives one upper and one lower stack device, so rb and db see equal loads.
XMf1p nrf rb vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMf2p nrf db vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMf1n nrf rb f1  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMf2n f1  db vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMf3n nrf db f2  vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMf4n f2  rb vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1

* input-low delays
* Each side's delay marks its own input low for longer than the core takes to resolve a tie.
XMd1p rbn rb  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMd1n rbn rb  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ The first inverter is small, so rb gains little load.
XMd2p rbl rbn vdd vdd sg13_lv_pmos w=0.3u  l=0.2u  ng=1 m=1  $ The long, narrow pull-up sets the delay near a tie.
XMd2n rbl rbn vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMd3p dbn db  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1
XMd3n dbn db  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMd4p dbl dbn vdd vdd sg13_lv_pmos w=0.3u  l=0.2u  ng=1 m=1
XMd4n dbl dbn vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* one input low for long, y = NOR(rbl, dbl)
XMy1p yp  rbl vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMy2p y   dbl yp  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1
XMy1n y   rbl vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMy2n y   dbl vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* reset enable, s = NOR(nrf, y)
* s rises once both inputs are low and one of them has been low for long. At large offsets the
* earlier input has long been low, so the reset follows the later fall by little more than a
* clear decision's set delay, and a 2 ns offset at 60 % duty still leaves time to precharge both
* latches. Near a tie s waits for the input-low delay, which covers the core's regeneration.
XMs1p sp  nrf vdd vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1  $ The series pull-up sets the delay at large offsets.
XMs2p s   y   sp  vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1
XMs1n s   nrf vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMs2n s   y   vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* latch reset, nr = NAND3(rb, db, s)
* Released by one PMOS as soon as either input rises, asserted only once s rises.
XMr1p nr rb vdd vdd sg13_lv_pmos w=2.5u  l=0.13u ng=1 m=1   $ wide for a fast release into 14 fF of drawn wire
XMr2p nr db vdd vdd sg13_lv_pmos w=2.5u  l=0.13u ng=1 m=1
XMr3p nr s  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1   $ s falls after the release
XMr1n nr rb r1  vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMr2n r1 db r3  vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMr3n nr db r2  vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMr4n r2 rb r3  vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMr5n r3 s  vss vss sg13_lv_nmos w=2u    l=0.13u ng=1 m=1

* negative-edge latch, ref side (dn)
XMla1 xa  nr  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 $ the reset can be short at 60 % duty
XMla2 xa  da  la1 vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1 $ arms x well ahead of the set
XMla3 la1 nr  vss vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMla4 la2 xa  vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1 $ wide for a fast set
XMla5 qa  da  la2 vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMla6 qa  xa  vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMlka xa  qa  vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1  $ weak keepers: a stopped reference leaves the outputs static
XMlqn qa  qab vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMlqp qa  qab vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMoa1n qab qa vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  $ near a tie the output must rise within T/4 at ss_hot
XMoa1p qab qa vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMoa2n dn qab vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1  $ pump input and route
XMoa2p dn qab vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1

* negative-edge latch, dly side (up)
XMlb1 xb  nr  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMlb2 xb  ddl lb1 vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMlb3 lb1 nr  vss vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1
XMlb4 lb2 xb  vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMlb5 qb  ddl lb2 vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMlb6 qb  xb  vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XMlkb xb  qb  vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMlrn qb  qbb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMlrp qb  qbb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMob1n qbb qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMob1p qbb qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMob2n up qbb vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMob2p up qbb vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
.ends pd
