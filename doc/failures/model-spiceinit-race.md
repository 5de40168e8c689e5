# model bench: a block run started without the kit's device models

**Seen:** model bench at fs_hot, commit 3743fca: the lag run ended at once with "Unknown model
type psp103va" for every transistor and "Unable to find definition of model", so the bench
stopped. The lag and 60 % detector runs had started together in the same folder, and the
folder's .spiceinit held every osdi line when it was read afterwards. A second run of the same
bench and commit went through.

**Cause:** every ngspice run rewrites the run folder's .spiceinit before it starts (`prepare`
in the benches' ngspice module), and opening it for writing empties it first. When two runs
start together, one ngspice can read the file while the other run has emptied it, and then
starts without the compiled PSP models.

**Fix:** open. The file should be written once per folder, or written to a temporary name and
renamed over .spiceinit, so a reader never sees it empty.

**Shown by:** model bench at fs_hot (lag.err of the run, the bench's error line).
