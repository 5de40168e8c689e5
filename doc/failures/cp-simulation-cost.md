# Pump was the loop's slowest block to simulate

**Seen:** analog/cp.sp flattened to 325 sg13_lv instances, the largest block of the core, and the cp bench took 3 min 31 s at tt.

**Cause:** The pump had a one-hot tracking DAC with a 3-to-8 band decode and a 2-to-4 icp decode, a full gear decode, steering logic for each slice, and currents divided by stacks of unit devices in series. ngspice pays one PSP evaluation per instance.

**Fix:** The tracking DAC is three cascaded mirrors with one switched diode or output part per bit, so I = I0 s^-b 2^(icp-1) with s = 1.217 and no decode. Each series stack became one long device, narrowed to restore the current, because a single device of length 2N um carries 1.26 to 1.6 times what N units in series carry. One steering pair per side serves both slices, and slice H is held at dump outside gear 1x (without the holds it leaked about 90 nA into up at fs_hot). The clamp comparators drive the steering NAND2s directly, and the preset's off-state shunt is a 0.5u PMOS (2.7 nA of leakage at sf_hot). The pump went from 325 to 110 instances and the cp bench from 3 min 31 s to 1 min 37 s at tt. Two figures got worse: qcyc_pct rose from 33.9 to 38.3 % at tt, and power_g11_uw to 98.8 uW (limit 100).

**Shown by:** cp bench at every corner. In the runs of that change balance_max_pct was 6.2 to 6.9 %, leak_na at most 2.7 nA, and the clamps stopped within 11.8 mV below v_slow and 14.5 mV above v_fast.
