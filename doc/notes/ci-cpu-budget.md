# CI: 248 core-minutes against a budget of 240

- Failed: the CI run of 2026-12-20 took 247.8 core-minutes (2508 s on 8 cores). spe (47.0 against
  35), blocks (31.1 against 25), divider (18.6 against 15), pump (27.1 against 25) and the faults
  (about 30 against 23) ran over their shares; loop (72.2) and vco (18.6) stayed within theirs.
- Cause: the benches cost 20 to 40 % more CPU side by side than alone (divider at ss: 253 s alone,
  414 s in CI; blocks at ss: 421 s and 573 s), and the model-row fault reruns the blocks bench at
  three corners. A second run with `signoff run -j 4`, so that no more processes ran than cores,
  gave the same CPU per bench (vco 388 / 329 / 343 s, spe 3167 s for 30 samples) and a longer run, so
  it was stopped and the default kept.
- Fix: not made yet. The spe bench's 44 cycles at each window point and the oscillator points of the
  blocks bench (32 a corner at 12 to 16 s) are where the time goes.
