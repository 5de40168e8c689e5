# The detector's configuration timed out at a lower priority

**Seen:** In the whole sign-off run of commit dac0c99, scripts/test.sh ran signoff/pd.toml at
nice 10 beside signoff/megdel.toml. The pd bench had not finished after signoff's 30 minutes at
any of the five corners, so its three rows gave no value and the configuration ended SIGNOFF
FAIL.

**Cause:** signoff's time-outs are wall time. At nice 10 the detector's runs got about a tenth of
a core while megdel.toml kept all eight busy, and the pd bench takes 8 to 9 CPU-minutes a corner.

**Fix:** Every configuration and pytest run at the same priority again, as in the run of commit
238b1d6, where the pd bench took at most 15 minutes of wall time beside the loop benches.

**Shown by:** .ci/run, the detector's configuration (build/test/signoff-pd.log) and its rows
pd_extracted_sign, dr10_decision_offset_low and dr10_decision_offset_high.
