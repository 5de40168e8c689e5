# Register write lost right after the reset release

**Seen:** logic bench (harmonic_start_2t, while it was written): the BAND write that forced the
band never reached clk_ctl, while the TEST write after it did, so the release from the forced band
never came.

**Cause:** the host port's reset releases through a two-stage synchroniser on host_clk, and the
testbench wrote BAND on the first host_clk edge after rst_n rose, while the port was still in reset.

**Fix:** the harness waits three host_clk cycles after the release of rst_n before its first write,
and doc/control.md states that a write within two host_clk cycles of the release is lost.

**Shown by:** logic bench, harmonic_start_2t and registers_read_back.
