# omux: the select latches never passed the new ratio

**First cut.** The select latches' pass gates took their input straight from the
stage-3 node z of the d4-clocked TSPC flip-flops.

**What showed it.** benches/cells.sp at tt (first run): clk_out ran at /4 in both /1
windows (2 and 1 cycles counted instead of 12, duty figures withheld). A reduced deck
(chain only, /tmp/dig/dbg/d3.sp) showed the flip-flops capturing s0/s1 but the latched
selects never moving: inside the all-low window the latch node only dipped to 0.78 V
while the flip-flop node z was pulled up to 0.88 V.

**Cause.** The window is a d4-low time, when the TSPC stage 3 holds z dynamically; the
open pass gate shares z's few fF with the latch node and its keeper, and the latch node
wins.

**Fix.** Two small inverters between each flip-flop and its latch, so the pass gate
sees a driven node. The same reduced deck then showed /1 -> /2 -> /4 -> /1 following
s1 s0 with the latched selects changing inside the window.
