# Mux select latches never passed the new ratio

**Seen:** cells bench at tt, first run: clk_out ran at /4 in both /1 windows (2 and 1 cycles counted instead of 12). A deck of the divider chain alone showed the flip-flops capturing s0 and s1 while the latched selects never moved. Inside the all-low window the latch node only dipped to 0.78 V while the flip-flop node z was pulled up to 0.88 V.

**Cause:** The select latches' pass gates took their input from node z of the d4-clocked TSPC flip-flops' stage 3, which holds z dynamically while d4 is low. The open pass gate shared z's few fF with the latch node and its keeper, and the latch node won.

**Fix:** Two small inverters between each flip-flop and its latch let the pass gate see a driven node. The omux was later rebuilt without latches.

**Shown by:** cells bench, div2_ok, div4_ok and runt_count (rows div2_cells, div4_cells and mux_runts) at every corner.
