# Logic bench: benches/model.py shadowed the model package in a copy of the project

**Seen:** the logic bench, run by signoff on a copy of the project with the planted fault
logic_lost_resets_div, gave no results file. The simulator's log ended in
`ModuleNotFoundError: No module named 'model.bandwidth'; 'model' is not a package`, raised where
tests/logic/harness.py imports the model. The same bench on the project itself passed.

**Cause:** cocotb's runner hands the simulator the bench's own sys.path as PYTHONPATH. The bench is
started as benches/logic.py, so benches/ is first on that path, and the runner put the project's
root in front of it only when the root was not on the path already. Where the root came in through
PYTHONPATH, as in the copy, benches/model.py was found before the model package.

**Fix:** tests/logic/runner.py moves the project's root and tests/logic to the front of the path
every time, and the logic bench prints the end of the simulator's log whenever the suite ends
without results.

**Shown by:** the logic bench started with PYTHONPATH set to the project's root (the planted fault
applied or not), and the fault check of the whole sign-off run.
