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
- Second fix: the blocks bench's oscillator points start from a settled point of their band. Each
  band is settled once at vpre from a kicked tank (6 + 28 ns, as before); its window ends, its
  quarter points and its K_P points start from that state, with vi and vp moved to the point and the
  varactor gates at vgb, and settle for 12 ns before the 7 ns count. Against a 6 + 100 ns reference
  (band 7 at the window's high end, band 2 at its lower quarter, band 0 at its low end; ss and ff,
  a hand-run script calling `vco.measure_point` both ways, not committed, 2026-12-20, schematic)
  the chained points read 0.05 to 0.71 MHz high and the kicked
  6 + 28 ns points 0.02 to 0.67 MHz low; 24 ns instead of 12 did not bring the chained points nearer.
  The blocks bench (`signoff sim ... blocks`, by hand, beside other runs) then took 366 CPU s at ss
  and 428 s at ff (against 535 and 632 in CI), with
  bandwidth within 0.5 % and phase margin within 0.25 degrees of the CI run of 1addbec and the same
  band, trim and lock time. The same measurement runs inside the loop bench and the model-row fault.
- The pump bench's lock run now releases the tank 100 ns before the close instead of 200 ns and
  measures 9 cycles after 2 instead of 10 after 5: 210 ns of running oscillator against 350 ns. At ff
  the bench (`signoff sim ... pump`, by hand, beside other runs) took 507 CPU s (the lock run 446 s wall) against 828 s in CI; the figures moved within the
  beat of the running oscillator with ref, which makes pump_p's charge a cycle swing by 12 to 22 fC
  with a period near three cycles at every corner (lock runs of the CI run of 1addbec): charge
  -6.9 / -2.4 / -6.7 fC a cycle against -6.4 / -3.1 / -6.3, spur -63.4 / -69.9 / -62.3 dBc against
  -63.6 / -70.1 / -61.6 (tt / ss / ff). Nine cycles hold about three beats. With the tank released
  later, vi is 21 mV over its preset at the close at ff (8 mV at 200 ns), since the running tank lifts
  vi through the varactors and the preset pulls it back with about 60 ns; the lock run keeps vi where
  the close leaves it (0.961 V against 0.951 V at ff).
- Result: the CI run of commit b45d205 took 190.3 core-minutes (1866 s on 8 cores) with a copy of
  shared beside it and 178.1 (1778 s) with nothing beside it, with the same figures; the longest
  runs were the loop bench's (at most 850 s of 60 minutes) and the pump bench at ff (561 s of 30).

## On the slower machine, with the review's repairs

- Failed: the CI run of be9b21e (pump_i at 50 uA, the PFD's dns, the holdover bench, the new logic
  cases), on a clean clone on this session's machine, 8 cores: the pump bench took 1393 / 1192 /
  1618 s of its 30-minute time-out at tt / ss / ff, against the 40 % that review W7 asks, and the
  benches' CPU put the total well over 240 core-minutes.
- Cause: this machine runs the same benches about 2.3 times slower. The vco bench, whose cells did
  not change, took 771 / 802 / 907 CPU s at tt / ss / ff against about 350 s a corner in the CI run of
  b45d205; the spe samples 262 to 321 CPU s against about 146. The loop bench's settling and
  ten-cycle runs also grew with the new pump_i: a hand run of the three corners side by side took
  130 core-minutes and 1658 s of wall time (475 to 525 CPU s of it the blocks measurement).
- Left open: the cuts W7 asks for. The places, largest first: the loop bench's settling run with
  the new pump_i (find which node sets its time step), the pump bench's lock run (210 ns of running
  oscillator at reltol 1e-4), the spe bench's segments, and the blocks measurement that runs nine
  times (blocks, the model-row fault and the loop bench at three corners each).
- Loop bench, where the time goes (review W7, CI run of be9b21e, tt): after the blocks measurement
  the bench took 2614 CPU s and 1641 s of wall time, 2451 / 1602 at ss and 2591 / 1579 at ff. The
  ten-cycle chain (tank passes, fit run, first-edge run, then ten_plus and ten_minus one after the
  other) set the wall time, 27 minutes against 22 for the settling run beside it. The settling run
  took 47962 steps, about 220 a reference cycle: some 100 at its 100 ps largest step between the
  edges, 80 in the 0.75 ns after ref's rising edge and 40 around the falling edges. The ten-cycle
  runs sit on their 8 ps largest step (15537 steps for 123 ns) at 3.6 Newton iterations a step, and
  each starts with an operating point in gmin stepping (938 iterations, 58 of ten_first's 219 s in
  a hand run with `rusage`, beside other runs). ten_plus and ten_minus cost no more a nanosecond
  than ten_first; ten_first costs more, because its operating point falls on only 23 ns.
- Loop bench, cuts: the fit run counts over 2 to 12 ns and ends at 12.5 ns (loop-start-frequency.md),
  1576 steps against 2889, and the decks save only the vectors the bench reads. Hand run of the part
  after the blocks measurement on the CI run's tt blocks (a script calling `loop.closed_loop`, not
  committed, schematic):
  fit run 2.39474 GHz, start vi 0.786552 V against 0.787214, first-edge run 2.39988 GHz against
  2.40000 and its first divided edge at 21.1028 ns against 21.1018. ten_plus and ten_minus of that
  run passed spice.run's 1800 s limit beside about 30 other ngspice runs; their decks, rerun by hand
  side by side (9.1 min wall each), gave tr_count_err 0, tr_first_err_ps 19.995, tr_correction_pct
  86.53 against 87.74 and power_mw 19.173 against 19.173. ss and ff were not rerun, and no whole
  bench was run.
- Loop bench, tried and dropped: a 500 ps largest step in the settling run (CI run's settle decks,
  by hand, 2026-12-21) held the rows, settle_err_ps 13.31 / 4.59 / 3.26 and agree_pct 8.70 / 4.48
  / 6.11 at tt / ss / ff, but it took 35270 accepted and 11280 rejected steps at tt against 47962
  accepted, 17.9 CPU minutes beside other runs against about 19 in CI, and agree_start_ps rose to
  5.2 from 0.21 at tt. The rejected steps at the edges take back what the quiet part gives, so the
  step stays at 100 ps. An 8 ps step is kept in the ten-cycle runs, because at 12 ps
  (2007 steps against 2889, 22 % fewer iterations) trap's phase error put the oscillator 3.6 MHz
  lower (2.39636 against 2.39999 GHz, ten_first at tt by hand), 0.15 % against a start-frequency
  row of 0.2 %. abstol 1e-10 with vntol 1e-5 saved 4 % of the iterations. trtol 70 with reltol
  1e-4 took 14475 steps instead of 47962 but moved the divided edges before the loop closes by 65 ps
  (agree_start_ps 65.4 against 0.21, agree_pct 57.8 against 7.4, settle_err_ps 11.28 against
  13.40; settle deck of the CI run at tt, by hand). Fewer settling cycles fail too: the CI run's own
  ss waveform cut at 190 and 180 cycles gives settle_err_ps 5.40 and 6.29 against 4.68, since ss
  still drifts by about 0.5 ps every ten cycles at the end.
- Loop bench, left open: the 40 % cut. The part after the blocks measurement still takes about 27
  minutes of wall time, set by the ten-cycle chain, since ten_plus and ten_minus can run side by side
  only once the settling run has ended. The places that remain are the operating point of the four
  whole-deck runs and the first-edge run's time after its edge (12 ns at ff).
