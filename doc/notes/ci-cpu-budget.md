# CI: 248 core-minutes against a budget of 240

- Failed: the CI run of 2026-12-20 took 247.8 core-minutes (2508 s on 8 cores). spe (47.0 against
  35), blocks (31.1 against 25), divider (18.6 against 15), pump (27.1 against 25) and the faults
  (about 30 against 23) ran over their shares; loop (72.2) and vco (18.6) stayed within theirs.
- Cause: the benches cost 20 to 40 % more CPU side by side than alone (divider at ss: 253 s alone,
  414 s in CI; blocks at ss: 421 s and 573 s), and the model-row fault reruns the blocks bench at
  three corners. A second run with `signoff run -j 4`, so that no more processes ran than cores,
  gave the same CPU per bench (vco 388 / 329 / 343 s, spe 3167 s for 30 samples) and a longer run, so
  it was stopped and the default kept.
- Where the time went: the blocks bench's measurement runs nine times in CI (blocks and the model-row
  fault at three corners each, and inside the loop bench at three corners), and 32 oscillator points
  of 12 to 16 s make up about 420 of its 600 CPU s a corner. The spe bench spends most of its 90 s a
  sample on 44 cycles at each window point, which the matching amplifier's slow ring needed.
- Fix: the oscillator's second settling pass is 28 ns instead of 32 and its count 7 ns instead of
  10. At 24 ns and 7 ns the vco bench gave the same band ends at tt, ss and ff (within 0.1 %), count
  drift at most 20.8 ppm and gate offset at most 2.46 mV against the 100 ppm and 3 mV checks, and 16
  ns failed the drift check at ss, so 28 ns keeps a margin. The blocks bench at ff then took 446 CPU s
  (598 s in the CI run's fault run) with bandwidth and phase margin within 0.4 %. Once pump_p's
  matching loop settled within about 70 ns (pump_p-matching-ring.md), the spe bench's segments went
  from 22 to 13 cycles each: at ss a sample then took 72 CPU s against 89 s.
- Result: the CI run of commit 1addbec took 252.6 core-minutes, more than before, because the new
  PFD output stage and pump_p's faster matching loop made the pump bench's lock run with the
  transistor oscillator about a quarter longer (pump 34.7 core-minutes against 27.1; 1054 s at ff,
  over half its 30-minute time-out), while vco (19.8), blocks (28.8) and spe (43.6) moved little in
  CI. Still open. The blocks bench's measurement runs nine times (blocks, the model-row fault and
  the loop bench, three corners each), about 85 core-minutes in all, and the pump bench's lock run
  is taken with reltol 1e-4 throughout; those are the next places to cut.
- Tried and dropped: settling passes at 14 ps steps instead of 10 gave the same band figures, but no
  lower CPU (vco bench 342 / 317 / 414 s at tt / ss / ff, three corners side by side).
