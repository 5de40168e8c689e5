* cklos: clock-loss detector (design review DR6).  A small current from a long-L PMOS
* (gate at vss, no bias pin) charges the capacitor vc; each rising edge of clk makes a
* short pulse (edge detector: clk AND delayed NOT clk) that discharges vc.  Without clk
* edges vc crosses the threshold of a long-L inverter after about 1 us and `lost` goes
* high.  A clk stuck high or stuck low gives no rising edge, so both give `lost`.
* With clk running at 37.5 MHz (the slowest clk_ctl) vc rises only a few mV between
* edges.  When clk returns, each pulse removes about 0.1 pC, so lost falls within a
* few clk cycles.  At power-up vc starts charged: lost is high until clk runs.
.subckt cklos clk lost vdd vss
XK1n cb clk vss vss sg13_lv_nmos w=0.5u l=0.13u  $ input inverter, light load on clk_ctl
XK1p cb clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XK2n c cb vss vss sg13_lv_nmos w=0.5u l=0.13u  $ restores clk
XK2p c cb vdd vdd sg13_lv_pmos w=1u l=0.13u
* delay: three long-L inverters, ~0.3 ns at tt, sets the discharge pulse width
XD1n e1 c vss vss sg13_lv_nmos w=0.3u l=0.5u  $ long L: slow on purpose
XD1p e1 c vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XD2n e2 e1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XD2p e2 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XD3n e3 e2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XD3p e3 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
* pulse = AND(c, e3): high from clk's rising edge for the chain's delay
XPa pb c vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ NAND
XPb pb e3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPc pb c pn vss sg13_lv_nmos w=0.5u l=0.13u
XPd pn e3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPIn pul pb vss vss sg13_lv_nmos w=1u l=0.13u  $ drives the discharge gate
XPIp pul pb vdd vdd sg13_lv_pmos w=2u l=0.13u
* timer
XCH vc vss vdd vdd sg13_lv_pmos w=0.15u l=56u  $ charging source, gate at vss: ~0.1 uA; L from the lost_after_ns runs (about 1 us at tt)
XDIS vc pul vss vss sg13_lv_nmos w=2u l=0.3u  $ discharge: 0.1 pC per pulse; L = 0.3 um cuts its 125 C leakage against the charging current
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
Xw_c c vss cparasitic c=3.6f  $ 3 fan-outs + 3 um
Xw_e1 e1 vss cparasitic c=1.4f
Xw_e2 e2 vss cparasitic c=1.4f
Xw_e3 e3 vss cparasitic c=1.6f
Xw_pb pb vss cparasitic c=1.6f
Xw_pul pul vss cparasitic c=1.6f
Xw_vc vc vss cparasitic c=2f  $ 1 fan-out + 5 um
Xw_vt vt vss cparasitic c=1.6f
.ends cklos
