* tspc: true-single-phase divide-by-2.  A positive-edge TSPC flip-flop (Yuan-Svensson,
* nine devices) whose stage-3 output z (= NOT D at the clock's rising edge) is its own D:
* z toggles on every rising edge of clk, so q has two equal halves of two clk periods
* (50 % duty by construction; the only error is z's rise/fall delay difference).
* clk pin: the standard tap input inverter (I) only (this cell is also clocked from tap2
* to make clk_ctl); F restores the clock's polarity and sharpens its slow edge.
* No reset: the start phase is arbitrary, both are legal.
* Timing: stage 1 is transparent while ck is low (x = NOT z), stage 2 precharges y;
* at ck rising y evaluates to NOT x and stage 3 writes z = NOT y.  While ck is high
* z changes and pulls x down only (P2 off), y already sits where it belongs.
* Dynamic nodes hold for half a clock period: 6.7 ns at the slowest (75 MHz) input.
.subckt tspc clk q vdd vss
XIn cb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ standard tap input inverter (contract)
XIp cb clk vdd vdd sg13_lv_pmos w=1u l=0.13u  $ standard tap input inverter (contract)
XFn ck cb vss vss sg13_lv_nmos w=0.8u l=0.13u  $ clock driver: four clock gates (4 um) at FO~2.5
XFp ck cb vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2:1 P:N
* stage 1: p-type latch, transparent while ck is low
XP1 n1 z vdd vdd sg13_lv_pmos w=1u l=0.13u  $ data PMOS, 2x the NMOS for a mid-rail x
XP2 x ck n1 vdd sg13_lv_pmos w=1u l=0.13u  $ clock PMOS, next to x so x holds when ck is high
XN1 x z vss vss sg13_lv_nmos w=0.5u l=0.13u  $ data NMOS
* stage 2: precharge (ck low) / evaluate (ck high)
XP3 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ precharge y within a half period at 600 MHz ss_hot
XN2 y x n2 vss sg13_lv_nmos w=1u l=0.13u  $ 2-stack discharge of y, 1 um each
XN3 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u  $ clock foot
* stage 3: n-type latch, writes z while ck is high
XP4 z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ z rise: one PMOS, sized to match the 2-stack fall below
XN4 z ck n3 vss sg13_lv_nmos w=1u l=0.13u  $ clock NMOS
XN5 n3 y vss vss sg13_lv_nmos w=1u l=0.13u  $ data NMOS
* output buffer
XQn q z vss vss sg13_lv_nmos w=0.8u l=0.13u  $ drives the next divider's input, the mux and ~15 um
XQp q z vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ 2:1 P:N
* wire loads (1 fF per fan-out + 0.2 fF/um)
Xw_cb cb vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_ck ck vss cparasitic c=5.6f  $ 4 fan-outs + 8 um
Xw_x x vss cparasitic c=1.6f  $ 1 fan-out + 3 um
Xw_y y vss cparasitic c=2.6f  $ 2 fan-outs + 3 um
Xw_z z vss cparasitic c=4f  $ 3 fan-outs (feedback pair, buffer) + 5 um
Xw_n1 n1 vss cparasitic c=0.3f  $ stack node, diffusion only
Xw_n2 n2 vss cparasitic c=0.3f  $ stack node, diffusion only
Xw_n3 n3 vss cparasitic c=0.3f  $ stack node, diffusion only
.ends tspc
