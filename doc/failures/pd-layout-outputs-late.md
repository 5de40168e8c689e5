# The drawn detector's outputs rose after the decision was read at ss_hot

**Seen:** pd bench on the extracted view of commit 35ee1e9 at ss_hot. At 150 MHz, 50 and 40 %
duty, the cycles with pin offsets of 10, 5 and 2 ps in both orders were judged wrong: the
winning output was at 0.15 to 0.48 V when the decision was read, and the other output stayed
low. That was 15 wrong decisions, and the sub-picosecond cycles of the same run (judged until
the later input falls) were all right.

**Cause:** The decision is read at the later pin's rise plus T/4, 1.67 ns at 150 MHz. Near a tie
the set comes about 1.1 ns after the earlier pin at ss_hot. In a transient of the extracted cell
alone, driven by ramps like the bench's, the latch output and its two inverters (0.3/0.6 and
0.5/1 um) then took about 450 ps into the drawn loads (qa 9.7 fF, qab 6.3 fF), so the output
crossed VDD/2 after the read.

**Fix:** The latch's set devices are 1.5 um, the first output inverter 0.6/1.2 um and the
second 1/2 um (commit 3b0ed04). The same transient puts the output path at about 260 ps at ss_hot, and the bench
finds no wrong decision at ss_hot.

**Shown by:** pd bench on signoff/pd.toml at ss_hot, wrong_decisions (pd_extracted_sign).
