# Behavioural detector: the reset released after the latches' set

**Seen in:** the behavioural loop view (benches/behavioural/loop_beh.sp, `make behavioural`), first run.

**What happened:** with D = 7.2 ns against T = 6.67 ns (line too slow), the loop drove vctrl
down to the v_slow clamp, the wrong way, and never locked.

**Cause:** the ideal detector's reset (NOR of both inputs) released 20 ps after an input rose,
and the flip-flops were clocked at the same instant as that input. The winner's clock edge
landed while the reset was still asserted and was lost, so the later input always won: the
sign was inverted. This is the design review's DR5 failure (the reset rule inverted),
reproduced with ideal gates.

**Fix:** the reset releases fast (5 ps) and the latches are clocked late (30 ps after the
input), so release leads set by 25 ps. The transistor detector carries the same rule
(release at least 30 ps before the set, assertion at least 30 ps after it), measured by the
pd bench's reset margins.
