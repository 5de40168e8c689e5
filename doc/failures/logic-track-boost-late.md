# Step-up in tracking after 16 samples closed a 1.5 % step too late

**Seen:** logic bench (reference_step_in_track, hand-set parameters, 150 MHz): after a +1.5 %
step of the reference period, |D − T| stayed at or above 20 ps until 70 reference cycles after the
step, against 60.

**Cause:** with the step-up in tracking at 16 one-sided samples, the loop spent 32 cycles at the
tracking step (0.3 ps a cycle in band 1) and closed only 9 of the 100 ps before gear 2 and then
gear 8 took over.

**Fix:** the first step-up comes after 8 one-sided samples (16 cycles, still beyond the transistor
loop's longest half dither of 9 cycles) and each further 2 samples step up once more, to gear 8 at
most (BOOST_RUN and BOOST_STEP in rtl/megdel_lock.sv).

**Shown by:** logic bench, reference_step_in_track: |D − T| < 20 ps from 53 cycles on at commit
997f964, lock held;
lock_hold_sigma_wide and lock_hold_sigma_narrow show no lock drop in 100 000 cycles with it.
