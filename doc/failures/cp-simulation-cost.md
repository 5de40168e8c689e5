# cp: the pump was the loop's slowest block to simulate

**Seen:** analog/cp.sp flattened to 325 sg13_lv instances (helper gates included), the largest
block in analog/megdel_core.sp (~1130 PSP instances); ngspice pays one PSP evaluation per
instance, whatever its m=. The cp bench took 3 min 31 s at tt (`signoff sim ... cp --corner tt`).

**Cause:** the one-hot tracking DAC (3-to-8 band decode in eight NAND3s and inverters, eight
PMOS legs with selects, a 2-to-4 icp decode with four NAND3s, four inverters and four
cascoded legs with two-device selects), a full 2-to-4 gear decode and per-slice steering
logic (NAND3/NAND2/inverter per steering signal), and currents divided by stacks of unit
devices in series (5, 8, 5, 2 ... instances each).

**Fix:**
- Tracking DAC: three cascaded mirrors M0 -> X -> Y, one switched diode or output part per bit
  (b2: M0 out, icp0: X diode, b1: X out, b0: Y diode, icp1: Y out), so I = I0 s^-b x 2^(icp-1)
  with s = 1.217 and no decode at all; every switch polarity was chosen so the bit drives it
  directly (PMOS switches on nodes near 0.75 V, NMOS on nodes near 0.25 V).
- Series stacks replaced by one long device, narrowed: a single lv NMOS of length 2N um carries
  1.26x (N = 2) to 1.6x (N = 8) what N units in series carry (first slim cut, cp bench tt:
  gear 01 1.01 uA for 0.62 uA, gear 10 3.30 uA for 2.61 uA, I_track +33 %); widths 1.58u (l=4u),
  1.24u (l=16u) restore the currents.
- One steering pair per side for both slices: slice L's outputs sit on the common nodes, slice
  H joins them through two static switches in gears 1x and is held at dump otherwise. The first
  cut had no holds: H's off switch saw vctrl across it and leaked ~90 nA into up at fs_hot
  (i_track_b7 185 nA, bal_g00 30 %); the holds (2 devices) removed it.
- Clamp comparators drive the NAND2s directly; their output stages are supplied from pre_enb,
  so the preset stops the pump without a third gate input. A 1u/1u PMOS second stage on the
  high clamp lost to its 2.5 uA load at vctrl 0.80 V / v_fast 0.85 V at ss_hot (chi's low level
  is the tail node, ~0.55 V there): dn vanished at the end of the DC sweep, balance 200 %;
  widened to 4u/0.5u.
- pref (PMOS reference) dropped: vcn's 1 uA and the preset's 5 uA mirror vcp's diode; vcnh is
  vcn plus 1 uA through ~90 kOhm of rppd.

- The preset's off-state shunt (po to dump) as a single NMOS lost po at dump ~0.8 V: the
  load's leakage lifted po and the series switch leaked 25 nA into vctrl at sf_hot (leak_na
  25.6, bal_g00 20 %). A 4u NMOS held it but raised qcyc at tt from 32.6 to 38.4 %; a 0.5u
  PMOS gated by preset0 (on in 00 and 10) holds it (leak_na 2.7 nA at sf_hot).

**Counts:** 325 -> 110 sg13_lv instances (X lines flattened down to sg13_lv devices; helper
gates included). The cp bench now runs in 1 min 37 s at tt (3 min 31 s before).
**Checked by:** `signoff sim signoff/megdel.toml cp --corner C --out build/signoff/cp2_C` for
C = tt, ss_hot, ff_cold, sf_hot, fs_hot: balance_max_pct 6.5 / 6.3 / 6.9 / 6.2 / 6.7,
leak_na <= 2.7, clamps within 11.8 mV below v_slow and 14.5 mV above v_fast, power_uw 60-81;
I_track(b) within 2 % (tt), -10 % (ss_hot b0) .. +21 % (fs_hot b7; the one-hot DAC gave +21 % there too,
scratch run of the old cp.sp at fs_hot).
**Worse than before:** qcyc_pct 38.3 at tt (33.9 before; a known miss either way); power_uw
69.8 at tt (60.0: slice H keeps 2.5 uA into dump, and the DAC chain draws ~5 uA);
power_g11_uw 98.8 at tt (98.0, limit 100).
