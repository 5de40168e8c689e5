* pd: hybrid Hogge-Alexander phase detector (cross-coupled C2MOS core, OR-gated reset,
* two negative-edge latches). ref = tap0, dly = tap8.
*   up: dly rose first (line too fast, D < T);  dn: ref rose first (line too slow).
*   The winner's output rises at its edge and falls when both inputs are low again:
*   one pulse a cycle, W = d*T + |e| + (reset assertion delay - set delay), never both.
* Ports per doc/blocks.md: ref dly up dn vdd vss.
*
* Signal flow (ref side; the dly side is its mirror image, names a<->b, rb<->db, dn<->up):
*   ref -> input inverter -> rb0 -> two sharpening inverters -> rb (low while ref is high)
*   core node a: precharged LOW while both inputs are low (rb & db high); pulled HIGH when
*     rb falls while b is still low; b high (dly won) holds a low. With both inputs high
*     a and b form a cross-coupled inverter pair, so a near tie regenerates to one winner.
*   delay buffer a -> a1 -> a2 -> da (three inverters; the first has a high threshold so the
*     loser's small bump at a tie never reaches the latch): da falls when ref wins = the
*     latch's set edge.
*   reset nr (active low, = OR of the inputs): NAND3(rb, db, s). Release is one PMOS after
*     rb (fast); assertion needs s, which is rb&db delayed by the chain nrf -> s1 -> s2 -> s
*     (slow). DR5: the latch armed (x down) >= 30 ps before da falls, assertion >= 30 ps
*     after the set delay, so no pulse is lost and none is shorter than d*T. The assertion
*     delay has an upper bound too: at 60 % duty and 2 ns offset both inputs are low for
*     only ~0.67 ns, and nr must still go low long enough to clear the latches; the chain's
*     lengths (0.3 / 0.45 / 0.3 um) sit between the two (benches/pd.sp margins).
*   latch (paper's Fig. 5, six devices, plus keepers): xa precharged high while nr is low;
*     armed (xa low) when nr is released while da is high; qa rises when da falls; qa holds
*     until nr asserts. qa -> qab -> dn output buffer into the pump's input.
* Keepers (weak, long): xa held low by qa; qa held by a weak feedback inverter from qab.
* They make the latch static, so a stopped reference does not let the outputs drift.
* Every device is mirrored between the two halves; the reset gates are built with swapped
* stacks so rb and db see the same gates in the same positions.

.subckt pd ref dly up dn vdd vss

* ---- input inverters: the standard tap input (doc/blocks.md), nothing else on the pin
XMir  rb0 ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ standard tap input
XMipr rb0 ref vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1   $ standard tap input
XMid  db0 dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1   $ standard tap input (mirror)
XMipd db0 dly vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1   $ standard tap input (mirror)
* ---- edge sharpeners: the taps' edges are slow (1.2-1.6 ns), so rb0/db0 ramp for ~0.4 ns;
* two inverters make rb/db sharp, which gives a 2 ps offset a larger head start in the core
* (faster regeneration) and leaves the input inverter one gate of load
XMsr1n rb1 rb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ first sharpener, ~ standard inverter
XMsr1p rb1 rb0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ first sharpener
XMsr2n rb  rb1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1  $ drives the core, nrf and nr (~10 fF)
XMsr2p rb  rb1 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1  $ drives the core, nrf and nr
XMsd1n db1 db0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ mirror of Msr1n
XMsd1p db1 db0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ mirror of Msr1p
XMsd2n db  db1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1  $ mirror of Msr2n
XMsd2p db  db1 vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1  $ mirror of Msr2p

* ---- C2MOS core, ref side (node a)
XMpa1 pa1 b   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ evaluate, enabled while b has not fired; wide: a must rise fast
XMpa2 a   rb  pa1 vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ evaluate on ref (late signal next to the output)
XMna1 a   rb  na1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ precharge low, both inputs low: ample time, small
XMna2 na1 db  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ precharge low (second input)
XMna3 a   b   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ cross-coupling: b won, hold a low; strong for fast regeneration of a tie
* ---- C2MOS core, dly side (node b): mirror image
XMpb1 pb1 a   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ mirror of Mpa1
XMpb2 b   db  pb1 vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ mirror of Mpa2
XMnb1 b   db  nb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ mirror of Mna1
XMnb2 nb1 rb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ mirror of Mna2
XMnb3 b   a   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ mirror of Mna3

* ---- delay buffers a -> da, b -> db_l (three inverters each)
XMba1n a1 a  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ weak pull-down: high threshold, ignores the loser's bump
XMba1p a1 a  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1  $ strong pull-up: high threshold, small load on a
XMba2n a2 a1 vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1  $ plain inverter, sets part of the set delay
XMba2p a2 a1 vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1  $ plain inverter
XMba3n da a2 vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1  $ drives the latch's D pair
XMba3p da a2 vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  $ drives the latch's D pair
XMbb1n b1 b  vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  $ mirror of Mba1n
XMbb1p b1 b  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1  $ mirror of Mba1p
XMbb2n b2 b1 vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1  $ mirror of Mba2n
XMbb2p b2 b1 vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1  $ mirror of Mba2p
XMbb3n ddl b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ mirror of Mba3n
XMbb3p ddl b2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ mirror of Mba3p

* ---- reset: nrf = NAND(rb, db) starts the assertion delay chain
XMf1p nrf rb vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1  $ chain input only, small
XMf2p nrf db vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1  $ mirror
XMf1n nrf rb f1  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1  $ leg 1: rb on top
XMf2n f1  db vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1  $ leg 1: db below
XMf3n nrf db f2  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1  $ leg 2: swapped, so rb and db load alike
XMf4n f2  rb vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1  $ leg 2
* assertion delay: three slow inverters, s = rb & db delayed (the late assertion of DR5)
XMs1n s1 nrf vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1   $ long: delay
XMs1p s1 nrf vdd vdd sg13_lv_pmos w=0.3u  l=0.3u ng=1 m=1   $ long: delay
XMs2n s2 s1  vss vss sg13_lv_nmos w=0.15u l=0.45u ng=1 m=1  $ long: most of the delay (sets the assertion margin)
XMs2p s2 s1  vdd vdd sg13_lv_pmos w=0.3u  l=0.45u ng=1 m=1  $ long: most of the delay
XMs3n s  s2  vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1   $ long: delay
XMs3p s  s2  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u ng=1 m=1   $ long: delay
* nr = NAND3(rb, db, s): released (high) by one PMOS as soon as either input rises
XMr1p nr rb vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1   $ fast release: one device after the input inverter
XMr2p nr db vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1   $ fast release (mirror)
XMr3p nr s  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1   $ s falls after release: size irrelevant
XMr1n nr rb r1  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1   $ leg 1: rb on top
XMr2n r1 db r3  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1   $ leg 1
XMr3n nr db r2  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1   $ leg 2: swapped for matched loads
XMr4n r2 rb r3  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1   $ leg 2
XMr5n r3 s  vss vss sg13_lv_nmos w=1u    l=0.13u ng=1 m=1   $ shared foot, gated by the delayed s

* ---- negative-edge latch, ref side (-> dn)
XMla1 xa  nr  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1 $ M1: precharge x while reset; the reset can be short (60 % duty, 2 ns)
XMla2 xa  da  la1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 $ M2: arm (x low) while D high
XMla3 la1 nr  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 $ M3: only once reset is released
XMla4 la2 xa  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 $ M4: set path, wide for a fast set
XMla5 qa  da  la2 vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 $ M5: set on D falling
XMla6 qa  xa  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 $ M6: clear while x high
XMlka xa  qa  vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1  $ keeper: holds x low while q high (weak)
XMlqn qa  qab vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1  $ keeper inverter on q (weak, long)
XMlqp qa  qab vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1  $ keeper inverter on q (weak, long)
XMoa1n qab qa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ output buffer 1
XMoa1p qab qa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ output buffer 1
XMoa2n dn qab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ drives the pump input and route
XMoa2p dn qab vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ drives the pump input and route
* ---- negative-edge latch, dly side (-> up): mirror image
XMlb1 xb  nr  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1 $ mirror of Mla1
XMlb2 xb  ddl lb1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 $ mirror of Mla2
XMlb3 lb1 nr  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 $ mirror of Mla3
XMlb4 lb2 xb  vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 $ mirror of Mla4
XMlb5 qb  ddl lb2 vdd sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 $ mirror of Mla5
XMlb6 qb  xb  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 $ mirror of Mla6
XMlkb xb  qb  vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1  $ mirror of Mlka
XMlrn qb  qbb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1  $ mirror of Mlqn
XMlrp qb  qbb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1  $ mirror of Mlqp
XMob1n qbb qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  $ mirror of Moa1n
XMob1p qbb qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  $ mirror of Moa1p
XMob2n up qbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1  $ mirror of Moa2n
XMob2p up qbb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1  $ mirror of Moa2p

* ---- wire loads until drawn: 1 fF a fan-out + 0.2 fF/um of estimated route
Xwrb0 rb0 vss cparasitic c=1.4f  $ 1 fan-out + 2 um
Xwdb0 db0 vss cparasitic c=1.4f  $ mirror
Xwrb1 rb1 vss cparasitic c=1.4f  $ 1 fan-out + 2 um
Xwdb1 db1 vss cparasitic c=1.4f  $ mirror
Xwrb  rb  vss cparasitic c=5f    $ 4 fan-outs (core a, core b, nrf, nr) + 5 um
Xwdb  db  vss cparasitic c=5f    $ mirror
Xwa   a   vss cparasitic c=2f    $ 2 fan-outs (buffer, core b) + short
Xwb   b   vss cparasitic c=2f    $ mirror
Xwda  da  vss cparasitic c=2f    $ latch D pair + short
Xwddl ddl vss cparasitic c=2f    $ mirror
Xwnr  nr  vss cparasitic c=3.4f  $ 2 latches + 7 um across the cell
Xws   s   vss cparasitic c=1.4f  $ 1 fan-out + 2 um
Xwxa  xa  vss cparasitic c=1f    $ local
Xwxb  xb  vss cparasitic c=1f    $ mirror
Xwqa  qa  vss cparasitic c=1.4f  $ output buffer + keeper
Xwqb  qb  vss cparasitic c=1.4f  $ mirror
Xwdn  dn  vss cparasitic c=2f    $ route to the pump edge of the cell
Xwup  up  vss cparasitic c=2f    $ mirror
.ends pd
