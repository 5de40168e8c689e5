# dlbias: the V-to-I device ran out of headroom above vctrl ~0.65 V

**First cut.** The degenerated input NMOS (gate vctrl) pulled its current straight out of the
vcp diode (the PMOS starving devices' gate node). That diode runs at the starving devices' high
current density, so vcp sat near 0.30 V at tt, 1.2 V.

**What showed it.** DC sweep of vctrl 0-1 V (scratch /tmp/line/a/bias.sp, tt): vcn and vcp
flattened above ~0.65 V (vcp 0.31 V at 0.65 V, 0.30 V at 0.80 V); the input NMOS, with its source
at ~0.35 V, left saturation, so the top of the band (0.65-0.80 V) had almost no gain.

**Fix.** The input NMOS and the always-on branch now feed a separate wide, low-Vov PMOS diode
(XMPA, node pa ~0.66-0.78 V); XMPB copies that current into the vcn diode and XMNC into the vcp
diode. The sweep is then monotonic and nearly linear up to 0.80 V (and beyond).
