# Sharp tap edges on a free time step

**Seen:** The line with sharp taps, run alone at tt at 150 MHz with vctrl fixed (a deck not kept
in the project), gave D - T of 133.8 to 143.6 ps from cycle to cycle on `tran 50p` with ngspice's
free step, and the taps bench then never held D = T within 0.2 ps (D - T jumped by 2 ps between
two cycles at one vctrl). With the step capped at 10 ps every cycle read 116.4 ps, and at 33 ps
every cycle read 130.1 ps.

**Cause:** With trtol at its default of 7, ngspice takes steps of 100 ps or more through a tap
edge whose 10 to 90 % time is about 150 ps. Each edge then lands a few picoseconds early or late,
and differently in each cycle. The slow edges of the former stage hid this.

**Fix:** Every transient that times the running line caps its step at 33 ps (T/200 at 150 MHz):
the loop bench's parts and the start-up bench. The taps bench, which must hold D = T within
0.2 ps, caps it at 20 ps: on 33 ps steps, near D = T, D jumped by about 6 ps at a fixed vctrl
in 5 of 10 mismatch samples (sample 7: 0.06 ps, then 6.0 ps two cycles later), and with 20 ps
and 10 ps steps samples 3 and 7 converged, with the same spacing error within 0.01 %. The capped step still leaves a
systematic error of about 14 ps in D against a 10 ps cap, the same in every cycle and every
stage, which moves the lock point's vctrl by about 2 mV and no spacing or jitter figure.

**Shown by:** taps bench (row taps_lock), and the loop bench's d_err_max_ps and dj_pp_ps.
