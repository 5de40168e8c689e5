# model bench: an ngspice warning inside the pump's echoed currents

**Seen:** model bench at ss_hot: the run stopped with "unreadable value in 'cp gear3_dWarning:
upper limit 560 should be 559'".

**Cause:** the pump's DC sweep ran from 0 to 28 in steps of 0.05. The rounded point count made
ngspice print a warning on stderr, which landed inside an echoed line on stdout. The parser
refused the line, as it must.

**Fix:** the case index is swept in whole steps (0 to 560 by 1, twenty steps a case), which
gives ngspice an exact point count.

**Shown by:** model bench at ss_hot (pump lines in its log).
