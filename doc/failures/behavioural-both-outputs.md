# Behavioural detector: both outputs for near-coincident edges

**Seen in:** the behavioural loop view, second run.

**What happened:** the loop reached D = T but the gear ladder never stepped down: vctrl sat
still for a microsecond, with the sequencer seeing no sign.

**Cause:** each flip-flop's blocking input was the other flip-flop's output, which changes one
clock-to-output delay after its own edge. Two edges closer than that delay both set their
outputs, so up and dn came together, the ideal pump's currents cancelled and the samplers
saw both or neither. A detector with a blocking latency has a dead band as wide as that
latency; the transistor detector's cross-coupled C2MOS nodes are there to make it as short
as the nodes' own switching.

**Fix (behavioural view):** an ideal arbiter: up is set at dly's delayed edge only if ref's
equally delayed edge has not come, and the reverse, so exactly one output fires.
