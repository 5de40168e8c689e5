* cp bench stand-ins with known currents

* constant 5 uA in place of the unit-mirror probe
.subckt sg13_lv_nmos d g s b w=1u l=1u
Gu d s cur='5u'
.ends sg13_lv_nmos

* fixed levels in place of the reference, with the inner nodes the bench's hint names
.subckt ibias ibias v_fast v_mid v_slow vdd vss
Vb ibias vss 0.4
Rna na vss 1meg
Rnb nb vss 1meg
Rpg pg vss 1meg
Rng ng vss 1meg
Vf v_fast vss 0.8
Vm v_mid vss 0.63
Vs v_slow vss 0.35
.ends ibias

.subckt lf vctrl vss
C1 vctrl vss 20p
.ends lf

* up sinks {iup}, dn sources {idn}, 100 times that in gear 11, in every band; the edges are
* symmetric about vdd/2, so each pulse carries its current times its width at vdd/2
.subckt cp up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss
Bg g vss V = 1 + 99*(1 + tanh((v(gear0) - 0.6)*10))*(1 + tanh((v(gear1) - 0.6)*10))/4
Bup vctrl vss I = {iup}*v(g)*(1 + tanh((v(up) - 0.6)*10))/2
Bdn vss vctrl I = {idn}*v(g)*(1 + tanh((v(dn) - 0.6)*10))/2
.ends cp
