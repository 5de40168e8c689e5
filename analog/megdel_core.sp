* megdel_core: the Megdel analog core (parent; its leaves are under analog/, one a file).
* Ports: the reference in, the output clock, the control logic's clock and inputs, the
* samplers' outputs, and vctrl (brought out for the benches only). doc/blocks.md.
*
*  ref_in -> rx -> dline (replica, 8 stages, dummy; dlbias) -> tap0..tap8
*  tap0/tap8 -> pd -> up/dn -> cp -> vctrl (lf)        taps 0..7 -> comb -> /1 /2 /4 -> omux -> obuf
*  tap2 -> tspc -> clk_ctl -> tsamp (up, dn, tap0, tap6), cklos
*
* Tap loads: every tap carries the next stage and three standard tap inputs (real or tload),
* so all nine taps see one driver and one load (DR3). Wire loads are the kit's cparasitic
* until the blocks are drawn: 1 fF per fan-out plus 0.2 fF/um of estimated route.
* (a deck includes analog/dline.sp beside this file)

.subckt megdel_core ref_in clk_out clk_ctl lost su sd shl shs preset0 preset1 gear0 gear1
+ icp0 icp1 b0 b1 b2 div0 div1 vctrl vdd vss

xrx   ref_in rxo vdd vss rx
xline rxo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl b0 b1 b2 vdd vss dline

* tap inputs: tap0 comb+pd+tsamp; tap2 comb+clk_ctl divider+tload; tap6 comb+tsamp+tload;
* tap8 pd+2 tload; the others comb+2 tload
xl1a tap1 vdd vss tload
xl1b tap1 vdd vss tload
xl2a tap2 vdd vss tload
xl3a tap3 vdd vss tload
xl3b tap3 vdd vss tload
xl4a tap4 vdd vss tload
xl4b tap4 vdd vss tload
xl5a tap5 vdd vss tload
xl5b tap5 vdd vss tload
xl6a tap6 vdd vss tload
xl7a tap7 vdd vss tload
xl7b tap7 vdd vss tload
xl8a tap8 vdd vss tload
xl8b tap8 vdd vss tload

* detector, pump, loop capacitor, bias
xpd   tap0 tap8 up dn vdd vss pd
xcp   up dn gear0 gear1 icp0 icp1 b0 b1 b2 preset0 preset1 ibias v_fast v_mid v_slow vctrl vdd vss cp
xlf   vctrl vss lf
xbias ibias v_fast v_mid v_slow vdd vss ibias
* up/dn: pd to cp and tsamp, 2 fan-out + 25 um
xwup  up vss cparasitic c=7f
xwdn  dn vss cparasitic c=7f
* vctrl: cp, lf, dlbias, 1 fan-out each + 60 um
xwvc  vctrl vss cparasitic c=15f

* output path: combiner, dividers, select, buffer
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 c600 vdd vss comb
xd2   c600 c300 vdd vss tspc
xd4   c300 c150 vdd vss tspc
xmux  c600 c300 c150 div0 div1 mo vdd vss omux
xob   mo clk_out vdd vss obuf
* c600: comb to the /2 divider and omux, 2 fan-out + 20 um; c300, c150 likewise
xwc6  c600 vss cparasitic c=6f
xwc3  c300 vss cparasitic c=6f
xwc1  c150 vss cparasitic c=5f
xwmo  mo vss cparasitic c=4f

* control clock and its samplers, clock-loss cell
xdctl tap2 clk_ctl vdd vss tspc
xts   clk_ctl up dn tap0 tap6 su sd shl shs vdd vss tsamp
xlos  clk_ctl lost vdd vss cklos
* clk_ctl: tsamp, cklos and the logic, 3 fan-out + 50 um
xwck  clk_ctl vss cparasitic c=13f
.ends megdel_core
