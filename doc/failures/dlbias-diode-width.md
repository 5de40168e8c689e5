# dlbias: a wider diode is not the same diode several times

**Seen in:** the first try at a lower-impedance bias for the decoupled vcn / vcp lines (scratch
operating-point runs of dlbias alone, tt, vctrl 0.528 V, not kept in the project). The vcn diode
went from w=0.3u to w=1.2u and its mirror from w=8u to w=32u, meant as 4x current at the same vcn.
vcn fell from 0.66 V to 0.38 V, the supply current was 22 uA instead of ~100 uA, and the line
nearly stopped in the core deck (four tap edges in 50 ns).

**Cause.** The kit's NMOS at 0.3 um width has a clearly higher threshold than at 1.2 um
(narrow-width effect): the wider diode needed far less gate voltage for its current, so the
diode no longer matched the 5 um starving devices that it had been sized against.

**Fix.** Scale by multiplicity, not by width: the same 0.3/0.52 (NMOS), 0.6/0.52 (PMOS) and 8/0.52
(mirror) devices with m=5. The operating point is then the old one (vcn 0.6565 V, vcp 0.374 V at
0.53 V, tt) at 5x the branch current.
