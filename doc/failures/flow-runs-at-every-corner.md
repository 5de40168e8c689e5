# Flow runs at every corner removed each other's work

**Seen:** `signoff sim signoff/megdel.toml flow` without `--corner` started the flow bench at all
five corners at once. Four runs stopped in flow/run.py while removing build/flow (a file already
gone), and the fifth went on in a folder the others had emptied around it. A probe configuration
showed that `signoff run` does the same for a bench with no_corners as soon as one of its rows
has no corners list, which the stretch row logic_area has.

**Cause:** A command bench with no_corners is still started once per corner that its rows ask
for, side by side, and every run of flow/run.py works in the one folder build/flow.

**Fix:** flow/run.py does the work only in the run at tt (or outside sign-off), and a run at any
other corner stops at once with a message and no figure, before it touches build/flow. A lock on
build/flow.lock stops any second run started while one is going on. logic_area is then not
measured at the other corners (a note on the stretch row), and a corners list with tt on that
row would remove the note.

**Shown by:** The flow bench (`signoff sim signoff/megdel.toml flow`), and tests/test_flow.py
(test_other_corner_measures_nothing, test_second_run_stops).
