# Loop bench: a part read the run folder's .spiceinit while another part rewrote it

**Seen:** the loop bench at tt (benches/loop.py settle output step, commit c560796). The output
and step parts both waited for the lock point and started their ngspice runs in the same instant.
The step run stopped at once with "Unknown model type psp103va" and "Unable to find definition of
model", so the bench printed no step figures, while the output run beside it went on normally.

**Cause:** every ngspice run rewrote the folder's .spiceinit, which loads the kit's compiled
device models, by truncating it and writing it again. The parts share one run folder, so the
step run read the file in the moment it was empty and started without the OSDI models.

**Fix:** benches/common/spice.py writes .spiceinit only when its text differs, and then through a
temporary file that replaces it whole. A run therefore never sees a partly written file.

**Shown by:** the loop bench's step part at tt (step_n_t, step_n_m, step_match_pct), the model
bench's block runs, and the test
of the run folder's setup in tests/test_loop_spice.py.
