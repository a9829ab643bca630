# spe bench: vi leaves its held point in some mismatch samples

- Failed: in the CI run of 2026-12-20 the spe bench refused 12 of its 30 runs: at tt samples 4, 5, 7,
  8, 9 (vi at 0.39-0.55 V instead of the window's low end, 0.45 V) and at ff samples 2, 4, 8 (low end,
  0.52 V) and 5, 6, 9, 10 (middle, 0.945 V, moved to 0.77-1.50 V). All ten ss samples ran (3.5-10.2
  ps); the measured tt and ff samples gave 8.2-18.3 ps.
- Cause: not isolated yet. The drift happens in the settling cycles at zero offset after the preset
  switch opens, so in those samples the integral pump leaves a net charge of tens of fC or more each
  cycle before the bench steps its offsets; in lock the loop would move the phase to cancel it.
- Open: listed in signoff/pending (static_phase_error). Next: measure at a phase offset that holds vi
  (a slow servo of the offset in the bench) instead of presetting vi and hoping it stays.
