* cklos: clock-loss detector (design review DR6).  A small current from a long-L PMOS
* (gate at vss, no bias pin) charges the capacitor vc; each rising edge of clk opens a
* two-NMOS discharge stack for a short time, which discharges vc.  Without clk edges vc
* crosses the threshold of a long-L inverter after about 1 us and `lost` goes high.  A
* clk stuck high or stuck low gives no rising edge, so both give `lost`.
* Edge detector (lean, 13 devices: doc/failures/cells-simulation-cost.md): the stack
* is gated by e1 = clk (after the input inverter and D1) and e2 = NOT e1 delayed by the
* slow inverter D2; both are high only from e1's rising edge until D2 has switched.
* clk stuck low: e1 low; stuck high: e2 low; the stack is off either way.
* With clk running at 37.5 MHz (the slowest clk_ctl) vc rises only a few mV between
* edges.  When clk returns, each pulse removes about 0.1 pC, so lost falls within a
* few clk cycles.  At power-up vc starts charged: lost is high until clk runs.
.subckt cklos clk lost vdd vss
XK1n cb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ input inverter, light load on clk_ctl
XK1p cb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XD1n e1 cb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ e1 = clk, drives the stack's top gate and D2
XD1p e1 cb vdd vdd sg13_lv_pmos w=1u l=0.13u
XD2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=1.2u  $ weak long-L NMOS: its slow fall sets the pulse width
XD2p e2 e1 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ quick reset of e2 when clk falls
* timer
XCH vc vss vdd vdd sg13_lv_pmos w=0.15u l=49u  $ charging source, gate at vss: ~0.1 uA; L from the lost_after_ns runs (about 1.1 us at tt; 56u before the lean edge detector)
XDIa vc e1 dm vss sg13_lv_nmos w=4u l=0.3u  $ discharge stack, top: on while clk is high; L = 0.3 um cuts the 125 C leakage
XDIb dm e2 vss vss sg13_lv_nmos w=4u l=0.3u  $ discharge stack, foot: on until D2 switches; two in series leak less than one
XCT vc vss cap_cmim w=16u l=16u  $ 384 fF timing capacitor (linear, +-10 % over corners)
* threshold: an NMOS-heavy inverter trips near Vtn + 0.1 V.  Vtn falls when hot, which
* shortens the hot timeout and offsets the charging PMOS's lower hot mobility: the corner
* spread of the timeout drops from 3.5x (a vdd/2 threshold) to about 2.9x.
XTn vt vc vss vss sg13_lv_nmos w=1u l=0.5u  $ strong NMOS: the trip point sits near its threshold
XTp vt vc vdd vdd sg13_lv_pmos w=0.15u l=4u  $ weak long PMOS load: little crowbar current while vc crawls through
XOn lost vt vss vss sg13_lv_nmos w=0.5u l=0.13u  $ output
XOp lost vt vdd vdd sg13_lv_pmos w=1u l=0.13u
* wire loads
Xw_cb cb vss cparasitic c=1.6f
Xw_e1 e1 vss cparasitic c=2.6f  $ 2 fan-outs + 3 um
Xw_e2 e2 vss cparasitic c=1.6f
Xw_dm dm vss cparasitic c=0.5f  $ stack node, diffusion only
Xw_vc vc vss cparasitic c=2f  $ 1 fan-out + 5 um
Xw_vt vt vss cparasitic c=1.6f
.ends cklos
