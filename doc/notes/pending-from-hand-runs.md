# signoff/pending: two rows written from hand runs failed the CI run of 1f38cfc

- Failed: the CI run of 1f38cfc ended SIGNOFF FAIL (exit 1) with every row either met or pending,
  because two pending rows, lock_settle_tt and lock_settle, had nothing failing under them: the
  settling run read 17.26 / 24.06 / 9.29 ps at tt / ss / ff against 25.
- Cause: the rows were written from hand runs of the loop bench (26.07 ps at tt) on a branch that
  still had the native varactors; the merged tree, with the nfet_01v8 varactors, was first run whole
  by that CI run.
- Fix: both rows removed after the run. A pending row is written from a run of the tree that lands.
