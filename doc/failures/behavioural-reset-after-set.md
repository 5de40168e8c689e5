# Behavioural detector released its reset after the latches' set

**Seen:** In the behavioural loop view (benches/behavioural/loop_beh.sp, first run) with D = 7.2 ns against T = 6.67 ns, the line too slow, the loop drove vctrl down to the v_slow clamp, the wrong way, and never locked.

**Cause:** The ideal detector's reset (NOR of both inputs) released 20 ps after an input rose, and the flip-flops were clocked at the same instant as that input. The winner's clock edge landed while the reset was still asserted and was lost, so the later input always won and the sign was inverted. This is DR5 of the design review reproduced with ideal gates.

**Fix:** The reset releases in 5 ps and the latches are clocked 30 ps after the input, so release leads set by 25 ps. The transistor detector keeps the same rule: release at least 30 ps before the set and assertion at least 30 ps after it.

**Shown by:** pd bench, reset_release_margin_ps and reset_assert_margin_ps (rows dr5_reset_release and dr5_reset_assert) at every corner, and the behavioural view.
