* dstage: one delay stage of the line, a current-starved inverter PAIR
* (non-inverting), with a 3-bit binary band of MOS capacitors on both inner
* nodes (mid, the first inverter's output, and out, the tap).
*   band b2 b1 b0 = 000 is the fastest (least switched capacitance), 111 the slowest.
*   vcn / vcp from dlbias: higher vctrl -> more current -> less delay.
* Starving devices at L = 0.52 um: at fixed current sigma(I)/I = 2 A_VT sqrt(k'/2I)/L
* does not depend on W, so length and current, not width, buy the 0.65 %/stage
* mismatch budget (DR9). The inverter devices are several times stronger than
* their starving devices (light starving: less flicker noise; the band ratio comes
* from a wide current swing in dlbias instead), and their gates give part of the
* node capacitance the delay needs anyway. In the kit's mismatch models the
* inverter devices' Vt (it moves the switching point on the slow starved ramp)
* outweighs the starving devices; hence the NMOS inverter at L = 0.2 um.
*
* Band (14 instances in all, was 32 with cmim behind transmission gates, local
* inverters and hold devices; simulation cost is per PSP instance, m= is free):
* each band capacitor is ONE long NMOS whose gate is the band bit and whose
* source and drain both tie to the node. Bit = 1 (vdd): the channel inverts for
* node < ~0.85 V and the node sees ~Cox.W.L (13 fF/um2) to the bit line, an AC
* ground. Bit = 0: the channel is off for the whole swing, leaving only the
* overlap and S/D junction (~1.8 fF per um of W): the on/off ratio is ~15, set by
* L, which is why the units are long and narrow (a PMOS with its gate on the node
* was tried: its gate-to-well capacitance stays ~20 % of Cox when off and slowed
* band 0 by 27 %). The capacitor is on over 0..0.85 V only, i.e. the whole rising
* half of a node's swing and the lower part of its falling half; the two nodes
* of the pair see one edge each way, so the tap's rise and fall carry the same
* capacitance. Its on-range follows the NMOS Vt (more at ff, less at ss), which
* helps the range: the slow end at ff_cold gains (band 0 carries only the off state).
* Every node has a DC path (no floating plate), so the operating point
* converges directly for every band (doc/failures/dstage-floating-band-caps.md).
* The bit lines b0..b2 are now the capacitors' return: they must be stiff.
* Mismatch: unit 2.2 um2; band 7 is 15.4 um2 per node, sigma(Vt) ~1 mV: it moves
* the turn-on (~0.85 V) on a node's falling half only (~0.25 V of band charge),
* ~0.4 % of that charge, ~0.1 % a stage: with the 0.63 % before, ~0.64 % (not rerun;
* doc/failures/dstage-simulation-cost.md).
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
* ---- band capacitors on mid: NMOS, gate = bit, source = drain = node; binary by m
XC0m mid b0 mid vss sg13_lv_nmos w=1u l=2.2u m=1   ; unit: ~28 fF on, ~1.8 fF off; L 2.2 um: on/off ~15; channel RC ~0.1 ns mid-swing (hand estimate, QS model)
XC1m mid b1 mid vss sg13_lv_nmos w=1u l=2.2u m=2   ; 2 units
XC2m mid b2 mid vss sg13_lv_nmos w=1u l=2.2u m=4   ; 4 units
* ---- band capacitors on out: the same
XC0t out b0 out vss sg13_lv_nmos w=1u l=2.2u m=1   ; as XC0m
XC1t out b1 out vss sg13_lv_nmos w=1u l=2.2u m=2   ; as XC1m
XC2t out b2 out vss sg13_lv_nmos w=1u l=2.2u m=4   ; as XC2m
.ends dstage
