# Behavioural detector gave both outputs for near-coincident edges

**Seen:** In the behavioural loop view (benches/behavioural/loop_beh.sp, second run) the loop reached D = T, but the gear ladder never stepped down and vctrl sat still for a microsecond, because the sequencer saw no sign.

**Cause:** Each flip-flop's blocking input was the other flip-flop's output, which changes one clock-to-output delay after its own edge. Two edges closer than that delay both set their outputs, so up and dn came together and the ideal pump's currents cancelled. A detector with a blocking latency has a dead band as wide as that latency, which is why the transistor detector blocks through its cross-coupled C2MOS nodes.

**Fix:** The behavioural view uses an ideal arbiter. up is set at dly's delayed edge only if ref's equally delayed edge has not come, and dn the other way round, so one output fires.

**Shown by:** The behavioural view (`make behavioural`, t_lock_ns) and tests/test_behavioural.py.
