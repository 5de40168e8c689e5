# Bias input device ran out of headroom above vctrl 0.65 V

**Seen:** A DC sweep of the first dlbias (vctrl 0 to 1 V, tt): vcn and vcp flattened above about 0.65 V (vcp 0.31 V at 0.65 V and 0.30 V at 0.80 V), so the top of the band, 0.65 to 0.80 V, had almost no gain.

**Cause:** The degenerated input NMOS drew its current straight from the vcp diode, which runs at the starving devices' high current density and sat near 0.30 V. With its source at about 0.35 V the input NMOS left saturation.

**Fix:** The input NMOS and the always-on branch feed a separate wide, low-Vov PMOS diode (XMPA, node pa at 0.66 to 0.78 V). XMPB copies that current into the vcn diode and XMNC into the vcp diode. The sweep is then monotonic and nearly linear up to 0.80 V.

**Shown by:** bands bench, D_min and D_max of every band (rows lock_low, lock_high and band_overlap) at every corner and both temperatures.
